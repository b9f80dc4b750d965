model fbsw_delay: fb at the sequencer's pin to the feedback gates' phase
* fb and fb_n step with the 0.5 ns edges of the sequencer's output bridge; the delay is read at
* VDD/2 from the step's midpoint to the gate phase (ph for fb rising, and falling), with the
* switches' own loads at 0.6 V.
vdd vdd 0 {vdd}
vsp vgp 0 0.6
vsn vgn 0 0.6
va a 0 0.7
vb b 0 0.5
vfb fb 0 pulse(0 {vdd} 10n 0.5n 0.5n 19.5n 40n)
vfbn fbn 0 pulse({vdd} 0 10n 0.5n 0.5n 19.5n 40n)
xfb a b vgp vgn fb fbn vdd 0 fbsw
.control
set num_threads=1
tran 10p 40n
let half = v(vdd)[0]/2
meas tran t_rise when v(xfb.ph)=$&half rise=1
meas tran t_fall when v(xfb.ph)=$&half fall=1
let t_drv_ns = 1e9*((t_rise - 10.25n) + (t_fall - 30.25n))/2
print t_drv_ns
.endc
.end
