* ota1's integrator without ota1 itself and without its fb and chop drives: the part that the ota1
* benches' circuits share (inc/ota1_circuit.spice for the static and AC benches,
* inc/ota1_chop_circuit.spice for the chop transients). The including file adds ota1 (xo1, its
* supply pin on vddo1), a source on fbv (fbsw's fb) and one on chv (ota1's chop).
* Held here: the supply (vmo1 measures ota1's own current), the bias cell fed from 10 uA, the
* sensor pins at X = Y = 225 mV through 1 kOhm each, the input network at gain one, fbsw, C1 with
* its reset held off, and out1's load, the second stage's network (rcint2: R2 = 200 kOhm per side)
* into bench sources at the common modes that ota2 holds (a bench-only stand-in for its virtual
* ground). Needs the parameter v1set (the servo's target for v1 = out1p - out1n, volts).
* Bench-only DC servo: C1 blocks DC, so bounded transconductors bsp/bsn take a current out of vgp and into
* vgn in proportion to a low-passed v1 - v1set (corner 1e-12 rad/s: the servo holds the operating
* point at DC, and its current is frozen in AC and in a short transient). Its crossover with the
* integrator lies near 0.01 Hz, far below every figure.
* Include the other cells: a configuration that supplies a cell drops the deck's own copy, and
* one that holds ota1 alone (its drawn layout) keeps these
.include ../../build/cells/bias.spice
.include ../../build/cells/innet.spice
.include ../../build/cells/fbsw.spice
.include ../../build/cells/cint1.spice
.include ../../build/cells/rcint2.spice

vdd vdd 0 {vdd}
vmo1 vdd vddo1 0
iib vdd ibias 10u
xb vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 rst bias
* ib2 and ibc (ota2's and the comparator's sinks) end on bench sources at a PMOS diode's voltage
vib2 ib2 0 {vdd-0.7}
vibc ibc 0 {vdd-0.7}
* Sensor pins, X = Y = 225 mV, 1 kOhm source resistance each
vxp sxp 0 {0.6+0.1125}
vxn sxn 0 {0.6-0.1125}
vyp syp 0 {0.6+0.1125}
vyn syn 0 {0.6-0.1125}
rsxp sxp xp 1k
rsxn sxn xn 1k
rsyp syp yp 1k
rsyn syn yn 1k
vrng rng 0 0
vrst rst 0 0
xin xp xn yp yn vgp vgn a b rng vdd 0 innet
xfb a b vgp vgn fbv fbnv vdd 0 fbsw
xc1 vgp vgn out1p out1n rst vdd 0 cint1
xr2 out1p out1n vg2p vg2n out2p out2n rst vdd 0 rcint2
ev2p vg2p 0 vcm1 0 1
ev2n vg2n 0 vcm1 0 1
vo2p out2p 0 {0.5*vdd}
vo2n out2n 0 {0.5*vdd}
* DC servo (v1set_c: the target for the control section)
.csparam v1set_c = {v1set}
gsv 0 sv out1p out1n 1e-12
vsvt svt 0 {v1set*1e-12}
gsvt sv 0 svt 0 1
rsv sv 0 1e12
csv sv 0 1
* The servo's current is 10 mS times sv, linear within 2e-8 up to 10 uA, and bounded at 50 uA:
* an unbounded servo can hold a false operating point with the summing nodes beyond the rails,
* where the switches across C1 conduct through their junctions.
.func servo(x) {50u*x/(1 + (x*x)*(x*x)*(x*x)*(x*x))**0.125}
bsp vgp 0 i = servo(10m*v(sv)/50u)
bsn vgn 0 i = -servo(10m*v(sv)/50u)
