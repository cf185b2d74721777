// Thermometer to binary encoder

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] t,
    output logic [3:0]  d
);

    logic [1:0]  reset_stages;
    logic        rst_sync_n;
    logic [15:1] t_q;
    logic [16:0] edges;
    logic [15:1] corrected;
    logic [16:1] corrected_ends;
    logic [15:1] top_bit;
    logic [3:0]  gray;
    logic [3:0]  binary;

    // Synchronize the release of the reset
    // RST_N clears the encoder at once and asynchronously, and the clear is
    // released on the second enc_clk edge after RST_N rises, so every other
    // register sees a release that is timed against enc_clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_stages <= '0;
        else
            reset_stages <= {reset_stages[0], 1'b1};
    end

    assign rst_sync_n = reset_stages[1];

    // Register the comparator outputs
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            t_q <= '0;
        else
            t_q <= t;
    end

    // Correct single bubbles by a three-input majority
    assign edges = {1'b0, t_q, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++)
            corrected[k] = (edges[k-1] & edges[k]) | (edges[k] & edges[k+1])
                         | (edges[k-1] & edges[k+1]);
    end

    // Mark the top set bit
    assign corrected_ends = {1'b0, corrected};

    always_comb begin
        for (int k = 1; k <= 15; k++)
            top_bit[k] = corrected_ends[k] & ~corrected_ends[k+1];
    end

    // Encode the marked positions in Gray code
    // Each mark gates its code with AND rather than selecting it with an if,
    // so an unknown mark makes the code unknown in simulation instead of
    // leaving it out.
    always_comb begin
        gray = '0;
        for (int k = 1; k <= 15; k++)
            gray = gray | ({4{top_bit[k]}} & (4'(k) ^ (4'(k) >> 1)));
    end

    // Convert Gray to binary
    always_comb begin
        for (int i = 0; i <= 3; i++)
            binary[i] = ^(gray >> i);
    end

    // Register the code
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            d <= '0;
        else
            d <= binary;
    end

endmodule
