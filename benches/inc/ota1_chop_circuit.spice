* The ota1_chop bench's circuit (design review R2): the ota1 benches' integrator circuit with real
* edges on chop and fb. ota1 in its integrator (cint1), the summing nodes on the input network
* (innet, gain one) and the feedback switches (fbsw), the sensor pins at X = Y = 225 mV through
* 1 kOhm each, out1 loaded by the second stage's network (rcint2: R2 = 200 kOhm per side) into
* bench sources at the common modes that ota2 holds (a bench-only stand-in for its virtual ground).
* It differs from the shared ota1 circuit in three places:
*   - chop and fb come from pulse sources with 1 ns edges through 50 Ohm, as the sequencer's
*     drivers give them (ota1 and fbsw make their own phases from these pins);
*   - no AC probes: ota1's inputs sit on the summing nodes vgp, vgn;
*   - a bench-only correction current (gcp, gcn) adds to the frozen servo from time tcor on, so
*     that a transient with fb alternating starts from the operating point of its first state but
*     runs with the servo's current at the mean of the states that the pattern visits.
* The deck sets, before including this file (levels are 0 or 1, times in seconds):
*   v1set          the servo's target for v1 = out1p - out1n, volts
*   fba, fbx       fb's first level and its alternate level: fb = fba until tfb, then alternates
*                  with period 2*tper (fba = fbx holds it static)
*   cha, chx, tch, chw, chp   chop: cha until tch, then chx for chw, back to cha; period chp
*   tcor, dsv      the correction: zero until tcor, then the servo's current as if its node
*                  sv were dsv volts higher (gsp/gsn and gcp/gcn have the same 10 mS)
* Bench-only DC servo, as in the shared circuit: C1 blocks DC, so transconductors gsp/gsn take a
* current out of vgp and into vgn in proportion to a low-passed v1 - v1set (corner 1e-12 rad/s: it
* holds the operating point at DC and is frozen in a transient of microseconds).
vdd vdd 0 {vdd}
vmo1 vdd vddo1 0
iib vdd ibias 10u
xb vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 bias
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
* fb and chop: the sequencer's drivers, 1 ns edges through 50 Ohm
vfbs fbs 0 pulse({fba*vdd} {fbx*vdd} {tfb} 1n 1n {tper-1n} {2*tper})
rfbs fbs fbv 50
vchs chs 0 pulse({cha*vdd} {chx*vdd} {tch} 1n 1n {chw-1n} {chp})
rchs chs chv 50
xin xp xn yp yn vgp vgn a b rng vdd 0 innet
xfb a b vgp vgn fbv vdd 0 fbsw
xc1 vgp vgn out1p out1n rst vdd 0 cint1
xo1 vgp vgn out1p out1n chv vcm1 ib1 vddo1 0 ota1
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
gsp vgp 0 sv 0 10m
gsn vgn 0 sv 0 -10m
* Correction: a step of dsv on node cor at tcor, through transconductors equal to the servo's
vcor cor 0 pwl(0 0 {tcor} 0 {tcor+1n} {dsv})
gcp vgp 0 cor 0 10m
gcn vgn 0 cor 0 -10m
