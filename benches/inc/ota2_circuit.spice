* The ota2 benches' circuit: ota2 in its integrator (rcint2), loaded by the comparator, driven
* through R2 by bench sources standing in for out1 at vcm1 (ota1's output is a low impedance).
* Loop probes, all zero at DC:
*   vzp, vzn  series voltage injection between rcint2's VG2 nodes (vg2p, vg2n: the feedback side)
*             and ota2's input pair gates (g2p, g2n: the amplifier side), antisymmetric;
*   izp, izn  antisymmetric current injection at vg2p, vg2n (Middlebrook's double injection);
*   vcmi      voltage injection in series with ota2's vcm2 pin (the CMFB pair's reference gate).
* The deck sets the AC magnitudes by alter. Bench-only DC servo: C2 blocks DC, so an integrator
* (gsv into csv, corner far below 1 Hz) moves the out1 stand-ins until out2p = out2n.
vdd vdd 0 {vdd}
vmo2 vdd vddo2 0
iib vdd ibias 10u
xb vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 rst bias
* ib1 (ota1's sink) ends on a bench source at the voltage of a PMOS diode
vib1 ib1 0 {vdd-0.7}
* out1 stand-ins, bounded at +-0.2 V about vcm1: an unbounded servo can hold a false operating
* point with VG2 beyond the rails, where the reset switches' junctions conduct
b1p out1p 0 v = v(vcm1) - 0.2*tanh(v(sv)/0.4)
b1n out1n 0 v = v(vcm1) + 0.2*tanh(v(sv)/0.4)
gsv 0 sv out2p out2n 1u
csv sv 0 1
rsv sv 0 1e12
vrst rst 0 0
xr2 out1p out1n vg2p vg2n out2p out2n rst vdd 0 rcint2
vzp g2p vg2p dc 0 ac 0
vzn vg2n g2n dc 0 ac 0
izp 0 vg2p dc 0 ac 0
izn vg2n 0 dc 0 ac 0
vcmi vcm2o vcm2 dc 0 ac 0
xo2 g2p g2n out2p out2n vcm2o ib2 vddo2 0 ota2
* The comparator loads out2 as in the modulator; clk_cmp held low (precharge), its input load then.
vclk clk 0 0
xcmp out2p out2n clk cmp ibc vdd 0 comp
