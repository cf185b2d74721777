// Encoder reset test

`timescale 1ns / 1ps

module encoder_reset_tb;

    localparam real PERIOD_NS = 5.0;

    // Power up with every input unknown
    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [15:1] t = 'x;
    logic [3:0]  d;

    int unknown_outputs = 0;
    int checked_bits = 0;

    encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (t),
        .d     (d)
    );

    task automatic check(input string when);
        for (int i = 0; i <= 3; i++) begin
            checked_bits++;
            if ($isunknown(d[i])) begin
                unknown_outputs++;
                $display("unknown d[%0d] (%b) at %0.1f ns, %s", i, d[i], $realtime, when);
            end
        end
    endtask

    initial begin
        // Reset with the clock unknown and stopped
        #1.0;
        rst_n = 1'b0;
        #1.0;
        $display("reset test: reset asserted with the clock stopped and t unknown");
        check("reset with no clock edge");

        // Clock running, t still unknown
        clk = 1'b0;
        $display("reset test: clock running in reset, t unknown");
        repeat (4) begin
            #(PERIOD_NS / 2 - 0.5) clk = 1'b1;
            #0.5;
            check("after a rising edge in reset");
            #(PERIOD_NS / 2 - 0.5) clk = 1'b0;
            #0.5;
            check("after a falling edge in reset");
        end

        // Release with known inputs
        // The reset synchronizer holds the registers for two edges, so the
        // checks run two edges past the first code that reaches D.
        t = 15'h007f;
        #1.0;
        rst_n = 1'b1;
        $display("reset test: released, t at level 7");
        repeat (6) begin
            #(PERIOD_NS / 2 - 1.0) clk = 1'b1;
            #0.5;
            check("after release");
            #(PERIOD_NS / 2 - 0.5) clk = 1'b0;
            #0.5;
        end

        $display("reset test: %0d output bits checked", checked_bits);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
