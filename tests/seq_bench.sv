// Logic bench around the modulator model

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
    localparam int FRAME = 64;
    localparam int DROP_SUM = 56;
    localparam int QUIET_SUM = 9;
    localparam int DROP_LIMIT = 64;
    localparam int FLAGGED_WORDS = 3;
    localparam real FULL_SCALE = 0.45;
    localparam real STEP_LOW = 1.0 / 15.0;
    localparam real STEP_HIGH = 1.0 / 3.0;
    localparam real DWELL_LOUD = 0.25;
    localparam real RAMP_TOP = 0.3;
    localparam real RAMP_PERIODS = 64.0 * 512.0;
    // Bands of X - Y over X + Y for the changes on a ramp: the thresholds (|w| of 56 over 256
    // at gain four, 9 over 64 at gain one) widened by 3 counts of a 64-bit sum either way, and
    // the rise by the ramp's motion over four frames
    localparam real DROP_LOW = 53.0 / 256.0;
    localparam real DROP_HIGH = 59.0 / 256.0;
    localparam real RISE_LOW = 6.0 / 64.0 - 4.0 * 64.0 / RAMP_PERIODS;
    localparam real RISE_HIGH = 12.0 / 64.0;

    logic clk20 = 1'b0;
    logic rst_n = 1'b1;
    logic cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe;
    logic range_out, word_valid, word_range, word_ok;
    logic [28:0] word;

    modulator_model dut (
        .clk20(clk20), .rst_n(rst_n),
        .cmp(cmp), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe), .range_out(range_out), .word(word),
        .word_valid(word_valid), .word_range(word_range), .word_ok(word_ok)
    );

    always #(TICK / 2) clk20 = ~clk20;

    // Count checks and show the first misses of each kind
    typedef enum int {
        CLOCK, RESET, STROBE, FEEDBACK, COMPLEMENT, BITSTREAM, CHOP, TIMING, PERIOD, BALANCE,
        DENSITY, COVERAGE, RANGE, WORD, DROP, RISE, CHATTER, KINDS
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

    // Reference of the range rule, advanced by the bits seen at the strobes
    bit      window [$];           // last 64 bits, oldest first
    bit      ref_four = 0;
    int      frame_bits = 0;
    int      frame_sum = 0;
    int      quiet_frames = 0;
    int      frames_done = 0;
    logic    expect_range = 1'b0;
    real     ratio = 0.0;          // X - Y over X + Y, as the bench set it last
    typedef enum int {LEVEL, STEPS, RAMPS, DWELL} scenario_t;
    scenario_t scenario = LEVEL;

    // Gain changes seen while rst_n is high
    int      rises = 0;
    int      drops = 0;
    int      change_period = -1;

    // Words: flagged words still due, and the decimation ratio
    int      flagged_due = FLAGGED_WORDS;
    int      decimation = 125;
    int      words = 0;
    int      flagged_words = 0;
    bit      expect_valid = 0;

    function automatic int window_sum();
        int sum = 0;
        foreach (window[k]) sum += window[k] ? 1 : -1;
        return sum;
    endfunction

    // Start the window as the reset leaves it: alternating bits, the oldest a one
    task automatic reset_reference();
        window.delete();
        for (int k = FRAME; k >= 1; k--) window.push_back(k % 2 == 0);
        ref_four = 0;
        frame_bits = 0;
        frame_sum = 0;
        quiet_frames = 0;
    endtask

    // Follow range_in while auto_range is 0
    task automatic follow_pin();
        ref_four = dut.range_in;
        frame_bits = 0;
        frame_sum = 0;
        quiet_frames = 0;
    endtask

    always @(posedge clk20) begin
        rise_at = $realtime;
        if (rst_n === 1'b1 && armed) begin
            edges++;
            if (edges > SYNC_EDGES) begin
                period = (edges - SYNC_EDGES - 1) / TICKS;
                tick = (edges - SYNC_EDGES - 1) % TICKS;
                if (!dut.auto_range) follow_pin();

                // Predict the gain that every tick 1 takes, also in the reset periods
                if (tick == 1) expect_range = dut.auto_range ? ref_four : dut.range_in;

                // Expect a word at tick 3 of every R-th period from the first bit
                expect_valid = period >= RESET_PERIODS && tick == 3
                               && (period - RESET_PERIODS) % decimation == decimation - 1;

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
                        expect_chop = 1'(uses[cmp] % 2);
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
            check(range_out === expect_range, RANGE,
                  $sformatf("range_out is %b at tick %0d of period %0d, expected %b", range_out, tick, period, expect_range));
            check(word_valid === expect_valid, WORD,
                  $sformatf("word_valid is %b at tick %0d of period %0d", word_valid, tick, period));

            // Check each word's range and flag
            if (word_valid === 1'b1) begin
                words++;
                check(^word === 1'b0 || ^word === 1'b1, WORD, $sformatf("word is %b in period %0d", word, period));
                check(word_range === range_out, WORD,
                      $sformatf("word_range is %b with range_out %b in period %0d", word_range, range_out, period));
                check(word_ok === (flagged_due == 0), WORD,
                      $sformatf("word_ok is %b in period %0d, %0d flagged words still due", word_ok, period, flagged_due));
                if (flagged_due > 0) begin
                    flagged_due--;
                    flagged_words++;
                end
            end
        end
    end

    // Check that range_out moves only at tick 1 or at the reset, and count the changes
    always @(range_out) begin
        if (armed && $realtime != reset_at) begin
            check(tick == 1 && $realtime == rise_at, TIMING,
                  $sformatf("range_out moved at tick %0d of period %0d", tick, period));
            if (rst_n === 1'b1) begin
                if (range_out === 1'b1) rises++;
                else drops++;
                change_period = period;
                flagged_due = FLAGGED_WORDS;
                if (scenario != LEVEL && range_out === 1'b1)
                    $display("gain four in period %0d, X - Y = %0.4f (X + Y)", period, ratio);
                else if (scenario != LEVEL)
                    $display("gain one in period %0d, X - Y = %0.4f (X + Y)", period, ratio);
            end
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

    // Advance the range rule by each bit
    always @(posedge bs_strobe) begin
        int sum;
        if (armed) begin
            window.push_back(bs);
            void'(window.pop_front());
            sum = window_sum();
            if (!dut.auto_range) begin
                follow_pin();
            end else if (ref_four) begin
                if (sum >= DROP_SUM || sum <= -DROP_SUM) begin
                    ref_four = 0;
                    frame_bits = 0;
                    frame_sum = 0;
                end
            end else begin
                frame_sum += bs ? 1 : -1;
                frame_bits++;
                if (frame_bits == FRAME) begin
                    frames_done++;
                    if (frame_sum <= QUIET_SUM && frame_sum >= -QUIET_SUM) quiet_frames++;
                    else quiet_frames = 0;
                    if (quiet_frames == int'(dut.dwell) + 1) begin
                        ref_four = 1;
                        quiet_frames = 0;
                    end
                    frame_bits = 0;
                    frame_sum = 0;
                end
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
        expect_range = 0;
        expect_valid = 0;
        flagged_due = FLAGGED_WORDS;
        reset_reference();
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

    // Set X - Y as a fraction of X + Y = 450 mV; call between clk20 rises
    task automatic set_ratio(input real r);
        dut.x_dc = FULL_SCALE / 2.0 * (1.0 + r);
        dut.y_dc = FULL_SCALE / 2.0 * (1.0 - r);
        ratio = r;
    endtask

    // Wait at most limit periods for range_out to take a value
    task automatic wait_range(input logic value, input int limit, input kind_t kind, input string what,
                              output bit found);
        int ticks_left = limit * TICKS;
        found = 0;
        while (!found && ticks_left > 0) begin
            @(negedge clk20);
            ticks_left--;
            found = (range_out === value);
        end
        check(found, kind, $sformatf("%s: range_out did not become %b within %0d periods", what, value, limit));
    endtask

    task automatic wait_for_period(input int target);
        while (period < target || tick != 1) @(negedge clk20);
    endtask

    real gain, x_mv, y_mv, ideal, measured;
    int  dwell_frames;
    int  rise_limit;
    int  drop_latest = -1;
    int  drop_soonest = -1;
    string latest_step = "";
    int  drop_checks = 0;

    // Step 4/15 to 4/3 of full scale at gain four and time the drop
    task automatic step_and_drop(input string what, output bit found);
        int step_period, latency;
        set_ratio(STEP_HIGH);
        step_period = period;
        wait_range(1'b0, 2 * DROP_LIMIT, DROP, what, found);
        if (found) begin
            latency = change_period - step_period;
            drop_checks++;
            check(latency <= DROP_LIMIT, DROP, $sformatf("%s: the gain dropped %0d periods later", what, latency));
            if (latency > drop_latest) begin
                drop_latest = latency;
                latest_step = what;
            end
            if (drop_soonest < 0 || latency < drop_soonest) drop_soonest = latency;
        end
    endtask

    // Step at every phase of the 64-period frames that start at a rise
    // Each phase is stepped twice: in the first frame after the rise, while the window still
    // holds bits taken at gain one, and in the second, when it holds gain four's alone.
    task automatic run_steps(input int count);
        int  rise_period;
        bit  found;
        set_ratio(STEP_LOW);
        wait_range(1'b1, rise_limit, RISE, "first rise", found);
        rise_period = change_period;
        for (int k = 0; k < count && found; k++) begin
            wait_for_period(rise_period + k);
            step_and_drop($sformatf("step %0d periods after a rise (phase %0d)", k, k % FRAME), found);
            if (found) begin
                repeat (FRAME * TICKS) @(negedge clk20);
                set_ratio(STEP_LOW);
                wait_range(1'b1, rise_limit, RISE, $sformatf("return after the step at phase %0d", k % FRAME), found);
                rise_period = change_period;
            end
        end
        $display("steps: %0d steps from 4/15 to 4/3 of full scale, the gain dropped %0d to %0d periods later (%0d allowed), the latest after the %s",
                 drop_checks, drop_soonest, drop_latest, DROP_LIMIT, latest_step);
    endtask

    // Ramp X - Y from one ratio to another, one step a tick, and count the gain changes
    task automatic ramp(input real from, input real to, input int expect_rises, input int expect_drops);
        int  ticks = int'((to > from ? to - from : from - to) * RAMP_PERIODS * TICKS);
        int  rises_before = rises;
        int  drops_before = drops;
        int  changes = rises + drops;
        real size;
        for (int n = 1; n <= ticks; n++) begin
            @(negedge clk20);

            // Check that each change comes near its threshold
            if (rises + drops != changes) begin
                changes = rises + drops;
                size = ratio < 0.0 ? -ratio : ratio;
                if (range_out === 1'b1)
                    check(size >= RISE_LOW && size <= RISE_HIGH, CHATTER,
                          $sformatf("the gain rose at X - Y = %0.4f (X + Y)", ratio));
                else
                    check(size >= DROP_LOW && size <= DROP_HIGH, CHATTER,
                          $sformatf("the gain dropped at X - Y = %0.4f (X + Y)", ratio));
            end
            set_ratio(from + (to - from) * n / ticks);
        end
        check(rises - rises_before == expect_rises && drops - drops_before == expect_drops, CHATTER,
              $sformatf("ramp from %0.3f to %0.3f: %0d rises and %0d drops, expected %0d and %0d",
                        from, to, rises - rises_before, drops - drops_before, expect_rises, expect_drops));
        $display("ramps: %0.3f to %0.3f of full scale over %0d periods, %0d rises and %0d drops",
                 from, to, ticks / TICKS, rises - rises_before, drops - drops_before);
    endtask

    // Ramp through both thresholds, up and down on each side of X = Y
    task automatic run_ramps();
        bit found;
        set_ratio(0.0);
        wait_range(1'b1, rise_limit, RISE, "first rise", found);
        if (found) begin
            ramp(0.0, RAMP_TOP, 0, 1);
            ramp(RAMP_TOP, -RAMP_TOP, 1, 1);
            ramp(-RAMP_TOP, 0.0, 1, 0);
            repeat (2 * FRAME * TICKS) @(negedge clk20);
        end
    endtask

    // Wait for the reference to close frames at gain one
    task automatic wait_frames(input int count);
        int target = frames_done + count;
        while (frames_done < target) @(negedge clk20);
    endtask

    // Check that the rise comes exactly when the dwell ends
    task automatic rise_after(input int start_period, input int expect_latency, input string what);
        bit found;
        int latency;
        wait_range(1'b1, rise_limit, RISE, what, found);
        if (found) begin
            latency = change_period - start_period;
            check(latency == expect_latency, RISE,
                  $sformatf("%s: the gain rose %0d periods later, expected %0d", what, latency, expect_latency));
            $display("dwell: %s, the gain rose %0d periods later (%0d quiet frames)", what, latency, dwell_frames);
        end
    endtask

    // Interrupt the quiet frames, then turn auto_range off and on at each gain
    // The input moves just after the strobe that closes a frame, so the next frame holds the new
    // input from its first bit.
    task automatic run_dwell();
        bit found;
        set_ratio(DWELL_LOUD);
        wait_frames(2);
        set_ratio(STEP_LOW);
        wait_frames(dwell_frames - 1);
        set_ratio(DWELL_LOUD);
        wait_frames(1);
        set_ratio(STEP_LOW);
        rise_after(period, dwell_frames * FRAME + 1, "quiet again after a loud frame");

        // Hold gain one by the pin, then hand the choice back at a tick 1
        dut.auto_range = 1'b0;
        dut.range_in = 1'b0;
        wait_range(1'b0, 2, RANGE, "auto_range off, range_in 0", found);
        if (!found) return;
        repeat (2 * FRAME * TICKS) @(negedge clk20);
        wait_for_period(period + 1);
        dut.auto_range = 1'b1;
        rise_after(period, dwell_frames * FRAME, "auto_range on at gain one");

        // Overload to gain one, hold gain four by the pin, hand the choice back, then overload
        wait_for_period(period + 1);
        step_and_drop("step at gain four by auto_range", found);
        if (!found) return;
        set_ratio(STEP_LOW);
        repeat (FRAME * TICKS) @(negedge clk20);
        dut.auto_range = 1'b0;
        dut.range_in = 1'b1;
        wait_range(1'b1, 2, RANGE, "auto_range off, range_in 1", found);
        if (!found) return;
        repeat (2 * FRAME * TICKS) @(negedge clk20);
        dut.auto_range = 1'b1;
        repeat (FRAME * TICKS) @(negedge clk20);
        check(range_out === 1'b1, RANGE, "auto_range on at gain four did not keep gain four");
        wait_for_period(period + 1);
        step_and_drop("step at gain four kept from the pin", found);
        if (found)
            $display("dwell: auto_range on at gain four kept it, the gain dropped %0d to %0d periods after the steps",
                     drop_soonest, drop_latest);
        dut.range_in = (gain == 4.0);
    endtask

    int  count;
    string name;

    initial begin
        // Read the stimulus that the model reads too
        if (!$value$plusargs("gain=%f", gain) || !$value$plusargs("x_mv=%f", x_mv) ||
            !$value$plusargs("y_mv=%f", y_mv))
            $fatal(1, "seq_bench needs +gain, +x_mv and +y_mv");
        ideal = gain * (x_mv - y_mv) / (x_mv + y_mv);
        ratio = (x_mv - y_mv) / (x_mv + y_mv);
        name = "level";
        void'($value$plusargs("scenario=%s", name));
        if (name == "steps") scenario = STEPS;
        else if (name == "ramps") scenario = RAMPS;
        else if (name == "dwell") scenario = DWELL;
        else if (name != "level") $fatal(1, "seq_bench: no scenario %s", name);
        count = FRAME;
        void'($value$plusargs("steps=%d", count));
        #1;
        decimation = dut.rate ? 625 : 125;
        dwell_frames = int'(dut.dwell) + 1;
        rise_limit = (dwell_frames + 3) * FRAME;
        if (scenario != LEVEL && !dut.auto_range)
            $fatal(1, "seq_bench: the %s scenario needs +auto=1", name);

        // Assert the first reset after power-up, then release it, both between edges
        // Drop rst_n from high, because a level held low from time zero gives no edge to the
        // asynchronous reset in simulation.
        #162;
        assert_reset();
        #848;
        release_reset();
        case (scenario)
            LEVEL: repeat (SYNC_EDGES + (RESET_PERIODS + SETTLE + WINDOW + 2) * TICKS) @(posedge clk20);
            STEPS: run_steps(count);
            RAMPS: run_ramps();
            DWELL: run_dwell();
        endcase
        if (scenario != LEVEL) @(posedge clk20);

        // Reset again in the middle of a period
        #(5 * TICK + 13);
        assert_reset();
        #(7 * TICK + 7);
        release_reset();
        repeat (SYNC_EDGES + (RESET_PERIODS + 24) * TICKS) @(posedge clk20);
        #(TICK);

        // Check the density and that each polarity alternated its chop phase
        if (scenario == LEVEL) begin
            check(bit_count >= SETTLE + WINDOW, COVERAGE,
                  $sformatf("only %0d bits recorded, %0d needed", bit_count, SETTLE + WINDOW));
            measured = density();
            check(measured - ideal <= TOLERANCE && ideal - measured <= TOLERANCE, DENSITY,
                  $sformatf("density %0.5f, ideal %0.5f", measured, ideal));
        end
        for (int p = 0; p < 2; p++) begin
            check(phases[p][0] - phases[p][1] <= 1 && phases[p][1] - phases[p][0] <= 1, BALANCE,
                  $sformatf("polarity %0d had chop 0 in %0d periods and chop 1 in %0d", p, phases[p][0], phases[p][1]));
        end

        if (scenario == LEVEL)
            $display("gain %0.0f, X %0.1f mV, Y %0.1f mV: density %0.5f against %0.5f over %0d bits",
                     gain, x_mv, y_mv, measured, ideal, WINDOW);
        $display("words: %0d, %0d of them flagged, %0d gain changes", words, flagged_words, rises + drops);
        if (drop_checks > 0) $display("drop_periods=%0d", drop_latest);
        $display("checks=%0d", checks);
        $display("failures=%0d", failures);
        $finish;
    end

    // Stop a run that hangs, after twice its longest scenario
    realtime limit = 2_000_000;
    initial begin
        #1;
        if (scenario == STEPS) limit = 2.0 * count * 700 * TICKS * TICK;
        if (scenario == RAMPS) limit = 2.0 * (5 * RAMP_TOP * RAMP_PERIODS + 1000) * TICKS * TICK;
        if (scenario == DWELL) limit = 2.0 * 40 * FRAME * TICKS * TICK;
        #(limit - 1);
        $fatal(1, "seq_bench time-out");
    end

endmodule
