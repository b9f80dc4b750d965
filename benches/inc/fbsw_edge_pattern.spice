* fbsw edge pattern run
* Needs tag, tp (tper), v1s (v1 at the start), cx (1 toggles chop), dly (fb_n's delay), edge_r
* and edge_f (a rising and a falling fb edge after 2.85 us). Keeps NAME_tag in the const plot: du1,
* du2 (u's change over the two windows of 4 periods, uV), vm1, vm2 (mean v1, mV), sr, sf (ps from
* ph to phn at vth, rising and falling edge) and dvt (u's step over a whole period, uV).

.include fbsw_edge_start.spice
tran 1n 9.3u
.include fbsw_edge_swing.spice

* Measure u and the mean of v1 over the windows
let u = v(out1p) - v(out1n) + vd
let uf = (u - u[0])*1e6
let v1m = (v(out1p) - v(out1n))*1e3
let ua = 1e30
let ub = 1e30
let uc = 1e30
let ma = 1e30
let mb = 1e30
meas tran ua find uf at=2850n
meas tran ub find uf at=6050n
meas tran uc find uf at=9250n
meas tran ma avg v1m from=2850n to=6050n
meas tran mb avg v1m from=6050n to=9250n
if abs(ua) gt 1e20 | abs(ub) gt 1e20 | abs(uc) gt 1e20 | abs(ma) gt 1e20 | abs(mb) gt 1e20
  echo "fbsw_edge: a window measure failed in $tag"
  quit 1
end

* Measure whole periods of a repeated pattern: fb = 1 over 2850-3650 ns, fb = 0 over 4450-5250 ns
let r1 = 1e30
let r2 = 1e30
let r3 = 1e30
let r4 = 1e30
meas tran r1 find uf at=2850n
meas tran r2 find uf at=3650n
meas tran r3 find uf at=4450n
meas tran r4 find uf at=5250n
if abs(r1) gt 1e20 | abs(r2) gt 1e20 | abs(r3) gt 1e20 | abs(r4) gt 1e20
  echo "fbsw_edge: a ramp measure failed in $tag"
  quit 1
end

* Measure from ph to phn crossing vth at one rising and one falling fb edge
let vthx = const.vth
let sr = 1e30
let sf = 1e30
let tstart = $edge_r - 1n
meas tran sr trig v(xfb.ph) val=$&vthx rise=1 td=$&tstart targ v(xfb.phn) val=$&vthx fall=1 td=$&tstart
let tstart = $edge_f - 1n
meas tran sf trig v(xfb.ph) val=$&vthx fall=1 td=$&tstart targ v(xfb.phn) val=$&vthx rise=1 td=$&tstart
if abs(sr) gt 1 | abs(sf) gt 1
  echo "fbsw_edge: a phase did not cross vth in $tag"
  quit 1
end

* Keep the results
let du1 = ub - ua
let du2 = uc - ub
let dvt = ((r4 - r3) - (r2 - r1))/2
let sr = sr*1e12
let sf = sf*1e12
set p = $curplot
setplot const
let du1_$tag = {$p}.du1
let du2_$tag = {$p}.du2
let vm1_$tag = {$p}.ma
let vm2_$tag = {$p}.mb
let dvt_$tag = {$p}.dvt
let sr_$tag = {$p}.sr
let sf_$tag = {$p}.sf
setplot $p
echo "fbsw_edge: $tag: du $&du1 $&du2 uV, mean v1 $&ma $&mb mV, skew at the edges $&sr $&sf ps"
