// seq_cosim: the sequencer as ngspice's d_cosim sees it. vlnggen reorders a top module's ports,
// so the top has one input vector and one output vector; it only instantiates seq.
//   din  = {cmp, rst_n, clk20}
//   dout = {bs_strobe, bs, rst_int, chop, fb, clk_cmp}
// In the d_cosim instance's brackets the first node is the vector's most significant bit
// (din[2] = cmp, dout[5] = bs_strobe); benches/inc/seq.spice lists them in that order.

module seq_cosim (
    input  wire [2:0] din,
    output wire [5:0] dout
);

    seq u_seq (
        .clk20     (din[0]),
        .rst_n     (din[1]),
        .cmp       (din[2]),
        .clk_cmp   (dout[0]),
        .fb        (dout[1]),
        .chop      (dout[2]),
        .rst_int   (dout[3]),
        .bs        (dout[4]),
        .bs_strobe (dout[5])
    );

endmodule
