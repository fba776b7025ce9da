// Gain-step control testbench

`timescale 1ns / 1ps

module control_tb;

    parameter int DWELL_CYCLES = 4096;
    parameter int SEED = 7;

    localparam realtime CLOCK_PERIOD = 31.25;
    localparam int LATENCY = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic request_low = 1'b0;
    logic gain_low;

    int seed = SEED;
    int checks = 0;
    int failures = 0;
    int changes = 0;

    pribal_gain_control #(.DWELL_CYCLES(DWELL_CYCLES)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .request_low(request_low),
        .gain_low(gain_low)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Reference model
    // It counts edges since the last change rather than down from a full dwell, so it does
    // not share the counter of the block it checks.
    int model_edges;
    int model_last_change;
    logic model_meta, model_sync, model_gain;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_edges = 0;
            model_last_change = 0;
            model_meta = 1'b0;
            model_sync = 1'b0;
            model_gain = 1'b0;
        end else begin
            model_edges++;
            if (model_edges - model_last_change >= DWELL_CYCLES && model_sync != model_gain) begin
                model_gain = model_sync;
                model_last_change = model_edges;
            end
            model_sync = model_meta;
            model_meta = request_low;
        end
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("control_tb: FAIL at %t: %s (gain_low %b, request_low %b)",
                     $realtime, what, gain_low, request_low);
    endtask

    // Compare with the model between edges
    always @(negedge clk) begin
        checks++;
        if (gain_low !== model_gain)
            fail($sformatf("gain_low differs from the model (%b)", model_gain));
    end

    // Check the spacing of changes
    // A change may come one cycle less than a dwell after reset, because the release
    // falls between edges.
    realtime last_event = 0;
    realtime event_spacing = (DWELL_CYCLES - 1) * CLOCK_PERIOD;

    always @(posedge rst_n) begin
        last_event = $realtime;
        event_spacing = (DWELL_CYCLES - 1) * CLOCK_PERIOD;
    end

    always @(gain_low) begin
        if (rst_n === 1'b1) begin
            changes++;
            checks++;
            if ($realtime - last_event < event_spacing)
                fail($sformatf("change %0.2f ns after the previous one or reset",
                               $realtime - last_event));
            last_event = $realtime;
            event_spacing = DWELL_CYCLES * CLOCK_PERIOD - CLOCK_PERIOD / 2;
        end
    end

    // Check that a settled request is served
    int request_edges = 0;
    int quiet_edges = 0;

    always @(request_low) request_edges = 0;

    always @(posedge clk) begin
        request_edges++;
        if (rst_n === 1'b1)
            quiet_edges++;
    end

    always @(gain_low or negedge rst_n) quiet_edges = 0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && request_edges >= LATENCY && quiet_edges >= DWELL_CYCLES) begin
            checks++;
            if (gain_low !== request_low)
                fail("settled request not served after the dwell");
        end
    end

    // Stimulus helpers
    // Inputs move well away from both clock edges, because the model and the checks
    // sample on them.
    task automatic next_phase();
        int offset;
        @(posedge clk);
        offset = $urandom(seed) % 2;
        seed = seed + 1;
        #(offset ? 3.0 : 20.0);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_request(input logic value);
        next_phase();
        request_low = value;
    endtask

    task automatic toggle_every(input int period, input int count);
        repeat (count) begin
            set_request(~request_low);
            wait_cycles(period - 1);
        end
    endtask

    task automatic reset_pulse(input int cycles);
        next_phase();
        #2.0;
        rst_n = 1'b0;
        #1.0;
        checks++;
        if (gain_low !== 1'b0)
            fail("gain_low not cleared by the asynchronous reset");
        wait_cycles(cycles);
        next_phase();
        rst_n = 1'b1;
    endtask

    int period;

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("control_tb: dwell %0d cycles, seed %0d", DWELL_CYCLES, SEED);

        // Reset with a request already waiting
        $display("control_tb: request held through reset");
        rst_n = 1'b0;
        request_low = 1'b1;
        #1.0;
        checks++;
        if (gain_low !== 1'b0)
            fail("gain_low not low while reset is held");
        wait_cycles(8);
        next_phase();
        rst_n = 1'b1;
        wait_cycles(DWELL_CYCLES - 2);
        checks++;
        if (gain_low !== 1'b0)
            fail("gain changed inside the first dwell after reset");
        wait_cycles(LATENCY + 2);
        checks++;
        if (gain_low !== 1'b1)
            fail("request not served after the first dwell");

        // Requests faster than the dwell
        $display("control_tb: requests toggling faster than the dwell");
        period = (DWELL_CYCLES >= 16) ? DWELL_CYCLES / 8 : 2;
        toggle_every(period, 32);
        toggle_every(LATENCY + 1, 4 * DWELL_CYCLES / (LATENCY + 1));
        repeat (24) begin
            set_request(~request_low);
            wait_cycles($urandom(seed) % DWELL_CYCLES);
            seed = seed + 1;
        end

        // Requests slower than the dwell
        $display("control_tb: requests toggling slower than the dwell");
        wait_cycles(2 * DWELL_CYCLES);
        toggle_every(3 * DWELL_CYCLES / 2, 6);
        toggle_every(2 * DWELL_CYCLES + 5, 4);

        // Requests around the dwell
        $display("control_tb: requests toggling near the dwell");
        toggle_every(DWELL_CYCLES - 1, 6);
        toggle_every(DWELL_CYCLES, 6);
        toggle_every(DWELL_CYCLES + 1, 6);

        // Short pulses
        $display("control_tb: short request pulses");
        wait_cycles(2 * DWELL_CYCLES);
        repeat (4) begin
            set_request(~request_low);
            set_request(~request_low);
            wait_cycles(DWELL_CYCLES + 10);
        end
        repeat (4) begin
            next_phase();
            request_low = ~request_low;
            #5.0;
            request_low = ~request_low;
            wait_cycles(DWELL_CYCLES + 10);
        end

        // Reset in low gain
        $display("control_tb: reset in low gain");
        set_request(1'b1);
        wait_cycles(2 * DWELL_CYCLES);
        checks++;
        if (gain_low !== 1'b1)
            fail("low gain not reached before the reset test");
        reset_pulse(5);
        wait_cycles(DWELL_CYCLES + 2 * LATENCY);
        set_request(1'b0);
        wait_cycles(DWELL_CYCLES + 2 * LATENCY);
        reset_pulse(0);
        set_request(1'b1);
        wait_cycles(3 * DWELL_CYCLES);

        $display("control_tb: dwell %0d, %0d checks, %0d changes, %0d failures",
                 DWELL_CYCLES, checks, changes, failures);
        $finish;
    end

endmodule
