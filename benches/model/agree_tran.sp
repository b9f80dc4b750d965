agree_tran: whole modulator on transistors for the agree bench, X = 300 mV, Y = 150 mV, gain one
* mod_g1's circuit (inc/mod_circuit.spice: every analog block as transistors, the sequencer in
* d_cosim), run only to the 160th strobe. The agree bench compares the model and the transistors
* over the 128 periods after 32 settling periods, a shorter window than mod_g1's 256, and both
* sides use it (tools/agree_bench.py). rst_n rises at 10.0125 us, period 0 starts
* at 10.15 us, and the 160th strobe comes near 140.6 us (mod_g1's 33rd near 39.05 us): the run
* stops at 143 us.
.param xin=0.3 yin=0.15 rng=0 trel=10.0125u
.include ../inc/mod_circuit.spice
.include ../inc/mod_logic.spice
.control
* Run one thread at the tolerances of mod_g1 (XSPICE's trtol of 1 kept: design notes, note 46)
set num_threads=1
save v(bs) v(bs_strobe)
tran 5n 143u
wrdata bits.txt v(bs) v(bs_strobe)
rusage all
.endc
.end
