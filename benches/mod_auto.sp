mod_auto: whole modulator on transistors, automatic range: a rise from gain one, then a drop after a step
* auto_range = 1, one quiet frame before a rise. From the reset X = 240 mV, Y = 210 mV (ratio 1/15)
* reads quiet at gain one, so the gain rises after the first frame and the density at gain four is
* 4/15. At 199.35 us the inputs step to X = 300 mV, Y = 150 mV, 4/3 of full scale at gain four, so
* the gain drops and the density at gain one is 1/3. The post script reads 128 strobes after 32 at
* each gain, from bits_four.txt and bits_one.txt, which hold only the strobes of their gain.
.param xin=0.24 yin=0.21 rng=0 trel=10.0125u
.include inc/mod_circuit.spice
.include inc/mod_logic_auto.spice
.control
set num_threads=1

* Step the sensor sources mid-way through period 236; rst_int falls at tick 1 of period 4 (13.4 us)
* and the first frame ends with period 67, so the gain rises at 64.6 us and the window at gain four
* ends with period 227
let x_new = 0.3
let y_new = 0.15
let t_change = 199.35u
let t_stop = 384u
.include inc/mod_step.spice

* Run the whole circuit to past the 440th strobe
save v(bs) v(bs_strobe) v(vdd) v(rst_int) v(rng) v(clk_cmp) v(cmp) v(xmod.out2p) v(xmod.out2n)
tran 5n 382u
meas tran vdd_end find v(vdd) at=380u
let thr = vdd_end/2

* Find the reset's end and both gain changes
meas tran t_rst when v(rst_int)=$&thr fall=1
meas tran t_rise when v(rng)=$&thr rise=1
meas tran t_drop when v(rng)=$&thr fall=1
let rise_periods = (t_rise - t_rst)/800n
let drop_periods = (t_drop - t_change)/800n
print t_rst t_rise t_drop rise_periods drop_periods
let timing_ok = 1
if abs(t_rst - 13.4u) gt 20n
  echo "mod_auto: rst_int did not fall at 13.4 us"
  let timing_ok = 0
end
if t_rise + 160*800n gt t_change
  echo "mod_auto: the gain rose too late for 160 periods at gain four before the step"
  let timing_ok = 0
end
if t_drop lt t_change
  echo "mod_auto: the gain dropped before the step"
  let timing_ok = 0
end

* Keep each gain's strobes apart. The gain changes at tick 1, while bs_strobe is low.
let strobe_four = v(bs_strobe)*(time ge t_rise)*(time lt t_change)
let strobe_one = v(bs_strobe)*(time ge t_drop)
if timing_ok eq 1
  wrdata bits_four.txt v(bs) strobe_four
  wrdata bits_one.txt v(bs) strobe_one
end

* Check the decisions from the second strobe to the last
meas tran t_first when v(bs_strobe)=$&thr rise=2
meas tran t_last when v(bs_strobe)=$&thr rise=last
.include inc/mod_decisions.spice
rusage all
.endc
.end
