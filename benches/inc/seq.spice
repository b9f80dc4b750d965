* seq_dcosim: the sequencer (rtl/seq.sv through rtl/seq_cosim.v, built by `make cosim` into
* build/seq_cosim.so) as a d_cosim instance between analog nodes, with its bridges.
* Needs the deck's parameter vdd. Ports: clk20 rst_n cmp (analog inputs), clk_cmp fb chop rst_int
* bs bs_strobe (analog outputs, 0..vdd).
*
* Vector order: d_cosim takes the bits of a Verilog vector port most significant first, so the
* first node in [ ] is din[2] = cmp and the first output node is dout[5] = bs_strobe (found with
* benches/seq_smoke.sp: clk_cmp comes out at 1.25 MHz, high 8 ticks, only in this order).
*
* Delays, all explicit (XSPICE bridges default to 1 ns):
*   adc_bridge   threshold vdd/2, 10 ps decision delay: the input gates of a register; 5 fF
*                of input load on each analog input (Cw_*).
*   d_cosim      0.3 ns output delay: clock-to-output of a sky130hd register.
*   dac_bridge   0..vdd with 0.5 ns edges: the output buffers; input_load 1 fF on the digital side.
* The loop's excess delay (tick 1 after clk_cmp rises) is set by the RTL, not by these.

.subckt seq_dcosim clk20 rst_n cmp clk_cmp fb chop rst_int bs bs_strobe
* input loads: the adc_bridge itself draws nothing; each input is one sky130hd gate (about 2 fF)
* plus its route
Cw_clk20 clk20 0 5f
Cw_rst_n rst_n 0 5f
Cw_cmp cmp 0 5f
aadc [clk20 rst_n cmp] [d_clk20 d_rst_n d_cmp] seq_in
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

aseq [d_cmp d_rst_n d_clk20] [d_bs_strobe d_bs d_rst_int d_chop d_fb d_clk_cmp] seq_dig
.model seq_dig d_cosim (simulation="$ROOT/build/seq_cosim.so" delay=0.3n)

adac [d_clk_cmp d_fb d_chop d_rst_int d_bs d_bs_strobe] [clk_cmp fb chop rst_int bs bs_strobe] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=0.5n t_fall=0.5n)
.ends seq_dcosim
