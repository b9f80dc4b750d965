* Modulator logic with auto_range on, dwell of one frame and words at 10 kS/s, on a digital clk20
xlogic rst_n cmp rng_in vdd 0 0 0 clk_cmp fb fb_n chop rst_int bs bs_strobe rng logic_dcosim_dclk
.include logic.spice
