// Encoder wrapper for d_cosim

// The vlnggen script reorders separate ports, so the encoder is reached
// through one input vector, {rst_n, clk, t[15:1]}, and one output vector, d.
module encoder_cosim (
    input  logic [16:0] in,
    output logic [3:0]  out
);

    encoder core (
        .clk   (in[15]),
        .rst_n (in[16]),
        .t     (in[14:0]),
        .d     (out)
    );

endmodule
