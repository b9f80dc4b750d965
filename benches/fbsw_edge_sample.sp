fbsw_edge_sample: feedback edge charge per transition pair, one window a pattern
* fbsw_edge.sp's circuit and e, on a shorter run for the mismatch samples: the repeated pattern
* (+ + - -) and the alternating one (+ - + -), each once over one window of 4 periods (the model's
* fbsw_edge deck without its chopped patterns). e is the alternating pattern's extra charge per
* window as a fraction of I_fs T, positive moving v1 up, with chop held at 0 as in fbsw_edge.sp.
* The same pair with chop held at 1 gives e_chop1. ota1's input offset reaches the summing nodes
* with the sign of chop, so e_pair, the mean of the two, is the crossing's own charge.
.param v1set=0 fba=1 tfb=850n tper=800n dfbn=0 cha=0 chx=0 tch=1650n chw=1600n chp=3200n
.param tcor=50n dsv1=0 dsv2=0 nsfrac=0.55
.include inc/fbsw_edge_circuit.spice
* Read charges of aF against pF: chgtol and abstol far below the defaults. reltol is ten times
* fbsw_edge.sp's, which keeps e within 2e-7 of that bench's at the three corners.
.options reltol=1e-4 vntol=1e-8 chgtol=1e-19 abstol=1e-14
.control
set num_threads=1
set bad = 0
set dly = 0
set chh = 0
set cx = 0
.include inc/fbsw_edge_ops.spice
if $bad = 1
  echo "fbsw_edge_sample: no figure printed"
  quit 1
end

* Run the repeated pattern, then the alternating one from the top of its triangle
set pat = rep
set tag = rep
.include inc/fbsw_edge_window.spice
set pat = alt
set tag = alt
.include inc/fbsw_edge_window.spice

* Keep the summing nodes' difference at the alternating pattern's start, ota1's offset in a sample
let vd0 = vd[0]*1e3
set p = $curplot
setplot const
let vd0_mv = {$p}.vd0

* Run the same pair with chop held at 1
set chh = 1
set pat = rep
set tag = rep1
.include inc/fbsw_edge_window.spice
set pat = alt
set tag = alt1
.include inc/fbsw_edge_window.spice

* Check the patterns' means
* The leak that fbsw_edge.sp fits moves e by under 2e-6 when the means lie within 1 mV.
setplot const
if abs(vm_alt - vm_rep) gt 1 | abs(vm_alt1 - vm_rep1) gt 1
  echo "fbsw_edge_sample: the patterns' mean v1 differ by over 1 mV, no figure printed"
  quit 1
end

* Take e, e_chop1 and their mean
let e = (du_alt - du_rep)/dvt_ref
let e_abs = abs(e)
let e_chop1 = (du_alt1 - du_rep1)/dvt_ref
let e_pair = (e + e_chop1)/2
let dvt_mv = dvt_ref*1e-3
print i_fs_ua dvt_mv vd0_mv e e_abs e_chop1 e_pair
rusage all
.endc
.end
