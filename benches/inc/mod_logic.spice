* Modulator logic of the density runs, on a digital clk20, with auto_range off
xlogic rst_n cmp rng_in 0 0 0 0 clk_cmp fb fb_n chop rst_int bs bs_strobe rng logic_dcosim_dclk
.include logic.spice
