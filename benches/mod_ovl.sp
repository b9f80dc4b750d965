mod_ovl: whole modulator on transistors, gain four beyond full scale, then back in range with no reset
* X = 300 mV, Y = 150 mV asks a density of 4/3 at gain four. The post script reads strobes 81..336.
.param xin=0.3 yin=0.15 rng=1 trel=10.0125u
.include inc/mod_circuit.spice
.include inc/mod_logic.spice
.control
set num_threads=1

* Turn each sensor source into a PWL that steps at 51.8 us with a 1 ns edge. The sequencer's
* period 0 starts at 10.15 us and rst_int falls at tick 1 of period 4 (13.4 us), so the change
* comes 48 periods later, 50 ns before the 49th strobe. X keeps its ripple, sampled
* every 50 ns.
let x_new = 0.24
let y_new = 0.21
let x_old = @vxp[dc] - @vxn[dc]
let y_old = @vyp[dc] - @vyn[dc]
let t_change = 51.8u
let dt = 50n
let k = floor(t_change/dt + 0.5)
let np = floor(284u/dt + 0.5) + 2
let idx = vector(np)
let tv = (idx - (idx gt k))*dt
let tv[k+1] = t_change + 1n
let new = idx gt k
let rip = 5m*sin(2*pi*156.25k*tv)
let xh = (1 - new)*x_old/2 + new*x_new/2
let yh = (1 - new)*y_old/2 + new*y_new/2
let w_xp = 0.6 + xh + rip
let w_xn = 0.6 - xh - rip
let w_yp = 0.6 + yh
let w_yn = 0.6 - yh
let p_xp = vector(2*np)
let p_xn = vector(2*np)
let p_yp = vector(2*np)
let p_yn = vector(2*np)
let i = 0
while i < np
  let p_xp[2*i] = tv[i]
  let p_xn[2*i] = tv[i]
  let p_yp[2*i] = tv[i]
  let p_yn[2*i] = tv[i]
  let p_xp[2*i+1] = w_xp[i]
  let p_xn[2*i+1] = w_xn[i]
  let p_yp[2*i+1] = w_yp[i]
  let p_yn[2*i+1] = w_yn[i]
  let i = i + 1
end
alter @vxp[pwl] = p_xp
alter @vxn[pwl] = p_xn
alter @vyp[pwl] = p_yp
alter @vyn[pwl] = p_yn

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
