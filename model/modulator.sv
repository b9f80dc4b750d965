// Modulator model

`timescale 1ns / 1ps

module modulator_model (
    input  logic        clk20, rst_n,
    output logic        cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe,
    output logic        range_out,
    output logic [28:0] word,
    output logic        word_valid, word_range, word_ok
);

    localparam real HALF_SCALE = 0.225;     // X = Y at full scale X + Y = 450 mV

    real         x_dc = 0.0;
    real         y_dc = 0.0;
    real         sine_amp = 0.0;
    real         sine_hz = 0.0;
    real         ripple = 0.0;
    logic        range_in = 1'b0;
    logic        auto_range = 1'b0;
    logic [1:0]  dwell = 2'd0;
    logic        rate = 1'b0;
    logic        twotap = 1'b0;
    real         x_start = 0.0;
    real         y_start = 0.0;
    real         x_end = 0.0;
    real         y_end = 0.0;
    real         change_ns = -1.0;
    real         ramp_ns = 0.0;
    real         return_ns = -1.0;
    logic [31:0] seed = 32'd1;

    // Read the stimulus
    initial begin
        real gain, x_mv, y_mv, dbfs, ripple_mv, x_end_mv, y_end_mv, change_us, ramp_us, return_us;
        int  flag, number, frames;
        bit  dc, sine, change, back;

        gain = 1.0;
        if ($value$plusargs("gain=%f", gain) && gain != 1.0 && gain != 4.0)
            $fatal(1, "modulator_model: +gain must be 1 or 4, not %0g", gain);
        range_in = (gain == 4.0);
        flag = 0;
        if ($value$plusargs("auto=%d", flag) && flag != 0 && flag != 1)
            $fatal(1, "modulator_model: +auto must be 0 or 1, not %0d", flag);
        auto_range = flag[0];
        frames = 1;
        if ($value$plusargs("dwell=%d", frames) && (frames < 1 || frames > 4))
            $fatal(1, "modulator_model: +dwell must be 1 to 4 frames, not %0d", frames);
        dwell = 2'(frames - 1);
        flag = 0;
        if ($value$plusargs("rate=%d", flag) && flag != 0 && flag != 1)
            $fatal(1, "modulator_model: +rate must be 0 (R = 125) or 1 (R = 625), not %0d", flag);
        rate = flag[0];

        dc = $value$plusargs("x_mv=%f", x_mv);
        if ($value$plusargs("y_mv=%f", y_mv) != dc)
            $fatal(1, "modulator_model: give +x_mv and +y_mv together");
        sine = $value$plusargs("sine_dbfs=%f", dbfs);
        if ($value$plusargs("sine_hz=%f", sine_hz) != sine)
            $fatal(1, "modulator_model: give +sine_dbfs and +sine_hz together");
        if (dc == sine)
            $fatal(1, "modulator_model: give either +x_mv and +y_mv or +sine_dbfs and +sine_hz");
        if (dc) begin
            x_dc = x_mv * 1e-3;
            y_dc = y_mv * 1e-3;
        end else begin
            x_dc = HALF_SCALE;
            y_dc = HALF_SCALE;
            sine_amp = HALF_SCALE * $exp(dbfs / 20.0 * $ln(10.0));
        end
        if (!(x_dc + y_dc > 0.0)) $fatal(1, "modulator_model: X + Y must be positive");

        // Read a later change of X and Y: a step, or a ramp of ramp_us, and the way back to the start
        change = $value$plusargs("change_us=%f", change_us);
        if ($value$plusargs("x_end_mv=%f", x_end_mv) != change || $value$plusargs("y_end_mv=%f", y_end_mv) != change)
            $fatal(1, "modulator_model: give +change_us, +x_end_mv and +y_end_mv together");
        if (change && !dc)
            $fatal(1, "modulator_model: a change of X and Y needs +x_mv and +y_mv");
        ramp_us = 0.0;
        if ($value$plusargs("ramp_us=%f", ramp_us) && (!change || ramp_us < 0.0))
            $fatal(1, "modulator_model: +ramp_us needs +change_us and must not be negative");
        back = $value$plusargs("return_us=%f", return_us);
        if (back && (!change || return_us < change_us + ramp_us))
            $fatal(1, "modulator_model: +return_us needs +change_us and must not come before the change ends");
        if (change) begin
            if (!(x_end_mv + y_end_mv > 0.0)) $fatal(1, "modulator_model: X + Y must be positive");
            x_start = x_dc;
            y_start = y_dc;
            x_end = x_end_mv * 1e-3;
            y_end = y_end_mv * 1e-3;
            change_ns = change_us * 1e3;
            ramp_ns = ramp_us * 1e3;
            $display("modulator_model: X and Y move to %0.4f and %0.4f mV at %0g us over %0g us",
                     x_end_mv, y_end_mv, change_us, ramp_us);
        end
        if (back) begin
            return_ns = return_us * 1e3;
            $display("modulator_model: X and Y move back to %0.4f and %0.4f mV at %0g us over %0g us",
                     x_mv, y_mv, return_us, ramp_us);
        end

        ripple_mv = 0.0;
        if ($value$plusargs("ripple_mv=%f", ripple_mv)) ripple = ripple_mv * 1e-3;
        flag = 0;
        if ($value$plusargs("twotap=%d", flag)) twotap = (flag != 0);
        number = 1;
        if ($value$plusargs("seed=%d", number)) seed = number;

        if (dc)
            $display("modulator_model: X %0.4f mV, Y %0.4f mV, gain %0g, auto %0d, dwell %0d, rate %0d, ripple %0g mV, two-tap %0d, seed %0d",
                     x_mv, y_mv, gain, auto_range, frames, rate, ripple_mv, twotap, seed);
        else
            $display("modulator_model: sine %0g dBFS at %0.6f Hz, gain %0g, auto %0d, dwell %0d, rate %0d, ripple %0g mV, two-tap %0d, seed %0d",
                     dbfs, sine_hz, gain, auto_range, frames, rate, ripple_mv, twotap, seed);
    end

    // Move X and Y once a tick while they change
    always @(posedge clk20) begin
        real part;
        if (change_ns >= 0.0 && $realtime >= change_ns) begin
            part = (ramp_ns > 0.0) ? ($realtime - change_ns) / ramp_ns : 1.0;
            if (part > 1.0) part = 1.0;
            if (return_ns >= 0.0 && $realtime >= return_ns) begin
                part = (ramp_ns > 0.0) ? 1.0 - ($realtime - return_ns) / ramp_ns : 0.0;
                if (part < 0.0) part = 0.0;
            end
            x_dc = x_start + (x_end - x_start) * part;
            y_dc = y_start + (y_end - y_start) * part;
        end
    end

    ratio_logic u_logic (
        .clk20(clk20), .rst_n(rst_n), .cmp(cmp), .range_in(range_in), .auto_range(auto_range),
        .dwell(dwell), .rate(rate), .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop),
        .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe), .range_out(range_out), .word(word),
        .word_valid(word_valid), .word_range(word_range), .word_ok(word_ok)
    );

    loop_model u_loop (
        .clk20(clk20), .clk_cmp(clk_cmp), .fb(fb), .chop(chop), .rst_int(rst_int),
        .gain_four(range_out), .twotap(twotap),
        .x_dc(x_dc), .y_dc(y_dc), .sine_amp(sine_amp), .sine_hz(sine_hz), .ripple(ripple), .seed(seed),
        .cmp(cmp)
    );

endmodule
