// Modulator model

`timescale 1ns / 1ps

module modulator_model (
    input  logic clk20, rst_n,
    output logic cmp, clk_cmp, fb, fb_n, chop, rst_int, bs, bs_strobe
);

    localparam real HALF_SCALE = 0.225;     // X = Y at full scale X + Y = 450 mV

    real         x_dc = 0.0;
    real         y_dc = 0.0;
    real         sine_amp = 0.0;
    real         sine_hz = 0.0;
    real         ripple = 0.0;
    logic        gain_four = 1'b0;
    logic        twotap = 1'b0;
    logic [31:0] seed = 32'd1;

    // Read the stimulus
    initial begin
        real gain, x_mv, y_mv, dbfs, ripple_mv;
        int  flag, number;
        bit  dc, sine;

        gain = 1.0;
        if ($value$plusargs("gain=%f", gain) && gain != 1.0 && gain != 4.0)
            $fatal(1, "modulator_model: +gain must be 1 or 4, not %0g", gain);
        gain_four = (gain == 4.0);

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

        ripple_mv = 0.0;
        if ($value$plusargs("ripple_mv=%f", ripple_mv)) ripple = ripple_mv * 1e-3;
        flag = 0;
        if ($value$plusargs("twotap=%d", flag)) twotap = (flag != 0);
        number = 1;
        if ($value$plusargs("seed=%d", number)) seed = number;

        if (dc)
            $display("modulator_model: X %0.4f mV, Y %0.4f mV, gain %0g, ripple %0g mV, two-tap %0d, seed %0d",
                     x_mv, y_mv, gain, ripple_mv, twotap, seed);
        else
            $display("modulator_model: sine %0g dBFS at %0.6f Hz, gain %0g, ripple %0g mV, two-tap %0d, seed %0d",
                     dbfs, sine_hz, gain, ripple_mv, twotap, seed);
    end

    seq u_seq (
        .clk20(clk20), .rst_n(rst_n), .cmp(cmp),
        .clk_cmp(clk_cmp), .fb(fb), .fb_n(fb_n), .chop(chop), .rst_int(rst_int), .bs(bs), .bs_strobe(bs_strobe)
    );

    loop_model u_loop (
        .clk20(clk20), .clk_cmp(clk_cmp), .fb(fb), .chop(chop), .rst_int(rst_int),
        .gain_four(gain_four), .twotap(twotap),
        .x_dc(x_dc), .y_dc(y_dc), .sine_amp(sine_amp), .sine_hz(sine_hz), .ripple(ripple), .seed(seed),
        .cmp(cmp)
    );

endmodule
