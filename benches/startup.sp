startup: whole circuit from a supply ramp with no initial conditions
* VDD ramps 0 -> vdd in 5 us; the sequencer releases reset at 10 us and the loop runs at
* X = 300 mV, Y = 150 mV, gain one. Figure: time from 90 % supply until the bias (the reference
* diode and both common-mode references) and the output common modes of both OTAs stay within
* 10 mV of their final values (the mean over 36..40 us).
.param xin=0.3 yin=0.15 rng=0
.include inc/mod_circuit.spice
.options method=gear
.control
set num_threads=1
save v(vdd) v(xmod.ibias) v(xmod.vcm1) v(xmod.vcm2) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
tran 2n 40u
let cm1 = (v(xmod.out1p) + v(xmod.out1n))/2
let cm2 = (v(xmod.out2p) + v(xmod.out2n))/2
let vb = v(xmod.ibias)
let vr1 = v(xmod.vcm1)
let vr2 = v(xmod.vcm2)
meas tran vdd_end find v(vdd) at=39u
let thr = 0.9*vdd_end
meas tran t90 when v(vdd)=$&thr rise=1
set worst = 0
foreach sig vb vr1 vr2 cm1 cm2
  meas tran fin_$sig avg $sig from=36u to=40u
  let dev_$sig = abs($sig - fin_$sig)
  meas tran tset_$sig when dev_$sig=0.01 cross=last
end
let t_settle = max(max(max(tset_vb, tset_vr1), max(tset_vr2, tset_cm1)), tset_cm2)
let settle_us = (t_settle - t90)*1e6
print settle_us
rusage totaltime
.endc
.end
