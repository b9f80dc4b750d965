* The whole-circuit density benches' transient (mod_g1, mod_g4, mod_fs), inside their .control:
* one thread, only the nodes that the figures need, the bitstream written to bits.txt for
* tools/density.py (the post script), and the measured window: t_first and t_last, the 33rd and
* the 288th strobes, at half the settled supply vdd_end.
set num_threads=1
save v(bs) v(bs_strobe) v(vdd) vdd#branch v(clk_cmp) v(cmp) v(xmod.out2p) v(xmod.out2n)
* a 5 ns step ceiling: 160 points a period (gear, 2 ns: 9.6 minutes at ss_cold for mod_g4, near
* design review R10's 10; 5 ns: 8.5 minutes, the density within 3e-4)
tran 5n 246u
wrdata bits.txt v(bs) v(bs_strobe)
meas tran vdd_end find v(vdd) at=240u
let thr = vdd_end/2
meas tran t_first when v(bs_strobe)=$&thr rise=33
meas tran t_last when v(bs_strobe)=$&thr rise=288
