// Modulator logic for d_cosim

// Keep one input and one output vector, because vlnggen reorders a top module's ports
module ratio_logic_cosim (
    input  wire [7:0]  din,
    output wire [39:0] dout
);

    ratio_logic u_logic (
        .clk20      (din[0]),
        .rst_n      (din[1]),
        .cmp        (din[2]),
        .range_in   (din[3]),
        .auto_range (din[4]),
        .dwell      (din[6:5]),
        .rate       (din[7]),
        .clk_cmp    (dout[0]),
        .fb         (dout[1]),
        .fb_n       (dout[2]),
        .chop       (dout[3]),
        .rst_int    (dout[4]),
        .bs         (dout[5]),
        .bs_strobe  (dout[6]),
        .range_out  (dout[7]),
        .word_valid (dout[8]),
        .word_range (dout[9]),
        .word_ok    (dout[10]),
        .word       (dout[39:11])
    );

endmodule
