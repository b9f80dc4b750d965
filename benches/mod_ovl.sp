mod_ovl: whole modulator on transistors, gain four beyond full scale, then back in range with no reset
* X = 300 mV, Y = 150 mV asks a density of 4/3 at gain four. The post script reads strobes 81..336.
.param xin=0.3 yin=0.15 rng=1 trel=10.0125u
.include inc/mod_circuit.spice
.include inc/mod_logic.spice
.control
set num_threads=1

* Step the sensor sources at 51.8 us. The sequencer's period 0 starts at 10.15 us and rst_int
* falls at tick 1 of period 4 (13.4 us), so the change comes 48 periods later, 50 ns before the
* 49th strobe.
let x_new = 0.24
let y_new = 0.21
let t_change = 51.8u
let t_stop = 284u
.include inc/mod_step.spice

* Run the whole circuit to the 336th strobe
save v(bs) v(bs_strobe) v(vdd) v(rst_int) v(clk_cmp) v(cmp) v(xp) v(xn)
+ v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)
tran 5n 282u
meas tran vdd_end find v(vdd) at=280u
let thr = vdd_end/2

* Check the timing: the reset's end, the step, and the strobes on either side of it
meas tran t_rst when v(rst_int)=$&thr fall=1
meas tran t_48 when v(bs_strobe)=$&thr rise=48
meas tran t_49 when v(bs_strobe)=$&thr rise=49
meas tran x_before find v(xp) at=51.75u
meas tran x_after find v(xp) at=51.85u
let x_step_mv = (x_before - x_after)*1e3
print t_rst t_48 t_49 x_step_mv
let timing_ok = 1
if abs(t_rst - 13.4u) gt 20n
  echo "mod_ovl: rst_int did not fall at 13.4 us, so the change is not 48 periods after the reset"
  let timing_ok = 0
end
if t_48 gt t_change or t_49 lt t_change
  echo "mod_ovl: the change does not fall between the 48th and the 49th strobe"
  let timing_ok = 0
end

* Read how far the overload drove both integrators
let v1 = v(xmod.out1p) - v(xmod.out1n)
let v2 = v(xmod.out2p) - v(xmod.out2n)
meas tran v1_ovl_max max v1 from=14u to=51.8u
meas tran v1_ovl_min min v1 from=14u to=51.8u
meas tran v2_ovl_max max v2 from=14u to=51.8u
meas tran v2_ovl_min min v2 from=14u to=51.8u

* Write the bitstream only where the timing holds: density.py then fails on a missing file
if timing_ok eq 1
  wrdata bits.txt v(bs) v(bs_strobe)
end
meas tran t_first when v(bs_strobe)=$&thr rise=81
meas tran t_last when v(bs_strobe)=$&thr rise=336
.include inc/mod_decisions.spice
rusage all
.endc
.end
