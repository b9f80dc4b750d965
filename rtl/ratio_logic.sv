// Modulator logic top

module ratio_logic (
    input  logic        clk20,       // 20 MHz master clock
    input  logic        rst_n,       // asynchronous reset, active low
    input  logic        cmp,         // comparator decision
    input  logic        range_in,    // gain with auto_range at 0: 1 is gain four
    input  logic        auto_range,  // 1: the logic chooses the gain
    input  logic [1:0]  dwell,       // quiet frames before a rise, less one
    input  logic        rate,        // 0: words at 10 kS/s, 1: at 2 kS/s
    output logic        clk_cmp,
    output logic        fb,
    output logic        fb_n,
    output logic        chop,
    output logic        rst_int,
    output logic        bs,
    output logic        bs_strobe,
    output logic        range_out,   // gain in force, to innet's range
    output logic [28:0] word,
    output logic        word_valid,
    output logic        word_range,
    output logic        word_ok
);

    logic gain_next, bit_new, rst_sync_n;

    seq u_seq (
        .clk20(clk20), .rst_n(rst_n), .cmp(cmp),
        .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop), .rst_int(rst_int), .bs(bs),
        .bs_strobe(bs_strobe), .gain_next(gain_next), .range_out(range_out), .bit_new(bit_new),
        .rst_sync_n(rst_sync_n)
    );

    autorange u_autorange (
        .clk20(clk20), .rst_n(rst_sync_n), .bit_new(bit_new), .bs(bs),
        .auto_range(auto_range), .dwell(dwell), .range_in(range_in), .gain_next(gain_next)
    );

    decim u_decim (
        .clk20(clk20), .rst_n(rst_sync_n), .bit_new(bit_new), .bs(bs), .rate(rate),
        .range_out(range_out), .word(word), .word_valid(word_valid), .word_range(word_range),
        .word_ok(word_ok)
    );

endmodule
