// Sequencer test

`timescale 1ns / 1ps

module seq_tb;

    localparam realtime TCLK = 50.0;          // one tick
    localparam realtime TPER = 16 * TCLK;     // one period

    logic clk20 = 1'b0;
    logic rst_n = 1'b1;
    logic cmp = 1'b0;
    wire  clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe;

    seq dut (
        .clk20(clk20), .rst_n(rst_n), .cmp(cmp),
        .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop), .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe)
    );

    always #(TCLK / 2) clk20 = ~clk20;        // rising edges at 25 ns + k * 50 ns
    realtime t_clk = -1.0;
    always @(posedge clk20) t_clk = $realtime;

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Draw pseudo-random bits (32-bit xorshift, fixed seed)
    logic [31:0] rng = 32'h1D87_2B41;
    function automatic bit next_bit();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng[7];
    endfunction

    // Model the comparator and check each period. The decision is on cmp 5 ns after clk_cmp rises
    // and junk while clk_cmp is low, so a sample at another tick, or fb <= bs, is caught.
    bit      decision = 0;        // decision of the current period
    realtime t_rise = -1.0e9;     // last clk_cmp rising edge
    int      strobes_in_period = 0;
    bit      strobe_bit = 0;
    bit      expect_chop [2];     // next chop phase each polarity must get
    int      measured = 0;        // measured periods checked
    int      reset_periods = 0;   // whole periods checked in reset

    always @(posedge clk_cmp) begin
        // clk_cmp shape
        check($realtime == t_clk, "clk_cmp rises on a clk20 edge");
        if (t_rise > 0)
            check($realtime - t_rise == TPER, "clk_cmp period is 16 ticks");
        // the period that just ended
        if (t_rise > 0 && rst_n) begin
            if (!rst_int) begin
                measured++;
                check(fb === decision, "fb equals the decision of its own period");
                check(bs === fb, "bs equals fb");
                check(chop === expect_chop[fb], "each polarity gets the chop phases alternately");
                expect_chop[fb] = ~expect_chop[fb];
                check(strobes_in_period == 1, "one bs_strobe a measured period");
                check(strobe_bit === decision, "bs at the strobe's rise is the period's bit");
            end else begin
                reset_periods++;
                check(fb === 1'b0 && chop === 1'b0 && bs === 1'b0, "fb, chop, bs held at 0 in reset");
                check(strobes_in_period == 0, "no bs_strobe in reset");
            end
        end
        t_rise = $realtime;
        strobes_in_period = 0;
        decision = next_bit();
        cmp <= #5 decision;
    end

    always @(negedge clk_cmp) begin
        if (rst_n && t_rise > 0)
            check($realtime - t_rise == 8 * TCLK, "clk_cmp high for 8 ticks");
        cmp <= #3 next_bit();                 // junk while the comparator is reset
    end

    // Check that fb, fb_n, bs, chop and rst_int change only at tick 1
    always @(fb or fb_n or bs or chop) begin
        if (rst_n && $realtime > 0)
            check($realtime - t_rise == TCLK, "fb, bs, chop change only at tick 1");
    end

    always @(negedge rst_int) begin
        if (rst_n)
            check($realtime - t_rise == TCLK, "rst_int falls at tick 1");
    end

    bit armed = 0;                            // set when rst_n first falls
    always @(posedge rst_int) begin
        if (armed) check(!rst_n, "rst_int rises only with rst_n low");
    end

    always @(posedge bs_strobe) begin
        strobes_in_period++;
        strobe_bit = bs;
        check(!rst_int, "bs_strobe only after rst_int falls");
        check($realtime - t_rise == 2 * TCLK, "bs_strobe rises at tick 2");
    end

    always @(negedge bs_strobe) begin
        if (rst_n)
            check($realtime - t_rise == 10 * TCLK, "bs_strobe falls at tick 10");
    end

    // Check bs = fb, fb_n = ~fb and no X or Z at each clk20 falling edge
    bit started = 0;
    bit unknown;
    int reset_unknowns = 0;                   // clk20 edges with an output X or Z after reset
    always @(negedge clk20) begin
        if (started) begin
            // (XOR-reduction: Icarus 13's $isunknown of a concatenation reads 1 for known bits)
            unknown = (^{clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe}) === 1'bx;
            if (unknown) reset_unknowns++;
            check(!unknown, "no output X or Z");
            check(bs === fb, "bs equals fb");
            check(fb_n === ~fb, "fb_n is the complement of fb");
        end
    end

    // Check the reset release
    // From rst_n's rise: edge 1 and 2 fill the synchroniser, edge 3 is tick 0 of period 0 (clk_cmp
    // rises), and rst_int falls at tick 1 of period 4: edge 3 + 4 * 16 + 1 = 68.
    task automatic release_and_check_reset();
        int edges;
        int cc_rises;
        rst_n = 1'b1;
        edges = 0;
        cc_rises = 0;
        while (rst_int === 1'b1 && edges < 200) begin
            @(posedge clk20);
            edges++;
            #1;
            if (edges <= 2) check(clk_cmp === 1'b0, "clk_cmp waits for the synchroniser");
            if (edges == 3) check(clk_cmp === 1'b1, "clk_cmp rises at the first edge after the synchroniser");
            if (clk_cmp && $realtime - t_rise < 2) cc_rises++;
            check(fb === 1'b0 && chop === 1'b0 || rst_int === 1'b0, "fb and chop at 0 while rst_int is high");
        end
        check(edges == 68, $sformatf("rst_int falls at the 68th clk20 edge after rst_n rises (saw %0d)", edges));
        check(cc_rises == 5, $sformatf("rst_int lasts 4 whole periods, falling in the fifth (saw %0d clk_cmp rises)", cc_rises));
    endtask

    task automatic assert_reset_async();
        rst_n = 1'b0;
        expect_chop[0] = 0;
        expect_chop[1] = 0;
        #1;
        check(rst_int === 1'b1 && fb === 1'b0 && fb_n === 1'b1 && chop === 1'b0 && bs === 1'b0 &&
              bs_strobe === 1'b0 && clk_cmp === 1'b0, "reset asserts at once, with no clock edge");
        t_rise = -1.0e9;
    endtask

    int n_before;
    initial begin
        expect_chop[0] = 0;
        expect_chop[1] = 0;
        // Power-up with rst_n high: the state is unknown (X in Icarus, 0 in Verilator) and the
        // synchroniser fills. Then rst_n falls between clk20 edges (163 ns; edges at 125 and
        // 175 ns), and the reset must act at once, before the next edge.
        #163 armed = 1;
        assert_reset_async();
        started = 1;
        #848;                                 // rst_n rises between clk20 edges (1012 ns)
        release_and_check_reset();
        n_before = measured;
        repeat (400) @(posedge clk_cmp);
        check(measured - n_before >= 399, "measured periods were checked");
        // second reset, asserted between clk20 edges in the middle of a period
        @(posedge clk_cmp);
        #(5 * TCLK + 13);
        assert_reset_async();
        #(7 * TCLK);
        #7;                                   // release between edges again
        release_and_check_reset();
        n_before = measured;
        repeat (100) @(posedge clk_cmp);
        check(measured - n_before >= 99, "measured periods were checked after the second reset");
        check(reset_periods >= 8, "reset periods were checked");
        #(TPER);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("measured_periods = %0d", measured);
        if (failures != 0 || checks == 0) $fatal(1, "seq_tb: FAIL");
        $display("seq_tb: PASS");
        $finish;
    end

    initial begin
        #2_000_000;
        $fatal(1, "seq_tb: FAIL, time-out");
    end

endmodule
