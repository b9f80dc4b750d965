// Logic reset test

`timescale 1ns / 1ps

module seq_reset;

    localparam realtime TICK = 50.0;
    localparam int TICKS = 16;
    localparam int PERIODS_AFTER = 12;
    localparam int FIRST_WORD = 4 + 125 + 2;     // reset periods, R bits and the word's ticks
    localparam int SHOWN = 5;

    logic clk20 = 1'b0;
    logic rst_n = 1'b1;

    // Model outputs
    logic cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe;
    logic range_out, word_valid, word_range, word_ok;
    logic [28:0] word;

    modulator_model dut (
        .clk20(clk20), .rst_n(rst_n),
        .cmp(cmp), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe), .range_out(range_out), .word(word),
        .word_valid(word_valid), .word_range(word_range), .word_ok(word_ok)
    );

    // Sequencer alone, its comparator a pseudo-random bit source
    logic decision = 1'b0;
    logic [31:0] state = 32'h6A09_E667;
    logic seq_clk_cmp, seq_fb, seq_fb_n, seq_chop, seq_rst_int, seq_bs, seq_bs_strobe;
    logic seq_range_out, seq_bit_new, seq_rst_sync_n;

    seq bare (
        .clk20(clk20), .rst_n(rst_n), .cmp(decision),
        .clk_cmp(seq_clk_cmp), .fb(seq_fb), .fb_n(seq_fb_n), .chop(seq_chop),
        .rst_int(seq_rst_int), .bs(seq_bs), .bs_strobe(seq_bs_strobe),
        .gain_next(state[3]), .range_out(seq_range_out), .bit_new(seq_bit_new),
        .rst_sync_n(seq_rst_sync_n)
    );

    // Whole logic alone on the same bits, with auto_range on
    logic top_clk_cmp, top_fb, top_fb_n, top_chop, top_rst_int, top_bs, top_bs_strobe;
    logic top_range_out, top_word_valid, top_word_range, top_word_ok;
    logic [28:0] top_word;

    ratio_logic top (
        .clk20(clk20), .rst_n(rst_n), .cmp(decision), .range_in(1'b0), .auto_range(1'b1),
        .dwell(2'd3), .rate(1'b0), .clk_cmp(top_clk_cmp), .fb(top_fb), .fb_n(top_fb_n),
        .chop(top_chop), .rst_int(top_rst_int), .bs(top_bs), .bs_strobe(top_bs_strobe),
        .range_out(top_range_out), .word(top_word), .word_valid(top_word_valid),
        .word_range(top_word_range), .word_ok(top_word_ok)
    );

    always @(posedge seq_clk_cmp) begin
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        decision <= #5 state[11];
    end

    always #(TICK / 2) clk20 = ~clk20;

    // Count unknown bits 1 ns after every clk20 edge while armed
    bit armed = 0;
    int samples = 0;
    int unknowns = 0;
    int at_power_up = 0;
    int shown = 0;
    logic [14:0] outputs;
    logic [32:0] model_words;
    logic [39:0] top_outputs;
    logic [2:0]  seq_more;
    logic [90:0] every;
    bit unknown;

    always @(clk20) begin
        #1;
        outputs = {cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe,
                   seq_clk_cmp, seq_fb, seq_fb_n, seq_chop, seq_rst_int, seq_bs, seq_bs_strobe};
        model_words = {range_out, word, word_valid, word_range, word_ok};
        seq_more = {seq_range_out, seq_bit_new, seq_rst_sync_n};
        top_outputs = {top_clk_cmp, top_fb, top_fb_n, top_chop, top_rst_int, top_bs, top_bs_strobe,
                       top_range_out, top_word, top_word_valid, top_word_range, top_word_ok};
        every = {outputs, model_words, seq_more, top_outputs};
        unknown = 0;
        for (int k = 0; k < $bits(every); k++) begin
            if (every[k] !== 1'b0 && every[k] !== 1'b1) begin
                unknown = 1;
                if (armed) unknowns++;
                else at_power_up++;
            end
        end
        if (armed) begin
            samples++;
            if (unknown && shown < SHOWN) begin
                shown++;
                $display("unknown output at %0.1f ns: model cmp clk_cmp fb fb_n chop rst_int bs bs_strobe %b, seq alone %b",
                         $realtime, outputs[14:7], outputs[6:0]);
                $display("  model range_out word word_valid word_range word_ok %b, seq alone range_out bit_new rst_sync_n %b, logic alone %b",
                         model_words, seq_more, top_outputs);
            end
        end
    end

    // Count the words written after the first reset
    int words = 0;
    always @(posedge word_valid) if (armed) words++;
    always @(posedge top_word_valid) if (armed) words++;

    // Drop rst_n between edges and arm at the next edge
    task automatic reset_for(input int ticks);
        rst_n = 1'b0;
        @(posedge clk20);
        armed = 1;
        repeat (ticks - 1) @(posedge clk20);
        #13;
        rst_n = 1'b1;
    endtask

    initial begin
        // Power up with rst_n high, so every register starts unknown
        // Run to the first word, so its registers are read out once
        #163;
        reset_for(5);
        repeat (FIRST_WORD * TICKS) @(posedge clk20);

        // Reset again in the middle of a period
        #17;
        reset_for(3);
        repeat (PERIODS_AFTER * TICKS) @(posedge clk20);
        #(TICK);

        $display("%0d samples of %0d output bits after reset, %0d bits unknown before the first reset, %0d words",
                 samples, $bits(every), at_power_up, words);
        if (samples < 2 * (FIRST_WORD + PERIODS_AFTER) * TICKS)
            $fatal(1, "seq_reset took too few samples");
        if (words != 2)
            $fatal(1, "seq_reset saw %0d words after the first reset, expected one from each logic", words);
        $display("reset_unknowns=%0d", unknowns);
        $finish;
    end

    initial begin
        #400_000;
        $fatal(1, "seq_reset time-out");
    end

endmodule
