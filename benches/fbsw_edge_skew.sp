fbsw_edge_skew: fbsw_edge on a planted phase skew
.param v1set=0 fba=1 tfb=850n tper=800n dfbn=0 cha=0 chx=0 tch=1650n chw=1600n chp=3200n
.param tcor=50n dsv1=0 dsv2=0 nsfrac=0.55 dplant=50p
.include inc/fbsw_edge_circuit.spice
* Read charges of aF against pF: chgtol and abstol far below the defaults
.options reltol=1e-5 vntol=1e-8 chgtol=1e-19 abstol=1e-14
.csparam dplant_c = {dplant}
.control
set num_threads=1
set bad = 0
.include inc/fbsw_edge_ops.spice
if $bad = 1
  echo "fbsw_edge_skew: no figure printed"
  quit 1
end
set cx = 0
set chh = 0

* Run both patterns and the shifted one with no planted delay, as fbsw_edge does
set dly = 0
set tag = rep
set tp = 1600n
set v1s = 0
set edge_r = 5650n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice
setplot const
let dvt_ref = dvt_rep
let v1half = dvt_ref*1e-6/2
set v1top = $&v1half
let v1off = v1half + 0.1
set v1shift = $&v1off
set tag = alt
set tp = 800n
set v1s = $v1top
set edge_r = 3250n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice
set tag = off
set v1s = $v1shift
.include inc/fbsw_edge_pattern.spice

* Run both patterns with fb_n late by dplant
setplot const
set dly = "$&dplant_c"
set tag = repd
set tp = 1600n
set v1s = 0
set edge_r = 5650n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice
set tag = altd
set tp = 800n
set v1s = $v1top
set edge_r = 3250n
set edge_f = 4050n
.include inc/fbsw_edge_pattern.spice

* Compare e's change with 2 d/T, d the change of the printed skew
setplot const
let leak = ((du1_off + du2_off) - (du1_alt + du2_alt))/((vm1_off + vm2_off) - (vm1_alt + vm2_alt))
let e0 = ((du1_alt + du2_alt - leak*(vm1_alt + vm2_alt)) - (du1_rep + du2_rep - leak*(vm1_rep + vm2_rep)))/(2*dvt_ref)
let ed = ((du1_altd + du2_altd - leak*(vm1_altd + vm2_altd)) - (du1_repd + du2_repd - leak*(vm1_repd + vm2_repd)))/(2*dvt_ref)
let skew0_ps = (sr_alt + sf_alt)/2
let skewd_ps = (sr_altd + sf_altd)/2
let d_ps = skewd_ps - skew0_ps
if abs(d_ps) lt 1
  echo "fbsw_edge_skew: the planted delay did not move the printed skew"
  quit 1
end
let skew_ratio = (ed - e0)/(2*d_ps*1e-12/800n)
print leak e0 ed skew0_ps skewd_ps d_ps skew_ratio
.endc
.end
