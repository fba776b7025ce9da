// Gain-step control reset test

`timescale 1ns / 1ps

module control_reset_tb;

    parameter int DWELL_CYCLES = 4096;

    localparam realtime CLOCK_PERIOD = 31.25;

    logic clk = 1'b0;
    logic clock_enable = 1'b0;
    logic rst_n;
    logic request_low;
    logic gain_low;

    int samples = 0;
    int unknowns = 0;

    pribal_gain_control #(.DWELL_CYCLES(DWELL_CYCLES)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .request_low(request_low),
        .gain_low(gain_low)
    );

    always #(CLOCK_PERIOD / 2) if (clock_enable) clk = ~clk;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(gain_low)) begin
            unknowns++;
            if (unknowns <= 20)
                $display("control_reset_tb: gain_low is %b %s at %t", gain_low, where, $realtime);
        end
    endtask

    task automatic sample_cycles(input int count, input string where);
        repeat (count) begin
            @(negedge clk);
            sample(where);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("control_reset_tb: dwell %0d cycles", DWELL_CYCLES);

        // Reset with the clock stopped and the request unknown
        $display("control_reset_tb: reset without a clock");
        request_low = 1'bx;
        #5.0;
        rst_n = 1'b0;
        #1.0;
        sample("in reset with the clock stopped");

        // Run the clock in reset with the request floating
        $display("control_reset_tb: clock in reset");
        request_low = 1'bz;
        clock_enable = 1'b1;
        sample_cycles(8, "in reset with the clock running");

        // Release with a known request
        $display("control_reset_tb: release and run");
        request_low = 1'b1;
        sample_cycles(2, "in reset with the request known");
        #3.0;
        rst_n = 1'b1;
        sample_cycles(DWELL_CYCLES + 8, "after the first release");
        request_low = 1'b0;
        sample_cycles(DWELL_CYCLES + 8, "after the request falls");

        // Reset again from low gain with the request unknown
        $display("control_reset_tb: second reset");
        request_low = 1'b1;
        sample_cycles(DWELL_CYCLES + 8, "before the second reset");
        #3.0;
        rst_n = 1'b0;
        request_low = 1'bx;
        #1.0;
        sample("as the second reset is asserted");
        sample_cycles(4, "in the second reset");
        request_low = 1'b0;
        sample_cycles(2, "in the second reset with the request known");
        #3.0;
        rst_n = 1'b1;
        sample_cycles(DWELL_CYCLES + 8, "after the second release");

        $display("control_reset_tb: dwell %0d, %0d samples, %0d unknowns",
                 DWELL_CYCLES, samples, unknowns);
        $finish;
    end

endmodule
