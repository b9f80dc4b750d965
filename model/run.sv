// Stand-alone model run

`timescale 1ns / 1ps

module model_run;

    logic clk20 = 1'b0;
    logic rst_n = 1'b0;
    logic bs, bs_strobe;
    logic [28:0] word;
    logic word_valid, word_range, word_ok;
    // verilator lint_off UNUSEDSIGNAL
    logic cmp, clk_cmp, fb, fb_n, chop;
    // verilator lint_on UNUSEDSIGNAL
    logic rst_int, range_out;

    modulator_model dut (
        .clk20(clk20), .rst_n(rst_n),
        .cmp(cmp), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe), .range_out(range_out), .word(word),
        .word_valid(word_valid), .word_range(word_range), .word_ok(word_ok)
    );

    always #25 clk20 = ~clk20;

    int    periods;
    int    settle;
    int    written = 0;
    int    ones = 0;
    int    fd;
    int    words_fd = 0;
    int    words = 0;
    string path;
    string words_path;
    real   v1_start = 0.0;
    real   v2_start = 0.0;
    bit    released = 1'b0;

    // Open the bitstream file and release the reset at 1012.5 ns, between two clk20 edges (the
    // transistor benches release it mid-way between edges too), so no edge shares its instant
    initial begin
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "model_run: give +periods=N, N at least 1");
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "model_run: give +bits=FILE");
        settle = (periods / 2 < 1024) ? periods / 2 : 1024;
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "model_run: can't write %s", path);
        if ($value$plusargs("words=%s", words_path)) begin
            words_fd = $fopen(words_path, "w");
            if (words_fd == 0) $fatal(1, "model_run: can't write %s", words_path);
        end
        #1012.5 rst_n = 1'b1;
        released = 1'b1;
    end

    // Stop a run that gives no strobes
    initial begin
        #1000;
        wait (periods > 0);
        #((periods + 100) * 800.0 + 10000.0);
        $fatal(1, "model_run: only %0d of %0d bits after %0.1f us", written, periods, $realtime / 1000.0);
    end

    // Write each word with its gain and flag while the bits are written
    always @(posedge clk20) begin
        if (word_valid && words_fd != 0 && written < periods) begin
            $fdisplay(words_fd, "%0d %0d %0d", $signed(word), word_range, word_ok);
            words++;
        end
    end

    // Report each change of the gain in force by its period (period N takes the N-th bit), and
    // the periods whose bits are the first to see a change of X and Y and its way back.
    // range_out changes at tick 1 and bs_strobe counts that period's bit only after the tick-2
    // edge, so at that edge written still counts the bits before it.
    logic range_seen = 1'b0;
    bit   moved = 1'b0;
    bit   returned = 1'b0;
    always @(posedge clk20) begin
        if (released && written < periods) begin
            if (range_out !== range_seen) begin
                range_seen = range_out;
                if (rst_int && range_out)
                    $display("model_run: gain four in the reset periods");
                else if (rst_int)
                    $display("model_run: gain one in the reset periods");
                else if (range_out)
                    $display("model_run: gain four at period %0d", written + 1);
                else
                    $display("model_run: gain one at period %0d", written + 1);
            end
            if (!moved && dut.change_ns >= 0.0 && $realtime >= dut.change_ns) begin
                moved = 1'b1;
                $display("model_run: X and Y start to change at period %0d", written + 1);
            end
            if (!returned && dut.return_ns >= 0.0 && $realtime >= dut.return_ns) begin
                returned = 1'b1;
                $display("model_run: X and Y start back at period %0d", written + 1);
            end
        end
    end

    // Write one bit a period
    always @(posedge bs_strobe) begin
        if (written < periods) begin
            $fdisplay(fd, "%0d", bs);
            written++;
            ones += bs;
            if (written % 16384 == 0 && written < periods)
                $display("model_run: %0d of %0d periods", written, periods);

            // Keep the integrators' peaks of the start apart from the settled run's
            if (written == settle) begin
                v1_start = dut.u_loop.v1_peak;
                v2_start = dut.u_loop.v2_peak;
                dut.u_loop.v1_peak = 0.0;
                dut.u_loop.v2_peak = 0.0;
            end

            if (written == periods) begin
                $fclose(fd);
                if (words_fd != 0) begin
                    $fclose(words_fd);
                    $display("model_run: %0d words written to %s", words, words_path);
                end
                $display("model_run: %0d bits written to %s, mean of the bits %0.6f", written, path,
                         2.0 * ones / written - 1.0);
                $display("model_run: |v1| up to %0.4f V and |v2| up to %0.4f V in the first %0d periods",
                         v1_start, v2_start, settle);
                $display("model_run: |v1| up to %0.4f V and |v2| up to %0.4f V after them",
                         dut.u_loop.v1_peak, dut.u_loop.v2_peak);
                $finish;
            end
        end
    end

endmodule
