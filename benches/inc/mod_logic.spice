* Sequencer of the density runs, on a digital clk20
xseq rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe seq_dcosim_dclk
.include seq.spice
