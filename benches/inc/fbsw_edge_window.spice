* fbsw edge window run
* Needs pat (rep or alt), tag (the name of the run), cx (1 toggles chop) and chh (chop's first level),
* and v1top once tag rep has run. Runs the pattern once over one window of 4 periods and keeps du_TAG
* (u's change over the window, uV) and vm_TAG (mean v1, mV) in the const plot; tag rep also sets
* dvt_ref and v1top. u = v1 + vd is read where each triangle crosses its middle, near zero, so that
* the measure's seven digits resolve 1e-4 uV.

* Set the pattern: its period, its starting v1 and its window
* The repeated pattern runs first, since its step over a period sets where the alternating ones
* start (the top of their triangle).
setplot const
set tp = 1600n
set v1s = 0
set ws = 1650n
strcmp isrep $pat rep
strcmp isref $tag rep
if $isrep <> 0
  set tp = 800n
  set v1s = $v1top
  set ws = 1250n
end

* Find the starting operating point, then move the servo to the pattern's mean
.include fbsw_edge_start.spice
let tstop = $ws + 3.25u
tran 1n $&tstop

.include fbsw_edge_swing.spice

* Measure u over the window, and the mean of v1
let u = (v(out1p) - v(out1n) + vd)*1e6
let v1m = (v(out1p) - v(out1n))*1e3
let ua = 1e30
let ub = 1e30
let um = 1e30
let wa = $ws
let wb = $ws + 3.2u
meas tran ua find u at=$&wa
meas tran ub find u at=$&wb
meas tran um avg v1m from=$&wa to=$&wb
if abs(ua) gt 1e20 | abs(ub) gt 1e20 | abs(um) gt 1e20
  echo "fbsw_edge: a window measure failed in $tag"
  quit 1
end
let du = ub - ua
set p = $curplot
setplot const
let du_$tag = {$p}.du
let vm_$tag = {$p}.um
setplot $p
echo "fbsw_edge: $tag: du $&du uV, mean v1 $&um mV"

* Take the step over a whole period from the repeated pattern: fb = 0 over 1250-2050 ns and fb = 1
* over 2850-3650 ns, clear of the edges
if $isref = 0
  let r1 = 1e30
  let r2 = 1e30
  let r3 = 1e30
  let r4 = 1e30
  meas tran r1 find u at=1250n
  meas tran r2 find u at=2050n
  meas tran r3 find u at=2850n
  meas tran r4 find u at=3650n
  if abs(r1) gt 1e20 | abs(r2) gt 1e20 | abs(r3) gt 1e20 | abs(r4) gt 1e20
    echo "fbsw_edge: a ramp measure failed in $tag"
    quit 1
  end
  let dvt = ((r2 - r1) - (r4 - r3))/2
  set p = $curplot
  setplot const
  let dvt_ref = {$p}.dvt
  let v1half = dvt_ref*1e-6/2
  set v1top = $&v1half
  setplot $p
end
