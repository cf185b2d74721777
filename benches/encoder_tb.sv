// Encoder self-checking bench

`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD_NS = 5.0;
    localparam int  LEVELS = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] t = '0;
    logic [3:0]  d;

    int checks = 0;
    int failures = 0;

    encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (t),
        .d     (d)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Reference model
    // Each bit is replaced by the majority of itself and its two neighbours,
    // with a one below bit 1 and a zero above bit 15. The code is then the
    // number of ones, which is only defined when the result is a clean
    // thermometer. Words that are not (two or more bubbles close together)
    // have no answer in the specification and are left out of the checks.
    function automatic logic [15:1] majority(input logic [15:1] word);
        logic [16:0] padded;
        padded = {1'b0, word, 1'b1};
        for (int k = 1; k <= 15; k++)
            majority[k] = (int'(padded[k - 1]) + int'(padded[k]) + int'(padded[k + 1])) >= 2;
    endfunction

    function automatic logic [15:1] thermometer(input int level);
        thermometer = '0;
        for (int k = 1; k <= level; k++)
            thermometer[k] = 1'b1;
    endfunction

    // Return the code of a word, or -1 where it has none
    function automatic int expected_code(input logic [15:1] word);
        logic [16:0] corrected;
        corrected = {2'b00, majority(word)};
        if ((corrected & (corrected + 1)) != 0)
            return -1;
        return $countones(corrected);
    endfunction

    // Scoreboard pipeline
    // Codes go through the same two register stages as the encoder, and are
    // cleared with it. -1 marks a word with no defined answer.
    int stage_one = 0;
    int stage_two = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage_one <= 0;
            stage_two <= 0;
        end else begin
            stage_one <= expected_code(t);
            stage_two <= stage_one;
        end
    end

    // Compare on the falling edge, half a cycle after each register update
    always @(negedge clk) begin
        if (stage_two >= 0) begin
            checks++;
            if (d !== 4'(stage_two)) begin
                failures++;
                if (failures <= 20)
                    $display("mismatch at %0.1f ns: d %0d, expected %0d", $realtime, d, stage_two);
            end
        end
    end

    // Drive a word just after the falling edge, as the latches do
    task automatic drive(input logic [15:1] word);
        @(negedge clk);
        #0.3;
        t = word;
    endtask

    task automatic flush;
        drive(t);
        drive(t);
    endtask

    initial begin
        logic [15:1] word;
        int bubbles;
        int swept;

        // Start in reset
        repeat (2) @(posedge clk);
        #1.2;
        rst_n = 1'b1;
        $display("encoder bench: levels 0 to 15, up and down");

        // Every level, rising then falling
        for (int level = 0; level < LEVELS; level++)
            drive(thermometer(level));
        for (int level = LEVELS - 1; level >= 0; level--)
            drive(thermometer(level));
        flush();

        // Every single bubble
        $display("encoder bench: every single bubble");
        bubbles = 0;
        for (int level = 0; level < LEVELS; level++) begin
            for (int k = 1; k <= 15; k++) begin
                word = thermometer(level);
                word[k] = ~word[k];
                if (expected_code(word) < 0) begin
                    failures++;
                    $display("level %0d with bit %0d flipped has no code in the model", level, k);
                end
                drive(word);
                drive(thermometer((level + 7) % LEVELS));
                bubbles++;
            end
        end
        flush();
        $display("encoder bench: %0d single bubbles driven", bubbles);

        // Reset in the middle of a run
        $display("encoder bench: reset in the middle of a run");
        drive(thermometer(11));
        drive(thermometer(4));
        @(posedge clk);
        #1.0;
        rst_n = 1'b0;
        #0.5;
        checks++;
        if (d !== 4'd0) begin
            failures++;
            $display("mismatch at %0.1f ns: d %0d not cleared by reset", $realtime, d);
        end
        drive(thermometer(9));
        drive(thermometer(13));
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
        for (int level = 0; level < LEVELS; level++)
            drive(thermometer((5 * level + 3) % LEVELS));
        flush();

        // Every word whose corrected form is a clean thermometer
        $display("encoder bench: every word with a defined code");
        swept = 0;
        for (int value = 0; value < 2 ** 15; value++) begin
            word = 15'(value);
            if (expected_code(word) >= 0) begin
                drive(word);
                swept++;
            end
        end
        flush();
        $display("encoder bench: %0d of 32768 words have a defined code", swept);

        $display("encoder bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
