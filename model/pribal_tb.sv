// Pribal model testbench

`timescale 1ps / 1fs

module pribal_tb;
    // Compile with -P pribal_tb.noisy=1 for a run with the input noise
    parameter bit noisy = 0;

    `include "pribal_fit.svh"

    localparam real pi = 3.141592653589793;

    real in, outp, outn;
    logic gainlow;

    pribal #(
        .sample_s(fit_sample_s),
        .prewarp_hz(fit_prewarp_hz),
        .gain_high_db(fit_gain_high_db),
        .gain_low_db(fit_gain_low_db),
        .cin_hz(fit_cin_hz),
        .cs_ratio(fit_cs_ratio),
        .df_hz(fit_df_hz),
        .df_loop(fit_df_loop),
        .follower_hz(fit_follower_hz),
        .core_pole_hz(fit_core_pole_hz),
        .port_pole_hz(fit_port_pole_hz),
        .noise_v_rthz(noisy ? fit_noise_v_rthz : 0.0),
        .seed(fit_seed),
        .saturation_v(fit_saturation_v),
        .smoothness(fit_smoothness),
        .imbalance_db(fit_imbalance_db),
        .phase_error_deg(fit_phase_error_deg)
    ) dut (
        .in(in),
        .gainlow(gainlow),
        .outp(outp),
        .outn(outn)
    );

    real freq1, amplitude1, freq2, amplitude2, settle_s, record_s, time_s;
    integer low, samples, file;
    string path;

    initial begin
        // Read the stimulus
        freq1 = 900e6;
        amplitude1 = 0.0;
        freq2 = 0.0;
        amplitude2 = 0.0;
        low = 0;
        settle_s = 0.5e-6;
        record_s = 0.3e-6;
        path = "model.dat";
        void'($value$plusargs("freq1=%f", freq1));
        void'($value$plusargs("amplitude1=%f", amplitude1));
        void'($value$plusargs("freq2=%f", freq2));
        void'($value$plusargs("amplitude2=%f", amplitude2));
        void'($value$plusargs("gainlow=%d", low));
        void'($value$plusargs("settle=%f", settle_s));
        void'($value$plusargs("record=%f", record_s));
        void'($value$plusargs("out=%s", path));
        gainlow = low != 0;
        in = 0.0;

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("pribal_tb: cannot write %s", path);
            $fatal(1);
        end
        $display("small_signal_db = %.6f", dut.gain_db(freq1, gainlow));

        // Drive IN half a sample after the model takes it, and write the record
        $fdisplay(file, "time outp outn in");
        samples = $rtoi((settle_s + record_s) / fit_sample_s);
        #(fit_sample_s * 0.5e12);
        for (int k = 0; k < samples; k++) begin
            time_s = k * fit_sample_s;
            in = amplitude1 * $sin(2.0 * pi * freq1 * time_s)
                + amplitude2 * $sin(2.0 * pi * freq2 * time_s);
            if (time_s >= settle_s)
                $fdisplay(file, "%.6e %.9e %.9e %.9e", time_s, outp, outn, in);
            #(fit_sample_s * 1e12);
        end
        $fclose(file);
        $display("pribal_tb: wrote %0d samples to %s", samples, path);
        $finish;
    end
endmodule
