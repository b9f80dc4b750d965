model network: unit resistor and switch resistance of the input and feedback paths
* The pins sit at X = 300 mV, Y = 150 mV from ideal sources and the summing nodes are held at
* 0.6 V, fb = 1 (A to VGn), gain one. A lone unit beside the cells gives R at the same bias.
vdd vdd 0 {vdd}
vxp xp 0 0.75
vxn xn 0 0.45
vyp yp 0 0.675
vyn yn 0 0.525
vrng rng 0 0
vsp vgp 0 0.6
vsn vgn 0 0.6
vfb fb 0 {vdd}
vfbn fbn 0 0
xin xp xn yp yn vgp vgn a b rng vdd 0 innet
xfb a b vgp vgn fb fbn vdd 0 fbsw

* lone unit, 1.41 um x 217 um as in innet
vru ru 0 0.75
vrb rb 0 0.6
xru ru rb 0 sky130_fd_pr__res_high_po_1p41 L=217 mult=1 m=1

.control
set num_threads=1
op

* find R, then each switch from the voltage across it
let r_unit = 0.15/abs(i(vrb))
let i_in = (0.75 - v(xin.uxp1))/r_unit
let ron_in = (v(xin.uxp1) - 0.6)/i_in
let i_fb = (0.75 - v(a))/r_unit + (0.675 - v(a))/r_unit
* one crossing switch carries two units' current, so each unit sees twice its resistance
let ron_fb = 2*(v(a) - 0.6)/i_fb
print r_unit ron_in ron_fb
.endc
.end
