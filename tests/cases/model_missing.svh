// Flat model without its smoothness
localparam real fit_sample_s = 1e-11;
localparam real fit_prewarp_hz = 9e+08;
localparam real fit_gain_high_db = 20;
localparam real fit_gain_low_db = 8;
localparam real fit_cin_hz = 1;
localparam real fit_cs_ratio = 2;
localparam real fit_df_hz = 1;
localparam real fit_df_loop = 0;
localparam real fit_follower_hz = 1;
localparam real fit_core_pole_hz = 1e+15;
localparam real fit_port_pole_hz = 1e+15;
localparam real fit_noise_v_rthz = 1e-09;
localparam integer fit_seed = 3;
localparam real fit_saturation_v = 1000;
localparam real fit_imbalance_db = 0;
localparam real fit_phase_error_deg = 0;
localparam real fit_input_divider = 0.5;
