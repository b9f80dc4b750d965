* The offset bench's circuit: input network, feedback switches and first integrator at a DC
* operating point, the deck giving xin and yin (volts). The second stage is its resistor R2 into
* bench sources at the common modes that OTA2 would hold (an ideal stand-in, bench only).
* A bench-only DC servo (a bounded transconductance from v1 = out1p - out1n back into the
* summing nodes) holds OTA1 in its linear range; its current is the imbalance of the network.
.param fbs=0 chs=0 gs=10m rng=0
vdd vdd 0 {vdd}
iib vdd ibias 10u
vxp sxp 0 {0.6+xin/2}
vxn sxn 0 {0.6-xin/2}
vyp syp 0 {0.6+yin/2}
vyn syn 0 {0.6-yin/2}
rsxp sxp xp 1k
rsxn sxn xn 1k
rsyp syp yp 1k
rsyn syn yn 1k
vrng rng 0 {rng*vdd}
vfb fbv 0 {fbs*vdd}
vfbn fbnv 0 {(1-fbs)*vdd}
vch chv 0 {chs*vdd}
vrst rst 0 0
xb   vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 rst bias
xin  xp xn yp yn vgp vgn a b rng vdd 0 innet
xfb  a b vgp vgn fbv fbnv vdd 0 fbsw
xo1  vgp vgn out1p out1n chv vcm1 ib1 vdd 0 ota1
xc1  vgp vgn out1p out1n rst vdd 0 cint1
xr2  out1p out1n vg2p vg2n out2p out2n rst vdd 0 rcint2
vg2p vg2p 0 {0.55*vdd}
vg2n vg2n 0 {0.55*vdd}
vo2p out2p 0 {0.5*vdd}
vo2n out2n 0 {0.5*vdd}
* Servo: a current of gs*v1 leaves VGp and enters VGn, bounded at 50 uA (five times the
* network's full-scale current). An unbounded servo can hold a false operating point in which it
* drives the summing nodes beyond the rails and ota1's outputs near 0 V; the bound leaves it no
* such current. vsp and vsn read the current that it gives.
.param smax=50u
bsp vgps 0 i = {smax}*tanh({gs}*(v(out1p) - v(out1n))/{smax})
bsn vgns 0 i = -{smax}*tanh({gs}*(v(out1p) - v(out1n))/{smax})
vsp vgp vgps 0
vsn vgn vgns 0
