* Whole-circuit bench around the modulator
* The deck sets xin and yin (X and Y, volts), rng (the range pin: 1 selects gain four) and trel
* (rst_n's release), and adds the logic: inc/mod_logic.spice in the density runs, an analog clk20 in
* the start-up bench. The logic drives innet's range (node rng) from range_out.

* Ramp the supply and the bias current together, with no initial conditions
vdd vdd 0 pwl(0 0 5u {vdd})
iib vdd ibias pwl(0 0 5u 10u)

* Drive the sensor through 1 kOhm a pin, with a 10 mV differential ripple at fs/8 on X
vxp sxp 0 dc {0.6+xin/2} sin({0.6+xin/2} 5m 156.25k)
vxn sxn 0 dc {0.6-xin/2} sin({0.6-xin/2} -5m 156.25k)
vyp syp 0 dc {0.6+yin/2}
vyn syn 0 dc {0.6-yin/2}
rsxp sxp xp 1k
rsxn sxn xn 1k
rsyp syp yp 1k
rsyn syn yn 1k
vrng srng 0 dc {rng*vdd}
rsrng srng rng_in 1k

* Release rst_n at trel through 50 Ohm into the pin's load. The decks put trel mid-way between two
* clk20 edges (10.0125 us lies between 10.000 and 10.025 us), because on an edge the sequencer
* started one clock early or late from run to run. Period 0 starts 137.5 ns after trel.
vrst srst 0 pwl(0 0 {trel-0.5n} 0 {trel+0.5n} {vdd})
rrst srst rst_n 50
crst rst_n 0 0.2p

* ngspice's default tolerances: the tolerances that resolve the StrongARM's regeneration from a
* sub-millivolt input (benches/comp.sp runs chgtol=1e-17, trtol=1) made this run take over 14
* minutes on one thread even with trtol=3 (mod_g1, tt), past the 10 minutes of design review R10;
* the decks check instead what the comparator decided (inc/mod_decisions.spice).
* Gear integration: no trapezoidal ringing on the switching edges. KLU factors the matrix.
.options method=gear klu

xmod xp xn yp yn rng ibias clk_cmp fb fb_n chop rst_int cmp vdd 0 modulator
.include ../../cells/modulator.spice
