ota1_ol: first-integrator OTA, open-loop differential gain in its integrator, with its real loads
* The OTA's gain is taken at its own pins: A = (out1p - out1n)/(gp - gn), with a series voltage
* injected between the summing nodes and ota1's inputs, so every load (C1, the input network, R2,
* the CMFB) is in place and the bench-only servo holds the operating point. chop static at 0.
* Figures: dc_gain_db (|A| at 1 Hz, far above the servo's corner and below the first pole),
* gbw_mhz (the frequency where |A| falls through 1), idd_ua (ota1's supply current, its bias
* diode's 10 uA included) and tail_headroom_mv (Vds - Vdsat of the pair's tail, design review R6).
.param v1set=0 chs=0
.include inc/ota1_circuit.spice

* Tail replica, bench only: the tail's own device, gate and source on ota1's, drain held at the
* pair's source node cs, so that its Vdsat can be read (ota1's own devices are renumbered once
* it is extracted)
ecsrep csrep 0 xo1.cs 0 1
xtailrep csrep ib1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
print v(xo1.cs) v(xo1.fp) v(xo1.sp) v(xo1.ap) v(xo1.tp) v(xo1.up) v(xo1.ncas) v(xo1.pcas) v(xo1.cmc) v(xo1.cms) v(vcm1) v(out1p) v(out1n) v(vgp) v(vgn) v(xo1.et) v(xo1.nb) v(ib1)
.include inc/ota1_opcheck.spice
if opfail > 0
  echo "ota1_ol: operating point not linear, no figure printed"
  quit 1
end
let idd_ua = i(vmo1)*1e6
let tail_headroom_mv = (abs(@m.xtailrep.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtailrep.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 1 1g
let a = (v(out1p) - v(out1n))/(v(gp) - v(gn))
let am = mag(a)
let n = length(am)
let k = 1
let found = 0
while k < n
  if am[k-1] >= 1
    if am[k] < 1
      let found = k
    end
  end
  let k = k + 1
end
print am[0] am[20] am[40] am[60] am[80] am[100] am[120] am[140] am[160] am[180]
if found = 0
  echo "ota1_ol: |A| has no unity crossing in 1 Hz .. 1 GHz, no figure printed"
  quit 1
end
let f1 = real(frequency[found-1])
let f2 = real(frequency[found])
let x = log(am[found-1])/(log(am[found-1]) - log(am[found]))
let gbw_mhz = exp(log(f1) + x*(log(f2) - log(f1)))/1e6
let dc_gain_db = db(am[0])
let idd_ua = op1.idd_ua
let tail_headroom_mv = op1.tail_headroom_mv
print dc_gain_db gbw_mhz idd_ua tail_headroom_mv
.endc
.end
