// Modulator sequencer

module seq (
    input  logic clk20,     // 20 MHz master clock
    input  logic rst_n,     // asynchronous reset, active low
    input  logic cmp,       // comparator decision (CMOS level from comp)
    output logic clk_cmp,   // comparator clock: high on ticks 0..7
    output logic fb,        // feedback polarity for fbsw
    output logic fb_n,      // complement of fb
    output logic chop,      // chop phase for ota1
    output logic rst_int,   // integrator reset for cint1 and rcint2
    output logic bs,        // bitstream: 1 is +1 in the density
    output logic bs_strobe, // rising edge marks each new bs of the measured run
    input  logic gain_next, // gain to take at the next tick 1: 1 is gain four
    output logic range_out, // gain in force, to innet's range
    output logic bit_new,   // high for the clk20 tick after bs takes a bit
    output logic rst_sync_n // synchronised reset for the rest of the logic
);

    localparam int unsigned RESET_PERIODS = 4;

    // Synchronise the reset release
    logic [1:0] sync;
    always_ff @(posedge clk20 or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    logic rst_s_n;
    assign rst_s_n = sync[1];
    assign rst_sync_n = rst_s_n;

    // Count ticks; 15 in reset, so tick 0 (clk_cmp rises) is the first edge after release
    logic [3:0] tick;
    logic [3:0] tick_nx;
    assign tick_nx = tick + 4'd1;

    logic [2:0] nper;       // reset periods counted at tick 1 while rst_int is high
    logic [1:0] cnt;        // cnt[p]: chop phase that feedback polarity p gets next

    always_ff @(posedge clk20 or negedge rst_s_n) begin
        if (!rst_s_n) begin
            tick      <= 4'd15;
            clk_cmp   <= 1'b0;
            bs_strobe <= 1'b0;
            rst_int   <= 1'b1;
            nper      <= 3'd0;
            cnt       <= 2'b00;
            bs        <= 1'b0;
            fb        <= 1'b0;
            fb_n      <= 1'b1;
            chop      <= 1'b0;
            range_out <= 1'b0;
            bit_new   <= 1'b0;
        end else begin
            tick    <= tick_nx;
            clk_cmp <= ~tick_nx[3];                              // high on ticks 0..7
            bs_strobe <= !rst_int && (tick_nx >= 4'd2) && (tick_nx <= 4'd9);
            bit_new <= 1'b0;
            // Take every register from one sample of cmp at tick 1. fb takes cmp itself, never
            // bs: fb <= bs would feed back the previous bit (1.06 T of delay, an unstable loop).
            // fb_n has its own register, so both phases of fbsw leave the same clock edge.
            // Change the gain with fb, also in the reset periods, so innet settles before the run
            if (tick_nx == 4'd1) begin
                range_out <= gain_next;
                if (rst_int && nper != 3'(RESET_PERIODS)) begin
                    nper <= nper + 3'd1;
                end else begin
                    rst_int   <= 1'b0;
                    bs        <= cmp;
                    fb        <= cmp;
                    fb_n      <= ~cmp;
                    chop      <= cnt[cmp];
                    cnt[cmp]  <= ~cnt[cmp];
                    bit_new   <= 1'b1;
                end
            end
        end
    end

endmodule
