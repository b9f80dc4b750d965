// Sequencer bench around the modulator model

`timescale 1ns / 1ps

module seq_bench;

    localparam realtime TICK = 50.0;
    localparam int TICKS = 16;
    localparam int SYNC_EDGES = 2;
    localparam int RESET_PERIODS = 4;
    localparam int SETTLE = 32;
    localparam int WINDOW = 512;
    localparam real TOLERANCE = 0.01;
    localparam int SHOWN = 3;

    logic clk20 = 1'b0;
    logic rst_n = 1'b1;
    logic cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe;

    modulator_model dut (
        .clk20(clk20), .rst_n(rst_n),
        .cmp(cmp), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe)
    );

    always #(TICK / 2) clk20 = ~clk20;

    // Count checks and show the first misses of each kind
    typedef enum int {
        CLOCK, RESET, STROBE, FEEDBACK, COMPLEMENT, BITSTREAM, CHOP, TIMING, PERIOD, BALANCE,
        DENSITY, COVERAGE, KINDS
    } kind_t;

    int checks = 0;
    int failures = 0;
    int misses [KINDS];

    task automatic check(input bit ok, input kind_t kind, input string what);
        checks++;
        if (!ok) begin
            failures++;
            misses[kind]++;
            if (misses[kind] <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, what);
            if (misses[kind] == SHOWN + 1) $display("FAIL: further misses of kind %s not shown", kind.name());
        end
    endtask

    // Reference of what the loop asks, advanced at every clk20 rise
    int      edges = 0;            // clk20 rises with rst_n high since the last release
    int      period = -1;
    int      tick = -1;
    int      run = 0;              // releases so far
    bit      expect_clk_cmp = 0;
    bit      expect_rst_int = 1;
    bit      expect_strobe = 0;
    logic    expect_fb, expect_bs, expect_chop;
    int      uses [2];             // feedback periods of each polarity since reset
    int      phases [2][2];        // [polarity][chop] seen in the first run
    realtime reset_at = -1.0;
    realtime rise_at = -1.0;
    realtime tick1_at = -1.0;
    int      strobes = 0;
    bit      armed = 0;

    bit      bits [0:SETTLE + WINDOW + 63];
    int      bit_count = 0;

    always @(posedge clk20) begin
        rise_at = $realtime;
        if (rst_n === 1'b1 && armed) begin
            edges++;
            if (edges > SYNC_EDGES) begin
                period = (edges - SYNC_EDGES - 1) / TICKS;
                tick = (edges - SYNC_EDGES - 1) % TICKS;

                // Check one strobe in the period that ends here
                if (tick == 0 && period > RESET_PERIODS)
                    check(strobes == 1, PERIOD,
                          $sformatf("%0d rises of bs_strobe in period %0d, expected one", strobes, period - 1));
                if (tick == 0) strobes = 0;

                // Take the comparator's decision at tick 1
                expect_clk_cmp = tick < TICKS / 2;
                if (tick == 1 && period >= RESET_PERIODS) begin
                    check(cmp === 1'b0 || cmp === 1'b1, FEEDBACK,
                          $sformatf("cmp is %b at tick 1 of period %0d", cmp, period));
                    expect_rst_int = 1'b0;
                    expect_fb = cmp;
                    expect_bs = cmp;
                    if (cmp === 1'b0 || cmp === 1'b1) begin
                        expect_chop = uses[cmp] % 2;
                        uses[cmp]++;
                    end else begin
                        expect_chop = 1'bx;
                    end
                    tick1_at = $realtime;
                end
                expect_strobe = period >= RESET_PERIODS && tick >= 2 && tick <= 9;
            end
        end
    end

    // Compare every output with the reference in the middle of each tick
    always @(negedge clk20) begin
        if (armed) begin
            check(clk_cmp === expect_clk_cmp, CLOCK,
                  $sformatf("clk_cmp is %b at tick %0d of period %0d", clk_cmp, tick, period));
            check(rst_int === expect_rst_int, RESET,
                  $sformatf("rst_int is %b at tick %0d of period %0d, expected %b", rst_int, tick, period, expect_rst_int));
            check(bs_strobe === expect_strobe, STROBE,
                  $sformatf("bs_strobe is %b at tick %0d of period %0d", bs_strobe, tick, period));
            check(fb === expect_fb, FEEDBACK,
                  $sformatf("fb is %b at tick %0d of period %0d, expected %b", fb, tick, period, expect_fb));
            check(fb_n === ~expect_fb, COMPLEMENT,
                  $sformatf("fb_n is %b at tick %0d of period %0d, expected %b", fb_n, tick, period, ~expect_fb));
            check(bs === expect_bs, BITSTREAM,
                  $sformatf("bs is %b at tick %0d of period %0d, expected %b", bs, tick, period, expect_bs));
            check(chop === expect_chop, CHOP,
                  $sformatf("chop is %b at tick %0d of period %0d, expected %b (fb %b)", chop, tick, period, expect_chop, fb));
        end
    end

    // Check that the loop's registers move only at tick 1 or at the reset
    always @(fb or fb_n or bs or chop or rst_int) begin
        if (armed)
            check($realtime == tick1_at || $realtime == reset_at, TIMING,
                  $sformatf("fb, fb_n, bs, chop or rst_int moved at tick %0d of period %0d", tick, period));
    end

    // Check that clk_cmp and bs_strobe move only at clk20 rises or at the reset
    always @(clk_cmp or bs_strobe) begin
        if (armed)
            check($realtime == rise_at || $realtime == reset_at, TIMING,
                  "clk_cmp or bs_strobe moved away from a clk20 rise");
    end

    // Check the complement once both registers are written
    always @(fb or fb_n) begin
        #0.001;
        if (armed)
            check(fb_n === ~fb, COMPLEMENT, $sformatf("fb_n is %b with fb %b", fb_n, fb));
    end

    // Record the bit at each strobe
    always @(posedge bs_strobe) begin
        strobes++;
        if (armed) begin
            check(bs === expect_bs, BITSTREAM,
                  $sformatf("bs is %b at the strobe of period %0d, expected %b", bs, period, expect_bs));
            if (run == 1 && bit_count <= $high(bits)) begin
                bits[bit_count] = bs;
                bit_count++;
                if (fb === 1'b0 || fb === 1'b1)
                    if (chop === 1'b0 || chop === 1'b1)
                        phases[fb][chop]++;
            end
        end
    end

    // Assert rst_n between clk20 edges and take the held state
    task automatic assert_reset();
        reset_at = $realtime;
        rst_n = 1'b0;
        edges = 0;
        period = -1;
        tick = -1;
        uses[0] = 0;
        uses[1] = 0;
        strobes = 0;
        expect_clk_cmp = 0;
        expect_rst_int = 1;
        expect_strobe = 0;
        #1;
        expect_fb = fb;
        expect_bs = bs;
        expect_chop = chop;
        check(fb === 1'b0 || fb === 1'b1, FEEDBACK, $sformatf("fb is %b in reset", fb));
        check(chop === 1'b0 || chop === 1'b1, CHOP, $sformatf("chop is %b in reset", chop));
        armed = 1;
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        run++;
    endtask

    // Compute the sinc2-weighted density of the recorded bits
    function automatic real density();
        real sum = 0.0;
        real weights = 0.0;
        int weight;
        for (int k = 0; k < WINDOW; k++) begin
            weight = (k + 1 < WINDOW - k) ? k + 1 : WINDOW - k;
            sum += weight * (bits[SETTLE + k] ? 1.0 : -1.0);
            weights += weight;
        end
        return sum / weights;
    endfunction

    real gain, x_mv, y_mv, ideal, measured;

    initial begin
        // Read the stimulus that the model reads too
        if (!$value$plusargs("gain=%f", gain) || !$value$plusargs("x_mv=%f", x_mv) ||
            !$value$plusargs("y_mv=%f", y_mv))
            $fatal(1, "seq_bench needs +gain, +x_mv and +y_mv");
        ideal = gain * (x_mv - y_mv) / (x_mv + y_mv);

        // Assert the first reset after power-up, then release it, both between edges
        // Drop rst_n from high, because a level held low from time zero gives no edge to the
        // asynchronous reset in simulation.
        #163;
        assert_reset();
        #848;
        release_reset();
        repeat (SYNC_EDGES + (RESET_PERIODS + SETTLE + WINDOW + 2) * TICKS) @(posedge clk20);

        // Reset again in the middle of a period
        #(5 * TICK + 13);
        assert_reset();
        #(7 * TICK + 7);
        release_reset();
        repeat (SYNC_EDGES + (RESET_PERIODS + 24) * TICKS) @(posedge clk20);
        #(TICK);

        // Check the density and that each polarity alternated its chop phase
        check(bit_count >= SETTLE + WINDOW, COVERAGE,
              $sformatf("only %0d bits recorded, %0d needed", bit_count, SETTLE + WINDOW));
        measured = density();
        check(measured - ideal <= TOLERANCE && ideal - measured <= TOLERANCE, DENSITY,
              $sformatf("density %0.5f, ideal %0.5f", measured, ideal));
        for (int p = 0; p < 2; p++) begin
            check(phases[p][0] - phases[p][1] <= 1 && phases[p][1] - phases[p][0] <= 1, BALANCE,
                  $sformatf("polarity %0d had chop 0 in %0d periods and chop 1 in %0d", p, phases[p][0], phases[p][1]));
        end

        $display("gain %0.0f, X %0.1f mV, Y %0.1f mV: density %0.5f against %0.5f over %0d bits",
                 gain, x_mv, y_mv, measured, ideal, WINDOW);
        $display("checks=%0d", checks);
        $display("failures=%0d", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $fatal(1, "seq_bench time-out");
    end

endmodule
