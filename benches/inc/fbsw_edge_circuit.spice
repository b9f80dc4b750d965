* fbsw edge circuit
* The deck sets, in seconds and logic levels:
*   v1set         the servo's target for v1 = out1p - out1n (volts)
*   fba, tfb, tper   fb = fba until tfb, then alternates with period 2*tper (tper = T alternates
*                 + - + -, tper = 2T repeats + + - -)
*   dfbn          the delay planted on fb_n at its pin
*   cha, chx, tch, chw, chp   chop: cha until tch, then chx for chw, back to cha, period chp
*   nsfrac        the outputs' starting guess for the operating point, a fraction of vdd
*   tcor, dsv1, dsv2   the servo's correction, a step of dsv1 + dsv2 on its node at tcor (two
*                 parameters carry twelve digits, since the control language passes six)
.include ota1_integrator.spice

* Drive fb and fb_n with the sequencer's bridge edges through 50 Ohm
vfbs fbs 0 pulse({fba*vdd} {(1-fba)*vdd} {tfb} 0.5n 0.5n {tper-0.5n} {2*tper})
rfbs fbs fbv 50
vfbns fbns 0 pulse({(1-fba)*vdd} {fba*vdd} {tfb+dfbn} 0.5n 0.5n {tper-0.5n} {2*tper})
rfbns fbns fbnv 50

* Drive chop the same way
vchs chs 0 pulse({cha*vdd} {chx*vdd} {tch} 0.5n 0.5n {chw-0.5n} {chp})
rchs chs chv 50

xo1 vgp vgn out1p out1n chv vcm1 ib1 vddo1 0 ota1

* Start the operating point near ota1's linear state. The bench servo also admits a false one,
* with ota1 dead and the summing nodes beyond the rails, so the decks retry other starts (nsfrac).
.nodeset v(out1p)={nsfrac*vdd} v(out1n)={nsfrac*vdd} v(vgp)=0.6 v(vgn)=0.6

* Move the frozen servo to the patterns' mean current
vcor cor 0 pwl(0 0 {tcor} 0 {tcor+1n} {dsv1+dsv2})
gcp vgp 0 cor 0 10m
gcn vgn 0 cor 0 -10m

* Bench-only replica of a crossing switch's NMOS half, on at the summing nodes' 0.6 V, for its Vt
vvts vts 0 0.6
xvtr vts vdd vts 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
