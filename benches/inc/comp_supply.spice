* Comparator bench supply and bias
* The supply (vmc measures the comparator's current into vddc) and the bias cell at 10 uA, its ib1
* and ib2 outputs held 0.7 V below VDD. A deck puts its input source on node vd after this, then
* includes comp_load.spice.
vdd vdd 0 {vdd}
vmc vdd vddc 0
iib vdd ibias 10u
xb vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 0 bias
vib1 ib1 0 {vdd-0.7}
vib2 ib2 0 {vdd-0.7}
