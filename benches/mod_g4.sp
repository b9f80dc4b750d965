mod_g4: whole modulator on transistors, X = 240 mV, Y = 210 mV, gain four: density 4/15
* Every analog block is transistors; the sequencer runs in d_cosim. The bitstream is written to
* bits.txt and tools/density.py (the bench's post script) prints its sinc2-weighted density over
* the 256 periods after 32 settling periods. inc/mod_decisions.spice checks the comparator's
* decisions against the sign of its input over the same window.
.param xin=0.24 yin=0.21 rng=1
.include inc/mod_circuit.spice
.options method=gear
.control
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
.include inc/mod_decisions.spice
rusage totaltime
.endc
.end
