comp_offset: the comparator's threshold by successive approximation, for mismatch samples
* comp.sp's circuit (inc/comp_supply.spice, inc/comp_load.spice): the comparator with the bias
* cell, out2p/out2n at vcm2 through 5 kOhm and 1 pF per side, clk_cmp 0..VDD with 1 ns edges through
* 50 Ohm, 1.25 MHz, high for 400 ns from each rising edge (the sampling instant).
* Periods 0..1: zero input. Periods 2..15: the search moves the input by 6 mV, 3 mV, ... (halved
* each period) down after a decision of 1 and up after a 0, from 500 to 600 ns after each edge, so
* after 14 decisions the input lies within 1 uV of the threshold. offset_mv is that input: cmp is 1
* for out2p - out2n above it.
* Periods 16..19: the threshold plus 0.1 mV twice, then minus 0.1 mV twice, which must give 1, 1, 0,
* 0 (a latch that decides by its history leads a search astray without failing it).
.param tper=800n t0=2u step0=6m check=0.1m
.param search_start={t0+2*tper} search_end={t0+16*tper} search_current={step0*1n/100n}

* Follow the latch, not the clock
* chgtol = 10 aC and trtol = 1 let the step follow the regeneration, as in comp.sp. Between
* decisions the step may grow to 5 ns, because nothing but the search node moves there.
.options chgtol=1e-17 trtol=1 num_threads=1
.include inc/comp_supply.spice

* Add +-0.1 mV in periods 16..19 to the search's node
vpat vd sar pwl(0 0 {t0+15*tper+600n} 0 {t0+15*tper+605n} {check} {t0+17*tper+600n} {check}
+ {t0+17*tper+605n} {-check})

* Search on a 1 nF node charged in a 100 ns window of periods 2..15
* The step halves at each clock edge, where the window is shut, so each window moves sar by
* exactly step0 / 2^k.
vwin win 0 pulse(0 1 {t0+2*tper+500n} 1n 1n 99n {tper})
csar sar 0 1n
rsar sar 0 1e15
bsar sar 0 i = (v(cmp) > {vdd/2} ? 1 : -1)*v(win)*{search_current}*pow(2, -floor((time - {search_start})/{tper}))
+ *(time < {search_end})
.include inc/comp_load.spice
.control
tran 0.5n 17.9u 0 5n

* Read the threshold inside the search's reach of +-12 mV
let tp = 800n
let t0 = 2u
meas tran vhi find v(clk) at=2.2u
let vth = vhi/2
let tend = t0 + 16*tp
let vfinal = 1e30
meas tran vfinal find v(sar) at=$&tend
let offset_mv = vfinal*1e3
if abs(offset_mv) gt 11
  echo "comp_offset: the search ended at $&offset_mv mV, at the end of its reach, no figure printed"
  quit 1
end

* Check the decisions at the threshold plus and minus 0.1 mV
let p = 16
while p < 20
  let dec = -10
  let tr = t0 + p*tp + 50n
  meas tran dec find v(cmp) at=$&tr
  let want = p lt 18
  let got = dec gt vth
  if dec < -1 | got <> want
    echo "comp_offset: period $&p did not decide the sign of its input, 0.1 mV off the threshold"
    quit 1
  end
  let p = p + 1
end
print offset_mv
.endc
.end
