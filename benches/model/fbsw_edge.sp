model fbsw_edge: feedback edge charge per transition pair, without and with chop
* fbsw_edge.sp's circuit and patterns, each pattern run once over one window of 4 periods: the
* repeated pattern (+ + - -) and the alternating one (+ - + -) with chop held, then both with chop by
* the sequencer's rule (chop = cnt[fb], cnt[fb] toggles). u = v1 + vd is read where each triangle
* crosses its middle, near zero, so that the measure's seven digits resolve its change over the
* window to 1e-4 uV.
* e is the alternating pattern's extra charge per window (one transition pair more) as a fraction of
* I_fs T, positive moving v1 up, and e_chop the same with chop.
.param v1set=0 fba=1 tfb=850n tper=800n dfbn=0 cha=0 chx=0 tch=1650n chw=1600n chp=3200n
.param tcor=50n dsv1=0 dsv2=0 nsfrac=0.55
.include ../inc/fbsw_edge_circuit.spice
* Read charges of aF against pF: chgtol and abstol far below the defaults. reltol is ten times
* fbsw_edge.sp's, which keeps e_chop within 0.3 % of that bench's at every corner.
.options reltol=1e-4 vntol=1e-8 chgtol=1e-19 abstol=1e-14
.control
set num_threads=1
set bad = 0
set dly = 0
.include ../inc/fbsw_edge_ops.spice
if $bad = 1
  echo "model fbsw_edge: no figure printed"
  quit 1
end

foreach tag rep alt altc repc
  * Set the pattern: its period, chop, its starting v1 and its window
  * The repeated pattern runs first, since its step over a period sets where the alternating ones
  * start (the top of their triangle).
  setplot const
  set cx = 0
  set tp = 1600n
  set v1s = 0
  set ws = 1650n
  strcmp rep $tag rep
  strcmp altc $tag altc
  strcmp repc $tag repc
  if $rep <> 0 & $repc <> 0
    set tp = 800n
    set v1s = $v1top
    set ws = 1250n
  end
  if $altc = 0 | $repc = 0
    set cx = 1
  end

  * Find the starting operating point, then move the servo to the pattern's mean
  .include ../inc/fbsw_edge_start.spice
  let tstop = $ws + 3.25u
  tran 1n $&tstop

  .include ../inc/fbsw_edge_swing.spice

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
    echo "model fbsw_edge: a window measure failed in $tag"
    quit 1
  end
  let du = ub - ua
  set p = $curplot
  setplot const
  let du_$tag = {$p}.du
  let vm_$tag = {$p}.um
  setplot $p
  echo "model fbsw_edge: $tag: du $&du uV, mean v1 $&um mV"

  * Take the step over a whole period from the repeated pattern: fb = 0 over 1250-2050 ns and fb = 1
  * over 2850-3650 ns, clear of the edges
  if $rep = 0
    let r1 = 1e30
    let r2 = 1e30
    let r3 = 1e30
    let r4 = 1e30
    meas tran r1 find u at=1250n
    meas tran r2 find u at=2050n
    meas tran r3 find u at=2850n
    meas tran r4 find u at=3650n
    if abs(r1) gt 1e20 | abs(r2) gt 1e20 | abs(r3) gt 1e20 | abs(r4) gt 1e20
      echo "model fbsw_edge: a ramp measure failed in $tag"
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
end

* Check the patterns' means
* The integrator's leak, which fbsw_edge.sp fits from a third run (under 0.5 uV of u per mV of mean
* v1 over 4 periods at every corner), moves e by under 2e-6 when the means lie within 1 mV of each
* other, far below what the model resolves, so it is not fitted here.
setplot const
if abs(vm_alt - vm_rep) gt 1 | abs(vm_altc - vm_repc) gt 1
  echo "model fbsw_edge: the patterns' mean v1 differ by over 1 mV, no figure printed"
  quit 1
end

* Take e and e_chop
let e = (du_alt - du_rep)/dvt_ref
let e_chop = (du_altc - du_repc)/dvt_ref
let dvt_mv = dvt_ref*1e-3
print i_fs_ua dvt_mv e e_chop
.endc
.end
