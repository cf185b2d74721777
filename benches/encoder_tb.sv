// Encoder self-checking bench

`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD_NS = 5.0;
    localparam int  LEVELS = 16;
    localparam int  WORDS = 2 ** 15;
    localparam int  RELEASE_EDGES = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] t = '0;
    logic [3:0]  d;

    int checks = 0;
    int failures = 0;

    // Code of every word of t[15:1], from the converter model
    logic [3:0] model_codes [0:WORDS - 1];

    encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (t),
        .d     (d)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Thermometer reference
    // Each bit is replaced by the majority of itself and its two neighbours,
    // with a one below bit 1 and a zero above bit 15. The code is then the
    // number of ones, which is only defined when the result is a clean
    // thermometer. Every other word takes the model's code, which the
    // encoder must give as well.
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

    // Load the model's codes
    // squall.encoder_bench writes the table and names it with +codes=FILE.
    // Where the table and the thermometer reference both give a code, they
    // must agree.
    task automatic load_codes;
        string path;
        int defined;
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes=FILE names the model's codes");
        $readmemh(path, model_codes);
        defined = 0;
        for (int value = 0; value < WORDS; value++) begin
            if ($isunknown(model_codes[value]))
                $fatal(1, "%s holds no code for word %0d", path, value);
            if (expected_code(15'(value)) >= 0) begin
                defined++;
                if (model_codes[value] != 4'(expected_code(15'(value)))) begin
                    failures++;
                    $display("word %h: model code %0d, thermometer code %0d", value, model_codes[value],
                             expected_code(15'(value)));
                end
            end
        end
        $display("encoder bench: model codes loaded, %0d of %0d words are clean thermometers after correction",
                 defined, WORDS);
    endtask

    // Scoreboard pipeline
    // Codes go through the same two register stages as the encoder. They are
    // cleared while RST_N is low and for the first RELEASE_EDGES rising edges
    // after it rises, as the encoder's reset synchronizer holds its registers.
    int stage_one = 0;
    int stage_two = 0;
    int edges_since_release = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage_one <= 0;
            stage_two <= 0;
            edges_since_release <= 0;
        end else if (edges_since_release < RELEASE_EDGES) begin
            edges_since_release <= edges_since_release + 1;
        end else begin
            stage_one <= model_codes[t];
            stage_two <= stage_one;
        end
    end

    // Compare on the falling edge, half a cycle after each register update
    always @(negedge clk) begin
        checks++;
        if (d !== 4'(stage_two)) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.1f ns: d %b, expected %b", $realtime, d, 4'(stage_two));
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

        load_codes();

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
        // Level 15 is registered just before the reset and stays on t until
        // the synchronizer has released the registers. A register bit left
        // out of reset, or loaded while the reset holds, then gives a wrong
        // first code.
        $display("encoder bench: reset in the middle of a run at level 15");
        drive(thermometer(11));
        drive(thermometer(15));
        @(posedge clk);
        #1.0;
        rst_n = 1'b0;
        #0.5;
        checks++;
        if (d !== 4'd0) begin
            failures++;
            $display("mismatch at %0.1f ns: d %b not cleared by reset", $realtime, d);
        end
        drive(thermometer(15));
        drive(thermometer(15));
        @(negedge clk);
        #1.0;
        rst_n = 1'b1;
        repeat (RELEASE_EDGES)
            drive(thermometer(15));
        for (int level = 0; level < LEVELS; level++)
            drive(thermometer((5 * level + 3) % LEVELS));
        flush();

        // Every word of t[15:1]
        $display("encoder bench: every word of t[15:1]");
        swept = 0;
        for (int value = 0; value < WORDS; value++) begin
            drive(15'(value));
            swept++;
        end
        flush();
        $display("encoder bench: %0d words driven", swept);

        $display("encoder bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
