ota1_noise: first-integrator OTA, input-referred noise at 100 kHz, chopper held static (an estimate)
* ngspice has no periodic noise analysis: this is an estimate from .noise with chop held at 0
* (straight), as the specification asks. The OTA runs open loop with its real loads: C1 (cint1)
* from its inputs to its outputs, the second stage's network (rcint2, R2 = 200 kOhm per side) into
* stand-ins for ota2's virtual ground, its bias cell. Its inputs are driven at the summing nodes'
* 0.6 V from bench sources (noiseless), so the resistors of the input network add nothing here:
* the figure is the OTA's own noise (with its bias cell, its CMFB and its loads' noise divided by
* its gain, so a slight overestimate of the amplifier alone).
* Bench-only DC servo: out1p - out1n is integrated (1 F) and fed back onto the inputs' difference,
* with a loop corner far below 1 Hz; its state is frozen at every frequency of the analysis.
* Figures:
*   vn_nv        input-referred noise at 100 kHz, nV/rtHz (the row's figure; inoise of .noise,
*                referred through the OTA's own gain from its differential input)
*   vn_1k_nv     the same at 1 kHz, and vn_100_nv at 100 Hz: with the chopper static these hold
*                every device's 1/f noise, the chopped devices' included
*   dc_gain_db   |A| at 10 Hz, a cross-check of ota1_ol
* No KLU in this deck (it breaks .noise).
vdd vdd 0 {vdd}
iib vdd ibias 10u
xb vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 rst bias
vib2 ib2 0 {vdd-0.7}
vibc ibc 0 {vdd-0.7}
* Inputs: 0.6 V common mode, the servo's correction sv split antisymmetrically, vin the AC source
vcmi cmi 0 0.6
egp gpx cmi sv 0 0.5
egn gn cmi sv 0 -0.5
vin gp gpx dc 0 ac 1
vchs chv 0 0
vrst rst 0 0
xc1 gp gn out1p out1n rst vdd 0 cint1
xo1 gp gn out1p out1n chv vcm1 ib1 vdd 0 ota1
xr2 out1p out1n vg2p vg2n out2p out2n rst vdd 0 rcint2
ev2p vg2p 0 vcm1 0 1
ev2n vg2n 0 vcm1 0 1
vo2p out2p 0 {0.5*vdd}
vo2n out2n 0 {0.5*vdd}
* DC servo: sv = -(1e-9/1 F) times the integral of v1; at DC it holds v1 near Vos/1000
gsv sv 0 out1p out1n 1e-9
rsv sv 0 1e12
csv sv 0 1

* Start near the linear state, as the other static ota1 benches do
.nodeset v(out1p)={0.55*vdd} v(out1n)={0.55*vdd}
.control
set num_threads=1
op
* the ota1 benches' operating-point check, the servo's target being v1 = 0
let v1set_c = 0
.include inc/ota1_opcheck.spice
if opfail > 0
  echo "ota1_noise: operating point not linear, no figure printed"
  quit 1
end
noise v(out1p,out1n) vin dec 10 10 100k 1
setplot noise1
* dec 10 from 10 Hz: index 10 is 100 Hz, 20 is 1 kHz, 40 is 100 kHz
if abs(frequency[40]/100k - 1) > 1e-6
  echo "ota1_noise: the analysis grid does not hold 100 kHz, no figure printed"
  quit 1
end
let vn_nv = inoise_spectrum[40]*1e9
let vn_1k_nv = inoise_spectrum[20]*1e9
let vn_100_nv = inoise_spectrum[10]*1e9
let dc_gain_db = db(onoise_spectrum[0]/inoise_spectrum[0])
print vn_nv vn_1k_nv vn_100_nv dc_gain_db
.endc
.end
