* The ota1_chop bench's circuit (design review R2): ota1 in its integrator
* (inc/ota1_integrator.spice: cint1, the input network at gain one, fbsw, the sensor pins at
* X = Y = 225 mV, rcint2 into stand-ins for ota2, the bench-only DC servo, frozen in a transient
* of microseconds), with real edges on chop and fb and ota1's inputs on the summing nodes vgp, vgn
* (no AC probes). Beside the ota1 benches' circuit it adds:
*   - chop and fb from pulse sources with 1 ns edges through 50 Ohm, as the sequencer's
*     drivers give them (ota1 and fbsw make their own phases from these pins);
*   - a bench-only correction current (gcp, gcn) that adds to the frozen servo from time tcor on, so
*     that a transient with fb alternating starts from the operating point of its first state but
*     runs with the servo's current at the mean of the states that the pattern visits.
* The deck sets, before including this file (levels are 0 or 1, times in seconds):
*   v1set          the servo's target for v1 = out1p - out1n, volts
*   fba, fbx       fb's first level and its alternate level: fb = fba until tfb, then alternates
*                  with period 2*tper (fba = fbx holds it static)
*   cha, chx, tch, chw, chp   chop: cha until tch, then chx for chw, back to cha; period chp
*   tcor, dsv      the correction: zero until tcor, then the servo's current as if its node
*                  sv were dsv volts higher (bsp/bsn and gcp/gcn have the same 10 mS)
.include ota1_integrator.spice
* fb and chop: the sequencer's drivers, 1 ns edges through 50 Ohm
vfbs fbs 0 pulse({fba*vdd} {fbx*vdd} {tfb} 1n 1n {tper-1n} {2*tper})
rfbs fbs fbv 50
vfbns fbns 0 pulse({(1-fba)*vdd} {(1-fbx)*vdd} {tfb} 1n 1n {tper-1n} {2*tper})
rfbns fbns fbnv 50
vchs chs 0 pulse({cha*vdd} {chx*vdd} {tch} 1n 1n {chw-1n} {chp})
rchs chs chv 50
xo1 vgp vgn out1p out1n chv vcm1 ib1 vddo1 0 ota1
* Correction: a step of dsv on node cor at tcor, through transconductors equal to the servo's
vcor cor 0 pwl(0 0 {tcor} 0 {tcor+1n} {dsv})
gcp vgp 0 cor 0 10m
gcn vgn 0 cor 0 -10m
