// Decimator bench against a direct sinc3 convolution

`timescale 1ns / 1ps

// Checker of one decimator's words, fed with the bits that the decimator must see
module decim_check #(
    parameter NAME = "direct",
    parameter real TICK = 50.0,
    parameter bit TOP = 1'b0      // 1: bits come from seq, so also check their period
) (
    input logic        clk20,
    input logic        rst_n,     // the decimator's own reset pin
    input logic        bit_new,
    input logic        bit_in,    // the reference's bit: the stimulus, not the decimator's bs
    input logic        bs,
    input logic        rate,
    input logic        range_out,
    input logic [28:0] word,
    input logic        word_valid,
    input logic        word_range,
    input logic        word_ok,
    input logic [28:0] sum3       // the third integrator, watched for wrap-around
);

    localparam int SHOWN = 3;
    localparam int HISTORY = 2048;
    localparam int TICKS = 16;
    localparam int FLAGGED = 3;

    typedef enum int {
        VALUE, VALID, FLAG, RANGE, QUIET, BITS, PERIOD, RESET, KINDS
    } kind_t;

    int checks = 0;
    int failures = 0;
    int misses [KINDS];
    bit interval_bad [KINDS];

    task automatic check(input bit ok, input kind_t kind, input string what);
        checks++;
        if (!ok) begin
            failures++;
            misses[kind]++;
            if (misses[kind] <= SHOWN) $display("FAIL %0s at %0.3f ns: %s", NAME, $realtime, what);
            if (misses[kind] == SHOWN + 1) $display("FAIL %0s: further misses of kind %s not shown", NAME, kind.name());
        end
    endtask

    // Watch every tick between words, and count each kind once a word
    // Callers test the condition first, because formatting a message at every tick costs more
    // than the decimator's own simulation.
    task automatic miss(input kind_t kind, input string what);
        check(1'b0, kind, what);
        interval_bad[kind] = 1'b1;
    endtask

    task automatic close_interval();
        for (int k = 0; k < KINDS; k++) begin
            if (k == QUIET || (TOP && (k == BITS || k == PERIOD))) begin
                if (!interval_bad[k]) checks++;
                interval_bad[k] = 1'b0;
            end
        end
    endtask

    localparam int SPAN_FAST = 3 * 125 - 2;
    localparam int SPAN_SLOW = 3 * 625 - 2;
    int rate_bits [2] = '{125, 625};

    // Reference state, advanced at the clk20 rises with the values that the decimator samples
    int     history [0:HISTORY-1];
    int     taken = 0;            // bits since the reset
    int     count = 0;            // bits since the last word, reset or rate change
    bit     due = 1'b0;           // a word completed at this edge, to be written at the next
    int     due_value;
    bit     due_known;
    bit     due_rate;
    int     pending = FLAGGED;    // words still to be flagged
    int     unknown = 0;          // words after a rate change, which no sinc3 defines
    logic   rate_prev, range_prev;
    realtime last_bit_at = -1.0;
    logic [28:0] sum3_kept = '0;

    bit     write_now = 1'b0;     // a word is written at this edge
    bit     after_write = 1'b0;
    bit     in_reset = 1'b0;
    int     expect_value;
    bit     expect_known, expect_ok, expect_range, expect_rate;

    // Coverage
    int     words [2];
    int     values_checked [2];
    int     values_unchecked = 0;
    int     full_up [2];
    int     full_down [2];
    int     wraps [2];
    int     sign_changes = 0;
    int     range_changes = 0;
    int     rate_changes = 0;
    int     resets = 0;
    int     flagged_words = 0;

    // Weight the bits since the reset, the newest by the first tap
    // The functions and tasks on the bit path are static, because an automatic call allocates a
    // frame and they run millions of times.
    function int convolve(input bit r);
        int sum, newest, reach;
        sum = 0;
        newest = taken - 1;
        if (r) begin
            reach = (taken < SPAN_SLOW) ? taken : SPAN_SLOW;
            for (int k = 0; k < reach; k++)
                sum += decim_bench.taps_slow[k] * history[(newest - k) & (HISTORY - 1)];
        end else begin
            reach = (taken < SPAN_FAST) ? taken : SPAN_FAST;
            for (int k = 0; k < reach; k++)
                sum += decim_bench.taps_fast[k] * history[(newest - k) & (HISTORY - 1)];
        end
        return sum;
    endfunction

    always @(negedge rst_n) begin
        taken = 0;
        count = 0;
        due = 1'b0;
        pending = FLAGGED;
        unknown = 0;
        write_now = 1'b0;
        after_write = 1'b0;
        last_bit_at = -1.0;
        sum3_kept = '0;
        resets++;
    end

    // Check the word written at the last edge; the outputs still hold it before this edge's update
    task automatic check_word();
        words[expect_rate]++;
        check(word_valid === 1'b1, VALID, $sformatf("no word_valid for word %0d", words[0] + words[1]));
        if (expect_known) begin
            values_checked[expect_rate]++;
            check(word === 29'(expect_value), VALUE,
                  $sformatf("word %0d at R = %0d, expected %0d", $signed(word), rate_bits[expect_rate], expect_value));
            if (expect_value == rate_bits[expect_rate] ** 3) full_up[expect_rate]++;
            if (expect_value == -(rate_bits[expect_rate] ** 3)) full_down[expect_rate]++;
        end else begin
            values_unchecked++;
        end
        check(word_ok === expect_ok, FLAG, $sformatf("word_ok is %b, expected %b", word_ok, expect_ok));
        if (!expect_ok) flagged_words++;
        check(word_range === expect_range, RANGE,
              $sformatf("word_range is %b, expected %b", word_range, expect_range));
        close_interval();
    endtask

    task advance();
        bit rate_change, range_change;
        logic [29:0] difference;

        // Check the last word, and that word_valid fell after one tick
        if (after_write) begin
            if (word_valid !== 1'b0) miss(VALID, $sformatf("word_valid is %b a tick after the word", word_valid));
            after_write = 1'b0;
        end
        if (write_now) begin
            check_word();
            write_now = 1'b0;
            after_write = 1'b1;
        end

        // Expect the word completed at the last edge
        if (due) begin
            write_now = 1'b1;
            expect_value = due_value;
            expect_known = due_known;
            expect_rate = due_rate;
            expect_ok = (pending == 0);
            if (pending > 0) pending--;
            expect_range = range_out;
            due = 1'b0;
        end

        // Restart the word count at a change of rate
        rate_change = (rate !== rate_prev);
        range_change = (range_out !== range_prev);
        if (rate_change) begin
            count = 0;
            unknown = FLAGGED;
            rate_changes++;
        end
        if (range_change) range_changes++;

        // Take the bit and complete a word every R bits
        if (bit_new === 1'b1) begin
            if (bs !== bit_in) miss(BITS, $sformatf("bs is %b, the stimulus gave %b", bs, bit_in));
            if (TOP) begin
                if (last_bit_at >= 0.0 && $realtime - last_bit_at != TICKS * TICK)
                    miss(PERIOD, $sformatf("bit_new %0.0f ns after the last", $realtime - last_bit_at));
                last_bit_at = $realtime;
            end

            // Count sum3's wrap-arounds over the last bit
            // A true step is within 29 bits, so a difference that needs 30 is a wrap-around.
            if (sum3[28] !== sum3_kept[28]) begin
                sign_changes++;
                difference = {sum3[28], sum3} - {sum3_kept[28], sum3_kept};
                if (difference[29] !== difference[28]) wraps[rate === 1'b1]++;
            end
            sum3_kept = sum3;

            history[taken & (HISTORY - 1)] = bit_in ? 1 : -1;
            taken++;
            if (!rate_change) begin
                count++;
                if (count == rate_bits[rate]) begin
                    count = 0;
                    due = 1'b1;
                    due_rate = rate;
                    due_known = (unknown == 0);
                    if (unknown > 0) unknown--;
                    due_value = due_known ? convolve(rate) : 0;
                end
            end
        end else if (bit_new !== 1'b0) begin
            miss(BITS, "bit_new is unknown");
        end

        if (rate_change || range_change) pending = FLAGGED;
        rate_prev = rate;
        range_prev = range_out;
    endtask

    always @(posedge clk20) begin
        if (rst_n !== 1'b1) begin
            if (!in_reset)
                check(word_valid === 1'b0 && word_ok === 1'b0, RESET,
                      $sformatf("word_valid %b, word_ok %b in reset", word_valid, word_ok));
            in_reset = 1'b1;
            rate_prev = rate;
            range_prev = range_out;
        end else begin
            in_reset = 1'b0;
            if (write_now || after_write || due || bit_new !== 1'b0 || rate !== rate_prev || range_out !== range_prev)
                advance();
        end
    end

    // Catch an output that moves at any other edge
    always @(word or word_range or word_ok) begin
        if (rst_n === 1'b1 && !write_now) miss(QUIET, "word, word_range or word_ok moved with no word due");
    end

    always @(posedge word_valid) begin
        if (rst_n === 1'b1 && !write_now) miss(QUIET, "word_valid rose with no word due");
    end

    task automatic report();
        $display("%0s: words %0d at R = 125 and %0d at R = 625, values checked %0d and %0d, %0d unchecked after rate changes",
                 NAME, words[0], words[1], values_checked[0], values_checked[1], values_unchecked);
        $display("%0s: full-scale words +%0d -%0d at R = 125, +%0d -%0d at R = 625, %0d flagged words",
                 NAME, full_up[0], full_down[0], full_up[1], full_down[1], flagged_words);
        $display("%0s: sum3 wrapped %0d times at R = 125 and %0d at R = 625, changed sign %0d times",
                 NAME, wraps[0], wraps[1], sign_changes);
        $display("%0s: %0d range changes, %0d rate changes, %0d resets seen", NAME, range_changes, rate_changes, resets);
    endtask

endmodule


module decim_bench;

    localparam realtime TICK = 50.0;
    localparam int TICKS = 16;

    // Bit sources
    typedef enum int { ONES, ZEROS, LEVEL, RANDOM, SINE, RAMP } source_t;

    source_t source = ONES;
    real     level = 0.0;          // LEVEL: density; RANDOM: probability of a one
    real     amplitude = 0.0;
    real     cycle = 1.0;          // SINE: bits a period; RAMP: bits from -amplitude to +amplitude
    real     integral = 0.0;
    longint  phase = 0;
    bit      last_bit = 1'b0;
    logic [31:0] seed = 32'h2545f491;

    function logic [31:0] shuffle();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return seed;
    endfunction

    function real uniform();
        return real'(shuffle()) / 4294967296.0;
    endfunction

    // Quantise the source's value with a first-order loop
    function bit next_bit();
        real x;
        case (source)
            ONES:   return 1'b1;
            ZEROS:  return 1'b0;
            RANDOM: return uniform() < level;
            LEVEL:  x = level;
            SINE:   x = amplitude * $sin(6.283185307179586 * phase / cycle);
            default: x = amplitude * (2.0 * ((phase % longint'(cycle)) / cycle) - 1.0);
        endcase
        phase++;
        integral += x - (last_bit ? 1.0 : -1.0);
        last_bit = integral >= 0.0;
        return last_bit;
    endfunction

    task automatic use_source(input source_t kind, input real value, input real size, input real length);
        source = kind;
        level = value;
        amplitude = size;
        cycle = length;
        phase = 0;
    endtask

    // Build the taps of (1 + z^-1 + ... + z^-(R-1))^3 by multiplying the polynomials
    int taps_fast [0:3 * 125 - 3];
    int taps_slow [0:3 * 625 - 3];
    int tap_failures = 0;

    initial begin
        int square [0:2 * 625 - 2];
        int cube [0:3 * 625 - 3];
        int r_bits, span;
        longint total;
        for (int r = 0; r < 2; r++) begin
            r_bits = r ? 625 : 125;
            span = 3 * r_bits - 2;
            for (int k = 0; k < 2 * r_bits - 1; k++) square[k] = 0;
            for (int i = 0; i < r_bits; i++)
                for (int j = 0; j < r_bits; j++)
                    square[i + j] += 1;
            for (int k = 0; k < span; k++) cube[k] = 0;
            for (int i = 0; i < 2 * r_bits - 1; i++)
                for (int j = 0; j < r_bits; j++)
                    cube[i + j] += square[i];
            total = 0;
            for (int k = 0; k < span; k++) begin
                total += cube[k];
                if (r) taps_slow[k] = cube[k];
                else taps_fast[k] = cube[k];
            end
            if (total != longint'(r_bits) * r_bits * r_bits) begin
                tap_failures++;
                $display("FAIL taps: at R = %0d they add up to %0d", r_bits, total);
            end
        end
    end

    // ---- The decimator alone, a bit every two or three ticks --------------------------------------

    logic        clk_direct = 1'b0;
    logic        direct_rst_n = 1'b1;
    logic        direct_bit_new = 1'b0;
    logic        direct_bs = 1'b0;
    logic        direct_rate = 1'b0;
    logic        direct_range = 1'b0;
    logic [28:0] direct_word;
    logic        direct_valid, direct_word_range, direct_ok;
    bit          run_direct = 1'b0;

    decim u_decim (
        .clk20(clk_direct), .rst_n(direct_rst_n), .bit_new(direct_bit_new), .bs(direct_bs),
        .rate(direct_rate), .range_out(direct_range), .word(direct_word), .word_valid(direct_valid),
        .word_range(direct_word_range), .word_ok(direct_ok)
    );

    decim_check #(.NAME("direct"), .TICK(TICK)) u_check_direct (
        .clk20(clk_direct), .rst_n(direct_rst_n), .bit_new(direct_bit_new), .bit_in(direct_bs),
        .bs(direct_bs), .rate(direct_rate), .range_out(direct_range), .word(direct_word),
        .word_valid(direct_valid), .word_range(direct_word_range), .word_ok(direct_ok),
        .sum3(u_decim.sum3)
    );

    // ---- The whole top, cmp from the stimulus ------------------------------------------------------

    logic        clk_top = 1'b0;
    logic        rst_n = 1'b1;
    logic        cmp = 1'b0;
    logic        range_in = 1'b0;
    logic        auto_range = 1'b0;
    logic [1:0]  dwell = 2'd0;
    logic        rate = 1'b0;
    logic        clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe, range_out;
    logic [28:0] word;
    logic        word_valid, word_range, word_ok;
    logic        cmp_taken = 1'b0;
    bit          run_top = 1'b0;

    ratio_logic dut (
        .clk20(clk_top), .rst_n(rst_n), .cmp(cmp), .range_in(range_in), .auto_range(auto_range),
        .dwell(dwell), .rate(rate), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe), .range_out(range_out), .word(word),
        .word_valid(word_valid), .word_range(word_range), .word_ok(word_ok)
    );

    // Keep cmp as seq samples it, so the reference's bit is the stimulus's
    always @(posedge clk_top) cmp_taken <= cmp;

    decim_check #(.NAME("top"), .TICK(TICK), .TOP(1'b1)) u_check_top (
        .clk20(clk_top), .rst_n(dut.rst_sync_n), .bit_new(dut.bit_new), .bit_in(cmp_taken),
        .bs(dut.bs), .rate(dut.u_decim.rate), .range_out(dut.u_decim.range_out), .word(word),
        .word_valid(word_valid), .word_range(word_range), .word_ok(word_ok),
        .sum3(dut.u_decim.sum3)
    );

    // Give the top its next bit just after it takes one
    always @(negedge clk_top) begin
        if (dut.bit_new === 1'b1) cmp = next_bit();
    end

    // Run one clock at a time
    always #(TICK / 2) begin
        if (run_direct) clk_direct = ~clk_direct;
        if (run_top) clk_top = ~clk_top;
    end

    // ---- Direct drive ---------------------------------------------------------------------------

    // Give one bit as seq would: bit_new for one tick, range_out changed at the same edge
    // The pins may also change a tick later, on the edge that writes a word that this bit completes.
    task give(input bit range_with_bit, input bit range_after, input bit rate_with_bit, input bit rate_after);
        @(negedge clk_direct);
        direct_bit_new = 1'b1;
        direct_bs = next_bit();
        if (range_with_bit) direct_range = ~direct_range;
        if (rate_with_bit) direct_rate = ~direct_rate;
        @(negedge clk_direct);
        direct_bit_new = 1'b0;
        if (range_after) direct_range = ~direct_range;
        if (rate_after) direct_rate = ~direct_rate;
        if (shuffle() % 8 == 0) @(negedge clk_direct);
    endtask

    // Feed bits, toggling the gain now and then; every is the mean bits between toggles, 0 for none
    task feed(input int bits, input int every);
        for (int i = 0; i < bits; i++) begin
            if (every > 0) give(shuffle() % every == 0, 1'b0, 1'b0, 1'b0);
            else give(1'b0, 1'b0, 1'b0, 1'b0);
        end
    endtask

    task automatic reset_direct();
        @(negedge clk_direct);
        #(TICK / 5);
        direct_rst_n = 1'b0;
        @(negedge clk_direct);
        #(TICK / 5);
        direct_rst_n = 1'b1;
        // Give no bit on the first edges after the release
        repeat (3) @(negedge clk_direct);
    endtask

    function automatic int bits_of(input logic r);
        return r ? 625 : 125;
    endfunction

    task automatic report_direct(input string what);
        $display("direct, R = %0d: %0s; %0d words so far, sum3 wrapped %0d times", bits_of(direct_rate), what,
                 u_check_direct.words[0] + u_check_direct.words[1],
                 u_check_direct.wraps[0] + u_check_direct.wraps[1]);
    endtask

    task automatic run_direct_rate(input logic r);
        int n;
        n = bits_of(r);
        direct_rate = r;
        reset_direct();

        use_source(ONES, 0.0, 0.0, 1.0);
        feed(12 * n, 0);
        use_source(ZEROS, 0.0, 0.0, 1.0);
        feed(12 * n, 0);
        report_direct("all ones, all zeros");

        use_source(LEVEL, 0.37, 0.0, 1.0);
        feed(100 * n, 0);
        use_source(LEVEL, -0.8125, 0.0, 1.0);
        feed(100 * n, 20 * n);
        use_source(LEVEL, 0.996, 0.0, 1.0);
        feed(60 * n, 0);
        report_direct("constant levels");

        use_source(RANDOM, 0.5, 0.0, 1.0);
        feed(600 * n, 20 * n);
        use_source(RANDOM, 0.93, 0.0, 1.0);
        feed(300 * n, 0);
        report_direct("random bits");

        use_source(SINE, 0.0, 0.95, 37.3 * n);
        feed(500 * n, 0);
        use_source(RAMP, 0.0, 0.98, 211.0 * n);
        feed(211 * n, 0);
        report_direct("sine and ramp");

        // Toggle the gain within three words of the last toggle, with a bit, between bits and on
        // the edge that writes a word
        use_source(RANDOM, 0.3, 0.0, 1.0);
        for (int i = 0; i < 9; i++) begin
            feed(n / 2 + (shuffle() % (2 * n)), 0);
            case (i % 3)
                0: give(1'b1, 1'b0, 1'b0, 1'b0);
                1: begin
                    @(negedge clk_direct);
                    direct_range = ~direct_range;
                end
                default: begin
                    while (u_check_direct.count != n - 1) feed(1, 0);
                    give(1'b0, 1'b1, 1'b0, 1'b0);
                end
            endcase
        end
        feed(6 * n, 0);

        // Reset in the middle of a word, then full scale again
        feed(n / 3, 0);
        reset_direct();
        use_source(ONES, 0.0, 0.0, 1.0);
        feed(40 * n, 0);
        use_source(LEVEL, -0.1, 0.0, 1.0);
        feed(60 * n, 0);
        use_source(ZEROS, 0.0, 0.0, 1.0);
        feed(12 * n, 0);
        report_direct("reset, full scale");
    endtask

    // Change the rate at a random bit, with the bit that completes a word, and on the word's edge
    task automatic change_rates();
        use_source(RANDOM, 0.62, 0.0, 1.0);
        for (int i = 0; i < 12; i++) begin
            case (i % 3)
                0: begin
                    feed(shuffle() % bits_of(direct_rate), 0);
                    @(negedge clk_direct);
                    #(TICK / 5);
                    direct_rate = ~direct_rate;
                end
                1: begin
                    while (u_check_direct.count != bits_of(direct_rate) - 1) feed(1, 0);
                    give(1'b0, 1'b0, 1'b1, 1'b0);
                end
                default: begin
                    while (u_check_direct.count != bits_of(direct_rate) - 1) feed(1, 0);
                    give(1'b0, 1'b0, 1'b0, 1'b1);
                end
            endcase
            feed(5 * bits_of(direct_rate) + shuffle() % 50, 0);
        end
        report_direct("rate changes");
    endtask

    // ---- Through the top ------------------------------------------------------------------------

    task automatic wait_words(input int count);
        repeat (count) @(posedge word_valid);
        @(negedge clk_top);
    endtask

    task automatic report_top(input string what);
        $display("top, R = %0d: %0s; %0d words so far, range_out %b", bits_of(rate), what,
                 u_check_top.words[0] + u_check_top.words[1], range_out);
    endtask

    // Move a pin between clk20 edges, a random number of ticks ahead
    task automatic settle_ticks();
        repeat (shuffle() % 40) @(negedge clk_top);
        #(TICK / 5);
    endtask

    task automatic run_through_top();
        repeat (3) @(negedge clk_top);
        #(TICK / 5);
        rst_n = 1'b1;

        // Fixed gain: a sine, then toggles of range_in
        use_source(SINE, 0.0, 0.8, 4100.0);
        wait_words(30);
        report_top("sine at gain one");
        for (int i = 0; i < 4; i++) begin
            settle_ticks();
            range_in = ~range_in;
            wait_words(5 + i);
        end
        report_top("range_in toggled");

        // Toggle range_in twice within three words, and once within a period
        settle_ticks();
        range_in = ~range_in;
        repeat (3 * TICKS) @(negedge clk_top);
        range_in = ~range_in;
        wait_words(2);
        range_in = ~range_in;
        #(2 * TICK);
        range_in = ~range_in;
        wait_words(6);

        // Full scale both ways at a fixed gain
        use_source(ONES, 0.0, 0.0, 1.0);
        wait_words(6);
        use_source(ZEROS, 0.0, 0.0, 1.0);
        wait_words(6);
        report_top("full scale");

        // Change the rate and back
        use_source(RANDOM, 0.4, 0.0, 1.0);
        settle_ticks();
        rate = 1'b1;
        wait_words(7);
        report_top("rate changed");
        settle_ticks();
        rate = 1'b0;
        wait_words(8);
        report_top("rate changed back");

        // Let the logic choose the gain: a quiet input raises it, full scale drops it
        dwell = 2'd0;
        auto_range = 1'b1;
        use_source(LEVEL, 0.02, 0.0, 1.0);
        wait_words(4);
        use_source(ONES, 0.0, 0.0, 1.0);
        wait_words(5);
        use_source(LEVEL, -0.05, 0.0, 1.0);
        wait_words(5);
        auto_range = 1'b0;
        report_top("automatic range");

        // Reset in the middle of a word
        settle_ticks();
        rst_n = 1'b0;
        #(2 * TICK + 7);
        rst_n = 1'b1;
        wait_words(8);
        report_top("reset");
    endtask

    // ---- Schedule -------------------------------------------------------------------------------

    int checks, failures;
    int coverage_checks = 0;
    int coverage_failures = 0;

    task automatic reached(input bit ok, input string what);
        coverage_checks++;
        if (!ok) begin
            coverage_failures++;
            $display("FAIL coverage: %s", what);
        end
    endtask

    initial begin
        // Drop the reset from high before the clock starts, since a level held low from time
        // zero gives no edge to the asynchronous reset in simulation
        #5;
        direct_rst_n = 1'b0;
        $display("direct drive of decim.sv");
        run_direct = 1'b1;
        run_direct_rate(1'b0);
        run_direct_rate(1'b1);
        change_rates();
        @(negedge clk_direct);
        run_direct = 1'b0;

        $display("through ratio_logic");
        rst_n = 1'b0;
        #(TICK / 2);
        run_top = 1'b1;
        run_through_top();
        @(negedge clk_top);
        run_top = 1'b0;

        u_check_direct.report();
        u_check_top.report();

        // Check what the runs reached
        for (int r = 0; r < 2; r++) begin
            reached(u_check_direct.values_checked[r] + u_check_top.values_checked[r] >= 2000,
                  $sformatf("only %0d words checked at R = %0d", u_check_direct.values_checked[r] + u_check_top.values_checked[r], bits_of(r)));
            reached(u_check_direct.full_up[r] > 0 && u_check_direct.full_down[r] > 0,
                  $sformatf("no full-scale word both ways at R = %0d", bits_of(r)));
            reached(u_check_direct.wraps[r] >= 10, $sformatf("sum3 wrapped only %0d times at R = %0d", u_check_direct.wraps[r], bits_of(r)));
        end
        reached(u_check_top.full_up[0] > 0 && u_check_top.full_down[0] > 0, "no full-scale word both ways through the top");
        reached(u_check_top.values_checked[1] > 0, "no word checked at R = 625 through the top");
        reached(u_check_top.range_changes >= 6, $sformatf("only %0d range changes through the top", u_check_top.range_changes));
        reached(u_check_top.rate_changes == 2, $sformatf("%0d rate changes through the top, expected 2", u_check_top.rate_changes));
        reached(u_check_direct.rate_changes >= 12, $sformatf("only %0d rate changes in direct drive", u_check_direct.rate_changes));

        reached(tap_failures == 0, "the taps do not add up to R^3");
        checks = u_check_direct.checks + u_check_top.checks + coverage_checks;
        failures = u_check_direct.failures + u_check_top.failures + coverage_failures;
        $display("checks=%0d", checks);
        $display("failures=%0d", failures);
        $finish;
    end

    initial begin
        #2_000_000_000;
        $fatal(1, "decim_bench time-out");
    end

endmodule
