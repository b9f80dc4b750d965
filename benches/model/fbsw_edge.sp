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
set chh = 0
.include ../inc/fbsw_edge_ops.spice
if $bad = 1
  echo "model fbsw_edge: no figure printed"
  quit 1
end

* Run both patterns with chop held, then both with chop by the sequencer's rule
set cx = 0
set pat = rep
set tag = rep
.include ../inc/fbsw_edge_window.spice
set pat = alt
set tag = alt
.include ../inc/fbsw_edge_window.spice
set cx = 1
set tag = altc
.include ../inc/fbsw_edge_window.spice
set pat = rep
set tag = repc
.include ../inc/fbsw_edge_window.spice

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
