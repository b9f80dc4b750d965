mod_g4: whole modulator on transistors, X = 240 mV, Y = 210 mV, gain four: density 4/15
* Every analog block is transistors; the sequencer runs in d_cosim. The bitstream is written to
* bits.txt and tools/density.py (the bench's post script) prints its sinc2-weighted density over
* the 256 periods after 32 settling periods. inc/mod_decisions.spice checks the comparator's
* decisions against the sign of its input over the same window.
.param xin=0.24 yin=0.21 rng=1 trel=10.0125u
.include inc/mod_circuit.spice
.include inc/mod_logic.spice
.control
* Keep the sensor sources' currents for each pin's input current
save vxp#branch vxn#branch vyp#branch vyn#branch
.include inc/mod_run.spice
.include inc/mod_pin_currents.spice
.include inc/mod_decisions.spice
rusage all
.endc
.end
