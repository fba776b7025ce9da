// Pribal real-number model

`timescale 1ps / 1fs

module pribal #(
    parameter real sample_s = 10e-12,
    parameter real prewarp_hz = 900e6,

    // Mid-band differential gain from IN in each state, ahead of every corner and pole
    parameter real gain_high_db = 19.5,
    parameter real gain_low_db = 19.5,

    // Coupling networks
    parameter real cin_hz = 2e6,
    parameter real cs_ratio = 2.0,
    parameter real df_hz = 14e6,
    parameter real df_loop = 0.2,
    parameter real follower_hz = 3e6,

    // Output poles
    parameter real core_pole_hz = 2e9,
    parameter real port_pole_hz = 5e9,

    // Input-referred noise at IN, white
    parameter real noise_v_rthz = 0.0,
    parameter integer seed = 1,

    // Rapp limiter on the differential core output
    parameter real saturation_v = 0.5,
    parameter real smoothness = 2.0,

    // OUTP against OUTN at prewarp_hz
    parameter real imbalance_db = 0.0,
    parameter real phase_error_deg = 0.0
) (
    input  real  in,
    input  logic gainlow,
    output real  outp,
    output real  outn
);
    localparam real pi = 3.141592653589793;
    localparam int sections = 7;
    localparam int cin = 0, df = 1, core_pole = 2, follower = 3, port_pole = 4;
    localparam int delay_p = 5, delay_n = 6;

    // Each section is H(s) = (num_s s + num_0) / (den_s s + den_0)
    real num_s[sections], num_0[sections], den_s[sections], den_0[sections];

    // Bilinear coefficients and state
    real b0[sections], b1[sections], a0[sections], a1[sections];
    real last_in[sections], last_out[sections];

    real warp, share_p, share_n, noise_rms;
    integer noise_seed;

    task automatic analog(input int k, input real ns, input real n0, input real ds, input real d0);
        num_s[k] = ns;
        num_0[k] = n0;
        den_s[k] = ds;
        den_0[k] = d0;
    endtask

    function automatic real omega(input real freq_hz);
        return 2.0 * pi * freq_hz;
    endfunction

    initial begin
        real ratio, delta, lead, lag_p, lag_n, tau_p, tau_n, re, im;

        // Shelf of the CS path through Cin and Rcs, n times the CG path above it
        analog(cin, 1.0, omega(cin_hz) / (1.0 + cs_ratio), 1.0, omega(cin_hz));

        // Shelf of the DF boost 1 / (1 - L) above the Rf Cf corner
        analog(df, 1.0, omega(df_hz), 1.0, omega(df_hz) / (1.0 - df_loop));

        analog(core_pole, 0.0, 1.0, 1.0 / omega(core_pole_hz), 1.0);
        analog(follower, 1.0, 0.0, 1.0, omega(follower_hz));
        analog(port_pole, 0.0, 1.0, 1.0 / omega(port_pole_hz), 1.0);

        // Split the gain between the outputs by the amplitude ratio
        ratio = 10.0 ** (imbalance_db / 20.0);
        delta = (ratio - 1.0) / (ratio + 1.0);

        // Delay the lagging output through an allpass (1 - s tau) / (1 + s tau)
        lead = phase_error_deg * pi / 180.0;
        lag_p = lead < 0.0 ? -lead : 0.0;
        lag_n = lead > 0.0 ? lead : 0.0;
        tau_p = $tan(lag_p / 2.0) / omega(prewarp_hz);
        tau_n = $tan(lag_n / 2.0) / omega(prewarp_hz);
        analog(delay_p, -tau_p, 1.0, tau_p, 1.0);
        analog(delay_n, -tau_n, 1.0, tau_n, 1.0);

        // Keep OUTP - OUTN at the differential gain at prewarp_hz
        re = (1.0 + delta) / 2.0 * $cos(lag_p) + (1.0 - delta) / 2.0 * $cos(lag_n);
        im = (1.0 + delta) / 2.0 * $sin(lag_p) + (1.0 - delta) / 2.0 * $sin(lag_n);
        share_p = (1.0 + delta) / 2.0 / $sqrt(re * re + im * im);
        share_n = (1.0 - delta) / 2.0 / $sqrt(re * re + im * im);

        // Prewarp so that prewarp_hz maps exactly
        warp = omega(prewarp_hz) / $tan(pi * prewarp_hz * sample_s);
        for (int k = 0; k < sections; k++) begin
            b0[k] = num_0[k] + num_s[k] * warp;
            b1[k] = num_0[k] - num_s[k] * warp;
            a0[k] = den_0[k] + den_s[k] * warp;
            a1[k] = den_0[k] - den_s[k] * warp;
            last_in[k] = 0.0;
            last_out[k] = 0.0;
        end

        // White noise of one-sided density noise_v_rthz up to half the sample rate
        noise_rms = noise_v_rthz * $sqrt(0.5 / sample_s);
        noise_seed = seed;
        outp = 0.0;
        outn = 0.0;
    end

    function automatic real step_section(input int k, input real x);
        real y;
        y = (b0[k] * x + b1[k] * last_in[k] - a1[k] * last_out[k]) / a0[k];
        last_in[k] = x;
        last_out[k] = y;
        return y;
    endfunction

    function automatic real gain(input logic low);
        return 10.0 ** ((low ? gain_low_db : gain_high_db) / 20.0);
    endfunction

    function automatic real rapp(input real v);
        real level;
        level = (v < 0.0 ? -v : v) / saturation_v;
        return v / ((1.0 + level ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness)));
    endfunction

    // Small-signal differential gain at a frequency, from the same sections
    function automatic real gain_db(input real freq_hz, input logic low);
        real magnitude, w;
        w = omega(freq_hz);
        magnitude = gain(low);
        for (int k = cin; k <= port_pole; k++)
            magnitude = magnitude * $sqrt(num_0[k] ** 2 + (num_s[k] * w) ** 2)
                / $sqrt(den_0[k] ** 2 + (den_s[k] * w) ** 2);
        return 20.0 * $log10(magnitude);
    endfunction

    always #(sample_s * 1e12) begin
        real x, core, d;

        // Add the input noise
        x = in;
        if (noise_rms > 0.0)
            x = x + noise_rms * $dist_normal(noise_seed, 0, 1000000) * 1e-6;

        // Couple into the core and amplify
        x = step_section(cin, x);
        x = step_section(df, x);
        core = rapp(gain(gainlow) * x);

        // Pass the output pole, follower coupling and mixer port
        d = step_section(core_pole, core);
        d = step_section(follower, d);
        d = step_section(port_pole, d);

        // Split into the two outputs
        outp = share_p * step_section(delay_p, d);
        outn = -share_n * step_section(delay_n, d);
    end
endmodule
