startup: whole circuit from a supply ramp with no initial conditions
* VDD ramps 0 -> vdd in 5 us (90 % at 4.5 us); rst_n rises 1 us later, at 5.5125 us, between two
* clk20 edges, and the loop runs at X = 300 mV, Y = 150 mV, gain one. Figure: time from 90 % supply
* until the bias (the reference diode and both common-mode references) and the output common modes
* of both OTAs stay within 10 mV of their final values (the mean over 36..40 us), each taken as its
* mean over a clock period. The final common modes are then judged against vcm1 and vcm2, and the
* post script reads the bits after 8 periods of settling.
.param xin=0.3 yin=0.15 rng=0 trel=5.5125u
.include inc/mod_circuit.spice

* Run clk20 as an analog pin here: a 1 ns edge through 50 Ohm into the pin's load. The density
* runs give the logic a digital clock (inc/logic.spice), so this bench alone runs the pin's edge.
vclk sclk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk sclk clk20 50
cclk clk20 0 0.2p
xlogic clk20 rst_n cmp rng_in 0 0 0 0 clk_cmp fb fb_n chop rst_int bs bs_strobe rng logic_dcosim
.include inc/logic.spice
.control
set num_threads=1
save v(vdd) v(ibias) v(xmod.vcm1) v(xmod.vcm2) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n) v(bs) v(bs_strobe)
tran 2n 40u
wrdata bits.txt v(bs) v(bs_strobe)
meas tran vdd_end find v(vdd) at=39u
let thr = 0.9*vdd_end
meas tran t90 when v(vdd)=$&thr rise=1
* a uniform 2 ns grid, so that a window's mean is the mean of its points
linearize v(ibias) v(xmod.vcm1) v(xmod.vcm2) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
let dt = time[1] - time[0]
let i1 = floor(36u/dt)
let i2 = length(time) - 1
let cm1 = (v(xmod.out1p) + v(xmod.out1n))/2
let cm2 = (v(xmod.out2p) + v(xmod.out2n))/2
let vb = v(ibias)
let vr1 = v(xmod.vcm1)
let vr2 = v(xmod.vcm2)
let t90 = tran1.t90
* For each signal: its final value is its mean over 36..40 us (five clock periods). The loop's
* switching moves the output common modes within every 800 ns period; the operating point is the
* mean over each period (windows of 800 ns from t = 0), and a signal has settled after the last
* period whose mean lies more than 10 mV from the final value. Each signal's instantaneous
* excursion over the final window is printed beside it, and the instant it last lay more than
* 10 mV away (settle_inst_us, the latest of them: a printed figure, not the row's).
let t_settle = t90
let t_inst = t90
let nper = floor(800n/dt + 0.5)
let np = floor(length(time)/nper)
foreach sig vb vr1 vr2 cm1 cm2
  let fin = mean({$sig}[i1,i2])
  let late = (abs({$sig} - fin) gt 0.01)*time
  let tl = vecmax(late)
  let wmax = vecmax({$sig}[i1,i2]) - fin
  let wmin = vecmin({$sig}[i1,i2]) - fin
  let k = 0
  let tp = 0
  while k < np
    let ka = k*nper
    let kb = ka + nper - 1
    let pm = mean({$sig}[ka,kb])
    if abs(pm - fin) > 0.01
      let tp = (k + 1)*800n
    end
    let k = k + 1
  end
  echo "$sig: final value $&fin V; period mean last outside 10 mV at $&tp s; instantaneous at $&tl s; excursion over 36..40 us $&wmin .. $&wmax V"
  if tp > t_settle
    let t_settle = tp
  end
  if tl > t_inst
    let t_inst = tl
  end
end
if t_settle > 35.9u
  echo "startup: a period mean is still more than 10 mV from its final value inside the final window"
end
let settle_inst_us = (t_inst - t90)*1e6
let settle_us = (t_settle - t90)*1e6
print settle_us settle_inst_us

* Judge each final output common mode against its own reference
* A common-mode loop locked in a wrong state settles too, so settle_us alone would pass it.
let cm1_err_mv = abs(mean(cm1[i1,i2]) - mean(vr1[i1,i2]))*1e3
let cm2_err_mv = abs(mean(cm2[i1,i2]) - mean(vr2[i1,i2]))*1e3
print cm1_err_mv cm2_err_mv
rusage all
.endc
.end
