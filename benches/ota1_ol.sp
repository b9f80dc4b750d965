ota1_ol: first-integrator OTA, open-loop differential gain in its integrator, with its real loads
* The OTA's gain is taken at its own pins: A = (out1p - out1n)/(gp - gn), with a series voltage
* injected between the summing nodes and ota1's inputs, so every load (C1, the input network, R2,
* the CMFB) is in place and the bench-only servo holds the operating point. chop static at 0.
* Figures: dc_gain_db (|A| at 1 Hz, far above the servo's corner and below the first pole),
* gbw_mhz (the frequency where |A| falls through 1), idd_ua (ota1's supply current, its bias
* diode's 10 uA included), tail_headroom_mv (Vds - Vdsat of the pair's tail, design review R6),
* and each PMOS output-chopper switch's overdrive |Vgs| - |Vth| while it conducts (chop_ov_mcp1_mv
* .. chop_ov_mcp4_mv, chop_ov_min_mv the least of them; design review E4). MCP1 and MCP2 conduct
* with chop at 0, MCP3 and MCP4 with chop at 1, so the deck takes a second operating point with
* chop in the other state after the AC run.
.param v1set=0 chs=0
.csparam chs_c = {chs}
.csparam vdd_c = {vdd}
.include inc/ota1_circuit.spice

* Tail replica, bench only: the tail's own device, gate and source on ota1's, drain held at the
* pair's source node cs, so that its Vdsat can be read (ota1's own devices are renumbered once
* it is extracted)
ecsrep csrep 0 xo1.cs 0 1
xtailrep csrep ib1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=96 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Chopper switch replicas, bench only: each is the switch's own device (pfet_01v8_lvt, W = 8,
* L = 0.35, nf = 2) with every terminal driven by a copy of the switch's node voltage, so that
* the kit's model gives its Vth at the switch's own Vgs, Vds and Vbs while ota1 carries no extra
* load. ota1's devices lose their names in extraction, its nodes keep them.
erep_tp reptp 0 xo1.tp 0 1
erep_tn reptn 0 xo1.tn 0 1
erep_up repup 0 xo1.up 0 1
erep_un repun 0 xo1.un 0 1
erep_ph1 repph1 0 xo1.ph1 0 1
erep_ph2 repph2 0 xo1.ph2 0 1
erep_vdd repvdd 0 vddo1 0 1
xrepmcp1 repup repph2 reptp repvdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrepmcp2 repun repph2 reptn repvdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrepmcp3 repun repph1 reptp repvdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrepmcp4 repup repph1 reptn repvdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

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

* Read the conducting switches' overdrive in this chop state
let ov = vector(4)
let ov[0] = abs(@m.xrepmcp1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov[1] = abs(@m.xrepmcp2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp2.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov[2] = abs(@m.xrepmcp3.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp3.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov[3] = abs(@m.xrepmcp4.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp4.msky130_fd_pr__pfet_01v8_lvt[vth])
let ph2_low = v(xo1.ph2) lt v(vdd)/2
print v(xo1.ph1) v(xo1.ph2) v(xo1.tp) v(xo1.tn) v(xo1.up) v(xo1.un) ov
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

* Take the other chop state's operating point
alter @vchs[dc] = (1 - chs_c)*vdd_c
op
.include inc/ota1_opcheck.spice
if opfail > 0
  echo "ota1_ol: operating point with chop in the other state not linear, no figure printed"
  quit 1
end
let ov2 = vector(4)
let ov2[0] = abs(@m.xrepmcp1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov2[1] = abs(@m.xrepmcp2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp2.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov2[2] = abs(@m.xrepmcp3.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp3.msky130_fd_pr__pfet_01v8_lvt[vth])
let ov2[3] = abs(@m.xrepmcp4.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xrepmcp4.msky130_fd_pr__pfet_01v8_lvt[vth])
print v(xo1.ph1) v(xo1.ph2) v(xo1.tp) v(xo1.tn) v(xo1.up) v(xo1.un) ov2
let ph2_low2 = v(xo1.ph2) lt v(vdd)/2

* Pick each switch's overdrive from the state in which its gate is low
if op1.ph2_low eq ph2_low2
  echo "ota1_ol: ph2 did not change with chop, no chopper figure printed"
  quit 1
end
if op1.ph2_low
  let on12 = op1.ov
  let on34 = ov2
else
  let on12 = ov2
  let on34 = op1.ov
end
let chop_ov_mcp1_mv = on12[0]*1e3
let chop_ov_mcp2_mv = on12[1]*1e3
let chop_ov_mcp3_mv = on34[2]*1e3
let chop_ov_mcp4_mv = on34[3]*1e3
let chop_ov_min_mv = chop_ov_mcp1_mv
foreach sw chop_ov_mcp2_mv chop_ov_mcp3_mv chop_ov_mcp4_mv
  if $sw lt chop_ov_min_mv
    let chop_ov_min_mv = $sw
  end
end
let dc_gain_db = ac1.dc_gain_db
let gbw_mhz = ac1.gbw_mhz
let idd_ua = op1.idd_ua
let tail_headroom_mv = op1.tail_headroom_mv
print dc_gain_db gbw_mhz idd_ua tail_headroom_mv
print chop_ov_mcp1_mv chop_ov_mcp2_mv chop_ov_mcp3_mv chop_ov_mcp4_mv chop_ov_min_mv
.endc
.end
