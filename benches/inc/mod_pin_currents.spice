* Sensor pins' input current
* Runs after inc/mod_run.spice in a deck that saved vxp#branch .. vyn#branch before its tran, and
* prints each pin's mean current into the IP over the measured window, t_first to t_last.
* ngspice gives a source's current into its positive terminal, which is the current out of the pin,
* so the sign is turned.

* Average each pin's current
meas tran ixp avg vxp#branch from=$&t_first to=$&t_last
meas tran ixn avg vxn#branch from=$&t_first to=$&t_last
meas tran iyp avg vyp#branch from=$&t_first to=$&t_last
meas tran iyn avg vyn#branch from=$&t_first to=$&t_last
let i_xp_ua = -ixp*1e6
let i_xn_ua = -ixn*1e6
let i_yp_ua = -iyp*1e6
let i_yn_ua = -iyn*1e6
print i_xp_ua i_xn_ua i_yp_ua i_yn_ua
