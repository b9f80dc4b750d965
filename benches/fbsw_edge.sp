fbsw_edge: feedback edge error per transition pair
.param v1set=0 fba=1 tfb=850n tper=800n dfbn=0 cha=0 chx=0 tch=1650n chw=1600n chp=3200n
.param tcor=50n dsv1=0 dsv2=0 nsfrac=0.55
.include inc/fbsw_edge_circuit.spice
* Read charges of aF against pF: chgtol and abstol far below the defaults
.options reltol=1e-5 vntol=1e-8 chgtol=1e-19 abstol=1e-14
.control
set num_threads=1
set bad = 0
set dly = 0
set chh = 0
.include inc/fbsw_edge_ops.spice
if $bad = 1
  echo "fbsw_edge: no figure printed"
  quit 1
end

* Run the repeated pattern (+ + - -) centred on zero. Its whole periods give u's step over a
* period, I_fs T/C1 with u = v1 + vd, so e needs neither C1 nor I_fs.
set tag = rep
set tp = 1600n
set v1s = 0
set cx = 0
set edge_r = 5650n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice
setplot const
let dvt_ref = dvt_rep
let v1half = dvt_ref*1e-6/2
set v1top = $&v1half
let v1off = v1half + 0.1
set v1shift = $&v1off

* Run the alternating pattern (+ - + -) centred on zero, then 0.1 V above it for the leak
set tag = alt
set tp = 800n
set v1s = $v1top
set edge_r = 3250n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice
set tag = off
set v1s = $v1shift
.include inc/fbsw_edge_pattern.spice

* Run both patterns with chop by the sequencer's rule (chop = cnt[fb], cnt[fb] toggles)
set cx = 1
set tag = altc
set v1s = $v1top
.include inc/fbsw_edge_pattern.spice
set tag = repc
set tp = 1600n
set v1s = 0
set edge_r = 5650n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice

* Fit the leak, a charge in proportion to mean v1, and take it out. The alternating pattern has
* one transition pair more a window of 4 periods; e is its charge as a fraction of I_fs T,
* positive moving v1 up, and skew_ps how late phn crosses vth after ph.
setplot const
let leak = ((du1_off + du2_off) - (du1_alt + du2_alt))/((vm1_off + vm2_off) - (vm1_alt + vm2_alt))
let e1 = ((du1_alt - leak*vm1_alt) - (du1_rep - leak*vm1_rep))/dvt_ref
let e2 = ((du2_alt - leak*vm2_alt) - (du2_rep - leak*vm2_rep))/dvt_ref
if abs(e2 - e1) gt 2e-6 + 0.1*abs(e1)
  echo "fbsw_edge: the two windows differ (e = $&e1, $&e2): the patterns have not settled"
  quit 1
end
let e = (e1 + e2)/2
let e_abs = abs(e)
let skew_ps = (sr_alt + sf_alt)/2
let break_ps = (sf_alt - sr_alt)/2
let ec1 = ((du1_altc - leak*vm1_altc) - (du1_repc - leak*vm1_repc))/dvt_ref
let ec2 = ((du2_altc - leak*vm2_altc) - (du2_repc - leak*vm2_repc))/dvt_ref
let e_chop = (ec1 + ec2)/2
let dvt_mv = dvt_ref*1e-3
print i_fs_ua dvt_mv vth leak e1 e2 e e_abs skew_ps break_ps ec1 ec2 e_chop
.endc
.end
