// seq: the modulator's sequencer. Divides clk20 (20 MHz) by 16 to fs = 1.25 MHz, times the
// comparator (clk_cmp), takes each decision once (bs, fb), drives bitstream-controlled chopping
// (chop) and holds the integrators in reset (rst_int) for 4 periods after rst_n.
//
// One period = 16 ticks of 50 ns; tick k is the clk20 rising edge at which the tick counter
// becomes k.
//   tick 0   clk_cmp rises: the comparator's sampling instant.
//   tick 1   every register from the same sample of cmp:
//              bs <= cmp; fb <= cmp; chop <= cnt[cmp]; cnt[cmp] <= ~cnt[cmp];
//            fb takes cmp itself, never bs: fb <= bs would feed back the previous period's bit
//            (1.06 T of excess delay, an unstable loop; design review, row R1).
//   tick 2   bs_strobe rises (bs has been stable for one tick); it falls at tick 10.
//   tick 8   clk_cmp falls.
// Reset: rst_n clears everything at once (asynchronous assert) and is released through a two-flop
// synchroniser. After the release clk_cmp runs at once; periods 0..3 are reset periods (rst_int = 1,
// fb = chop = 0, both chop counters 0). At tick 1 of period 4 rst_int falls together with the first
// bit, so the first bs_strobe (tick 2 of period 4) marks the first bit of the measured run.
// Every output is a register output: no glitch reaches the analog cells.
// Synthesisable: no initial blocks, no delays, no system tasks.

module seq (
    input  logic clk20,     // 20 MHz master clock
    input  logic rst_n,     // asynchronous reset, active low
    input  logic cmp,       // comparator decision (CMOS level from comp)
    output logic clk_cmp,   // comparator clock: high on ticks 0..7
    output logic fb,        // feedback polarity for fbsw
    output logic chop,      // chop phase for ota1
    output logic rst_int,   // integrator reset for cint1 and rcint2
    output logic bs,        // bitstream: 1 is +1 in the density
    output logic bs_strobe  // rising edge marks each new bs of the measured run
);

    localparam int unsigned RESET_PERIODS = 4;

    // Reset synchroniser: asserts with rst_n, releases two clk20 edges after it.
    logic [1:0] sync;
    always_ff @(posedge clk20 or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    logic rst_s_n;
    assign rst_s_n = sync[1];

    // Tick counter; 15 in reset, so that tick 0 (clk_cmp rises) is the first edge after release.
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
            chop      <= 1'b0;
        end else begin
            tick    <= tick_nx;
            clk_cmp <= ~tick_nx[3];                              // high on ticks 0..7
            bs_strobe <= !rst_int && (tick_nx >= 4'd2) && (tick_nx <= 4'd9);
            if (tick_nx == 4'd1) begin                           // tick 1: one sample of cmp
                if (rst_int && nper != 3'(RESET_PERIODS)) begin
                    nper <= nper + 3'd1;                         // still a reset period
                end else begin
                    rst_int   <= 1'b0;
                    bs        <= cmp;
                    fb        <= cmp;
                    chop      <= cnt[cmp];
                    cnt[cmp]  <= ~cnt[cmp];
                end
            end
        end
    end

endmodule
