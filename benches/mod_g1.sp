mod_g1: whole modulator on transistors, X = 300 mV, Y = 150 mV, gain one: density 1/3, supply power, input currents
* Every analog block is transistors; the sequencer runs in d_cosim. The bitstream is written to
* bits.txt and tools/density.py (the bench's post script) prints its sinc2-weighted density over
* the 256 periods after 32 settling periods. inc/mod_decisions.spice checks the comparator's
* decisions against the sign of its input over the same window.
.param xin=0.3 yin=0.15 rng=0 trel=10.0125u
.include inc/mod_circuit.spice
.include inc/mod_logic.spice
.control
* Keep the sensor sources' currents for each pin's input current
save vxp#branch vxn#branch vyp#branch vyn#branch
.include inc/mod_run.spice
* Supply power over the measured window: VDD's current includes ibias and every cell's drivers.
meas tran iavg avg vdd#branch from=$&t_first to=$&t_last
let power_mw = -iavg*vdd_end*1000
print power_mw
.include inc/mod_pin_currents.spice
.include inc/mod_decisions.spice
rusage all
.endc
.end
