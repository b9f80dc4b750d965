reset: both integrators charged, then rst_int for the 4 reset periods with the sensor's current flowing
* X carries no ripple here, so the figures are what a DC sensor current leaves behind.
.param xin=0.3 yin=0.15 rng=0

* Ramp the supply, feed the bias current and the sensor
vdd vdd 0 pwl(0 0 5u {vdd})
iib vdd ibias pwl(0 0 5u 10u)
vxp sxp 0 {0.6+xin/2}
vxn sxn 0 {0.6-xin/2}
vyp syp 0 {0.6+yin/2}
vyn syn 0 {0.6-yin/2}
rsxp sxp xp 1k
rsxn sxn xn 1k
rsyp syp yp 1k
rsyn syn yn 1k
vrng rng 0 {rng*vdd}

* Drive the sequencer's outputs from bench sources with 0.5 ns edges. The power-up reset ends at
* 11.85 us, and fb = 1 for 2.25 periods takes v1 to about -0.45 V. A reset with fb = 0 runs from
* 13.65 to 16.85 us. fb = 0 for one period takes v1 to about +0.4 V, and a second reset runs from
* 17.65 to 20.85 us. Each reset lasts the 4 reset periods and ends at tick 1, and chop and fb stay
* 0 through it, as the sequencer's do.
vrst rst_int 0 pwl(0 0 5u {vdd} 11.85u {vdd} 11.8505u 0 13.65u 0 13.6505u {vdd}
+ 16.85u {vdd} 16.8505u 0 17.65u 0 17.6505u {vdd} 20.85u {vdd} 20.8505u 0)
vfb fb 0 pwl(0 0 11.85u 0 11.8505u {vdd} 13.65u {vdd} 13.6505u 0)
vfbn fb_n 0 pwl(0 0 5u {vdd} 11.85u {vdd} 11.8505u 0 13.65u 0 13.6505u {vdd})
vchop chop 0 0

* Hold clk_cmp low. The comparator stays for its load on out2, but its decisions play no part in
* the figures, and each clock edge restarts the time step.
vclk clk_cmp 0 0

* Step finely over each read window. Every corner of these pulses is a breakpoint, one each
* 0.125 ns from 15 ns before each release to 25 ns after it, and the rest of the run takes steps of
* up to 20 ns. The figure is a small difference of reads of several mV, so it needs the fine step
* (a 2 ns ceiling over the whole run moved v1's figure at tt from 0.11 to 0.51 mV).
vstep1 step1 0 pulse(0 1 16.835u 0.125n 0.125n 0.125n 0.5n 80)
rstep1 step1 0 1k
vstep2 step2 0 pulse(0 1 20.835u 0.125n 0.125n 0.125n 0.5n 80)
rstep2 step2 0 1k

.options method=gear klu
xmod xp xn yp yn rng ibias clk_cmp fb fb_n chop rst_int cmp vdd 0 modulator
.include ../cells/modulator.spice

.control
set num_threads=1
save v(vdd) v(rst_int) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
+ v(xmod.vg2p) v(xmod.vg2n) v(xmod.xrc2.zp) v(xmod.xrc2.zn)
tran 0.5n 21u 0 20n
let v1 = v(xmod.out1p) - v(xmod.out1n)
let v2 = v(xmod.out2p) - v(xmod.out2n)
meas tran vdd_end find v(vdd) at=11u
let thr = vdd_end/2

* Read the charge just before each reset
meas tran v1_charged_neg find v1 at=13.6u
meas tran v2_charged_neg find v2 at=13.6u
meas tran v1_charged_pos find v1 at=17.6u
meas tran v2_charged_pos find v2 at=17.6u

* Read each release: v1 and v2 held 10 ns before it, and 10 and 20 ns after it
meas tran t_rel_neg when v(rst_int)=$&thr fall=2
meas tran t_rel_pos when v(rst_int)=$&thr fall=3
foreach side neg pos
  let t_hold = t_rel_{$side} - 10n
  let t_a = t_rel_{$side} + 10n
  let t_b = t_rel_{$side} + 20n
  meas tran v1_hold_{$side} find v1 at=$&t_hold
  meas tran v2_hold_{$side} find v2 at=$&t_hold
  meas tran v1a_{$side} find v1 at=$&t_a
  meas tran v1b_{$side} find v1 at=$&t_b
  meas tran v2a_{$side} find v2 at=$&t_a
  meas tran v2b_{$side} find v2 at=$&t_b
end

* Take what is left as the line through the 10 ns and 20 ns reads, back at the release. The
* sensor's current integrates from the release on (12 uA into C1 at fb = 0, about 0.6 mV a
* nanosecond), so v1 read at 20 ns alone would count up to 12 mV of signal as a reset error.
let v1_left_neg_mv = (2*v1a_neg - v1b_neg)*1e3
let v2_left_neg_mv = (2*v2a_neg - v2b_neg)*1e3
let v1_left_pos_mv = (2*v1a_pos - v1b_pos)*1e3
let v2_left_pos_mv = (2*v2a_pos - v2b_pos)*1e3
print v1_left_neg_mv v2_left_neg_mv v1_left_pos_mv v2_left_pos_mv

* Print what C2 holds 10 ns after the second release, and ota2's input held in reset: v2 also
* carries ota2's own offset times (1 + Rz2/R2) through the proportional path, whatever the
* reset leaves in C2.
let c2 = (v(xmod.xrc2.zp) - v(xmod.out2n)) - (v(xmod.xrc2.zn) - v(xmod.out2p))
let vin2 = v(xmod.vg2p) - v(xmod.vg2n)
meas tran c2_left find c2 at=$&t_a
meas tran ota2_in find vin2 at=$&t_hold
let c2_left_mv = c2_left*1e3
let ota2_in_mv = ota2_in*1e3
print c2_left_mv ota2_in_mv

* Check that both integrators were charged, then print the larger magnitude of each
if abs(v1_charged_neg) lt 0.3 or abs(v1_charged_pos) lt 0.3 or abs(v2_charged_neg) lt 0.15 or abs(v2_charged_pos) lt 0.15
  echo "reset: an integrator was not charged before its reset, no figure printed"
else
  let v1_left_mv = abs(v1_left_neg_mv)
  if abs(v1_left_pos_mv) gt v1_left_mv
    let v1_left_mv = abs(v1_left_pos_mv)
  end
  let v2_left_mv = abs(v2_left_neg_mv)
  if abs(v2_left_pos_mv) gt v2_left_mv
    let v2_left_mv = abs(v2_left_pos_mv)
  end
  print v1_left_mv v2_left_mv
end
rusage all
.endc
.end
