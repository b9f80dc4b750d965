* The whole-circuit bench around the modulator, shared by mod_g1, mod_g4, mod_fs and startup.
* The deck sets xin, yin (channel voltages X and Y, volts) and rng (1 selects gain four).
* Conventions of the plan: VDD ramps 0 -> vdd in 5 us with no initial conditions; ibias = 10 uA
* from VDD (counted in the supply power) ramps with it; each sensor pin through 1 kOhm; a 10 mV
* differential ripple at 156.25 kHz (fs/8) on X; clk20 and rst_n with 1 ns edges through 50 Ohm
* into a 0.2 pF receiver load; rst_n rises at 10 us and the sequencer holds rst_int for 4 periods.

vdd vdd 0 pwl(0 0 5u {vdd})
iib vdd ibias pwl(0 0 5u 10u)

* Sensor: Xp = 0.6 + X/2, Xn = 0.6 - X/2, Y alike; the ripple is +-5 mV on each X pin (10 mV differential).
vxp sxp 0 dc {0.6+xin/2} sin({0.6+xin/2} 5m 156.25k)
vxn sxn 0 dc {0.6-xin/2} sin({0.6-xin/2} -5m 156.25k)
vyp syp 0 dc {0.6+yin/2}
vyn syn 0 dc {0.6-yin/2}
rsxp sxp xp 1k
rsxn sxn xn 1k
rsyp syp yp 1k
rsyn syn yn 1k
vrng srng 0 dc {rng*vdd}
rsrng srng rng 1k

* Clock and reset: real edges through a source resistance.
vclk sclk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk sclk clk20 50
cclk clk20 0 0.2p
vrst srst 0 pwl(0 0 10u 0 10.001u {vdd})
rrst srst rst_n 50
crst rst_n 0 0.2p

* ngspice's default tolerances: the tolerances that resolve the StrongARM's regeneration from a
* sub-millivolt input (benches/comp.sp runs chgtol=1e-17, trtol=1) made this run take over 14
* minutes on one thread even with trtol=3 (mod_g1, tt), past the 10 minutes of design review R10;
* the decks check instead what the comparator decided (inc/mod_decisions.spice).
* Gear integration: no trapezoidal ringing on the switching edges.
.options method=gear

xmod xp xn yp yn rng ibias clk_cmp fb fb_n chop rst_int cmp vdd 0 modulator
xseq clk20 rst_n cmp clk_cmp fb fb_n chop rst_int bs bs_strobe seq_dcosim

.include ../../cells/modulator.spice
.include seq.spice
