* Modulator logic in d_cosim

* Decide at vdd/2 within 10 ps. XSPICE bridges default to 1 ns, so every delay here is explicit.
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Take clk20 from its pin: the start-up bench, which runs the pin's real edge
.subckt logic_dcosim clk20 rst_n cmp range_in auto_range dwell0 dwell1 rate
+ clk_cmp fb fb_n chop rst_int bs bs_strobe range_out
Cw_clk20 clk20 0 5f
aclk [clk20] [d_clk20] logic_in
xcore d_clk20 rst_n cmp range_in auto_range dwell0 dwell1 rate
+ clk_cmp fb fb_n chop rst_int bs bs_strobe range_out logic_core
.ends logic_dcosim

* Make clk20 a digital clock: the density runs. clk20 reaches no analog block, so its edges stay
* events at exact times (rising at k 50 ns, falling at k 50 ns + 25 ns, 10 ps late as the bridge
* was). An analog PULSE into the pin's 50 Ohm and 0.2 pF cost 58 of every 67 time points a period,
* and its bridge saw each crossing only at the first time point past it, 0.1 to 0.4 ns late.
.subckt logic_dcosim_dclk rst_n cmp range_in auto_range dwell0 dwell1 rate
+ clk_cmp fb fb_n chop rst_int bs bs_strobe range_out
aosc 0 d_clk20 clk20_osc
.model clk20_osc d_osc (cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p)
xcore d_clk20 rst_n cmp range_in auto_range dwell0 dwell1 rate
+ clk_cmp fb fb_n chop rst_int bs bs_strobe range_out logic_core
.ends logic_dcosim_dclk

.subckt logic_core d_clk20 rst_n cmp range_in auto_range dwell0 dwell1 rate
+ clk_cmp fb fb_n chop rst_int bs bs_strobe range_out
* Load each input as one sky130hd gate and its route
Cw_rst_n rst_n 0 5f
Cw_cmp cmp 0 5f
Cw_range_in range_in 0 5f

* Bridge the reset, the comparator's decision and the static pins
aadc [rst_n cmp range_in auto_range dwell0 dwell1 rate]
+ [d_rst_n d_cmp d_range_in d_auto_range d_dwell0 d_dwell1 d_rate] logic_in

* Run rtl/ratio_logic.sv with a register's clock-to-output of 0.3 ns. d_cosim takes a vector's
* most significant bit first, so din[7] = rate and dout[39] = word[28] lead their lists. The
* word's outputs stay digital nodes.
aseq [d_rate d_dwell1 d_dwell0 d_auto_range d_range_in d_cmp d_rst_n d_clk20]
+ [d_word28 d_word27 d_word26 d_word25 d_word24 d_word23 d_word22 d_word21 d_word20 d_word19
+ d_word18 d_word17 d_word16 d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9
+ d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0
+ d_word_ok d_word_range d_word_valid d_range_out
+ d_bs_strobe d_bs d_rst_int d_chop d_fb_n d_fb d_clk_cmp] logic_dig
.model logic_dig d_cosim (simulation="$ROOT/build/ratio_logic_cosim.so" delay=0.3n)

* Drive every analog output 0..vdd through one bridge model, so fb, fb_n and range_out get equal
* delays and edges
adac [d_clk_cmp d_fb d_fb_n d_chop d_rst_int d_bs d_bs_strobe d_range_out]
+ [clk_cmp fb fb_n chop rst_int bs bs_strobe range_out] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=0.5n t_fall=0.5n)
.ends logic_core
