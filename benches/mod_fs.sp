mod_fs: whole modulator on transistors, X = 50 mV, Y = 400 mV, gain one: density -7/9
* Every analog block is transistors; the sequencer runs in d_cosim. The bitstream is written to
* bits.txt and tools/density.py (the bench's post script) prints its sinc2-weighted density over
* the 256 periods after 32 settling periods. inc/mod_decisions.spice checks the comparator's
* decisions against the sign of its input over the same window.
.param xin=0.05 yin=0.4 rng=0 trel=10.0125u
.include inc/mod_circuit.spice
.include inc/mod_logic.spice
.control
.include inc/mod_run.spice
.include inc/mod_decisions.spice
rusage all
.endc
.end
