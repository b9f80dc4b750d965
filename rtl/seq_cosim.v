// Sequencer for d_cosim

// Keep one input and one output vector, because vlnggen reorders a top module's ports
module seq_cosim (
    input  wire [2:0] din,
    output wire [6:0] dout
);

    seq u_seq (
        .clk20     (din[0]),
        .rst_n     (din[1]),
        .cmp       (din[2]),
        .clk_cmp   (dout[0]),
        .fb        (dout[1]),
        .fb_n      (dout[2]),
        .chop      (dout[3]),
        .rst_int   (dout[4]),
        .bs        (dout[5]),
        .bs_strobe (dout[6])
    );

endmodule
