// Flat model with one value mistyped
localparam real fit_sample_s = 1e-11;
localparam real fit_prewarp_hz = 9e+08;
localparam real fit_gain_high_db = 2O;
localparam real fit_gain_low_db = 8;
