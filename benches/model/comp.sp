model comp: the comparator's decision delay at 1 mV and its threshold by successive approximation
* comp.sp's circuit (inc/comp_supply.spice, inc/comp_load.spice): the comparator with the bias
* cell, out2p/out2n at vcm2 through 5 kOhm and 1 pF per side, clk_cmp 0..VDD with 1 ns edges through
* 50 Ohm, 1.25 MHz, high for 400 ns from each rising edge (the sampling instant).
* Periods 0..9: the input alternates +1 mV, -1 mV (changed 600 ns after each edge), and delay_ns is
* the slowest of periods 2..9, from clk_cmp at VDD/2 to cmp at VDD/2, as in comp.sp.
* Periods 10..23: a bench-only search moves the input by 6 mV, 3 mV, ... (halved each period) down
* after a decision of 1 and up after a 0, from 500 to 600 ns after each edge, so after 14
* decisions the input lies within 1 uV of the threshold. threshold_mv is that input: cmp is 1 for
* out2p - out2n above it.
* Periods 24..27: the threshold plus 0.1 mV twice, then minus 0.1 mV twice, which must give 1, 1, 0,
* 0 (a latch that decides by its history leads a search astray without failing it).
.param tper=800n t0=2u step0=6m check=0.1m
* B-source expressions take a braced parameter in place, so the search's times are parameters
.param search_start={t0+10*tper} search_end={t0+24*tper} search_current={step0*1n/100n}
* Step control as in comp.sp: chgtol = 10 aC and trtol = 1 let the step follow the latch, which the
* default chgtol steps over.
* KLU is not selected: it slows this deck more than tenfold.
.options chgtol=1e-17 trtol=1 num_threads=1
.include ../inc/comp_supply.spice

* Drive +-1 mV in periods 0..9 and +-0.1 mV in periods 24..27 about the search's node
vpat vd sar pwl(0 1m {t0+0*tper+600n} 1m {t0+0*tper+605n} -1m {t0+1*tper+600n} -1m {t0+1*tper+605n} 1m
+ {t0+2*tper+600n} 1m {t0+2*tper+605n} -1m {t0+3*tper+600n} -1m {t0+3*tper+605n} 1m
+ {t0+4*tper+600n} 1m {t0+4*tper+605n} -1m {t0+5*tper+600n} -1m {t0+5*tper+605n} 1m
+ {t0+6*tper+600n} 1m {t0+6*tper+605n} -1m {t0+7*tper+600n} -1m {t0+7*tper+605n} 1m
+ {t0+8*tper+600n} 1m {t0+8*tper+605n} -1m {t0+9*tper+600n} -1m {t0+9*tper+605n} 0
+ {t0+23*tper+600n} 0 {t0+23*tper+605n} {check} {t0+25*tper+600n} {check} {t0+25*tper+605n} {-check})

* Search: a 1 nF node charged in a 100 ns window of periods 10..23
* The step halves at each clock edge, where the window is shut, so each window moves sar by
* exactly step0 / 2^k (its 1 ns edges add half a nanosecond each to its 99 ns top).
vwin win 0 pulse(0 1 {t0+10*tper+500n} 1n 1n 99n {tper})
csar sar 0 1n
rsar sar 0 1e15
bsar sar 0 i = (v(cmp) > {vdd/2} ? 1 : -1)*v(win)*{search_current}*pow(2, -floor((time - {search_start})/{tper}))
+ *(time < {search_end})

.include ../inc/comp_load.spice

.control
tran 0.5n 23.7u
.include ../inc/comp_delay.spice

* Read the search's result and check it inside the search's reach of +-12 mV
let tend = t0 + 24*tp
let vfinal = 1e30
meas tran vfinal find v(sar) at=$&tend
let threshold_mv = vfinal*1e3
if abs(threshold_mv) gt 11
  echo "model comp: the search ended at $&threshold_mv mV, at the end of its reach, no figure printed"
  quit 1
end

* Check the decisions at the threshold plus and minus 0.1 mV
let p = 24
while p < 28
  let dec = -10
  let tr = t0 + p*tp + 50n
  meas tran dec find v(cmp) at=$&tr
  let want = p lt 26
  let got = dec gt vth
  if dec < -1 | got <> want
    echo "model comp: period $&p did not decide the sign of its input, 0.1 mV off the threshold"
    quit 1
  end
  let p = p + 1
end
print delay_ns threshold_mv
.endc
.end
