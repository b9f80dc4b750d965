* Sequencer in d_cosim

* Decide at vdd/2 within 10 ps. XSPICE bridges default to 1 ns, so every delay here is explicit.
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Take clk20 from its pin: the start-up bench, which runs the pin's real edge
.subckt seq_dcosim clk20 rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe
Cw_clk20 clk20 0 5f
aclk [clk20] [d_clk20] seq_in
xcore d_clk20 rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe seq_core
.ends seq_dcosim

* Make clk20 a digital clock: the density runs. clk20 reaches no analog block, so its edges stay
* events at exact times (rising at k 50 ns, falling at k 50 ns + 25 ns, 10 ps late as the bridge
* was). An analog PULSE into the pin's 50 Ohm and 0.2 pF cost 58 of every 67 time points a period,
* and its bridge saw each crossing only at the first time point past it, 0.1 to 0.4 ns late.
.subckt seq_dcosim_dclk rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe
aosc 0 d_clk20 clk20_osc
.model clk20_osc d_osc (cntl_array=[-1 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p)
xcore d_clk20 rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe seq_core
.ends seq_dcosim_dclk

.subckt seq_core d_clk20 rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe
* Load each input as one sky130hd gate and its route
Cw_rst_n rst_n 0 5f
Cw_cmp cmp 0 5f

* Bridge the reset and the comparator's decision
aadc [rst_n cmp] [d_rst_n d_cmp] seq_in

* Run rtl/seq.sv with a register's clock-to-output of 0.3 ns. d_cosim takes a vector's most
* significant bit first, so din[2] = cmp and dout[6] = bs_strobe lead their lists.
aseq [d_cmp d_rst_n d_clk20] [d_bs_strobe d_bs d_rst_int d_chop d_fb_n d_fb d_clk_cmp] seq_dig
.model seq_dig d_cosim (simulation="$ROOT/build/seq_cosim.so" delay=0.3n)

* Drive every output 0..vdd through one bridge model, so fb and fb_n get equal delays and edges
adac [d_clk_cmp d_fb d_fb_n d_chop d_rst_int d_bs d_bs_strobe] [clk_cmp fb fb_n chop rst_int bs bs_strobe] seq_out
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=0.5n t_fall=0.5n)
.ends seq_core
