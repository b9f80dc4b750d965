// Sequencer reset test

`timescale 1ns / 1ps

module seq_reset;

    localparam realtime TICK = 50.0;
    localparam int TICKS = 16;
    localparam int PERIODS_AFTER = 12;
    localparam int SHOWN = 5;

    logic clk20 = 1'b0;
    logic rst_n = 1'b1;

    // Model outputs
    logic cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe;

    modulator_model dut (
        .clk20(clk20), .rst_n(rst_n),
        .cmp(cmp), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe)
    );

    // Sequencer alone, its comparator a pseudo-random bit source
    logic decision = 1'b0;
    logic seq_clk_cmp, seq_fb, seq_fb_n, seq_chop, seq_rst_int, seq_bs, seq_bs_strobe;

    seq bare (
        .clk20(clk20), .rst_n(rst_n), .cmp(decision),
        .clk_cmp(seq_clk_cmp), .fb(seq_fb), .fb_n(seq_fb_n), .chop(seq_chop),
        .rst_int(seq_rst_int), .bs(seq_bs), .bs_strobe(seq_bs_strobe)
    );

    logic [31:0] state = 32'h6A09_E667;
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
    bit unknown;

    always @(clk20) begin
        #1;
        outputs = {cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe,
                   seq_clk_cmp, seq_fb, seq_fb_n, seq_chop, seq_rst_int, seq_bs, seq_bs_strobe};
        unknown = 0;
        for (int k = 0; k < $bits(outputs); k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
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
            end
        end
    end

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
        #163;
        reset_for(5);
        repeat (PERIODS_AFTER * TICKS) @(posedge clk20);

        // Reset again in the middle of a period
        #17;
        reset_for(3);
        repeat (PERIODS_AFTER * TICKS) @(posedge clk20);
        #(TICK);

        $display("%0d samples of %0d output bits after reset, %0d bits unknown before the first reset",
                 samples, $bits(outputs), at_power_up);
        if (samples < 4 * PERIODS_AFTER * TICKS)
            $fatal(1, "seq_reset took too few samples");
        $display("reset_unknowns=%0d", unknowns);
        $finish;
    end

    initial begin
        #100_000;
        $fatal(1, "seq_reset time-out");
    end

endmodule
