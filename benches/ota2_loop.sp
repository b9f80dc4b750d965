ota2_loop: second-integrator OTA, differential loop gain in its integrator, loaded by the comparator
* Loop gain by Middlebrook's double injection at the input pair's gates (exact with the gates'
* loading in place): run 1 injects a series voltage, run 2 a current, both antisymmetric, and
*   Tv = -(v(vg2p) - v(vg2n)) / (v(g2p) - v(g2n)),  Ti = (current into the network) / (into the gates),
*   T = (Tv Ti - 1) / (Tv + Ti + 2).
* Figures: pm_deg and ugf_mhz at the highest unity crossing of T; dc_gain_db, the OTA's differential
* gain (out2 over its gates) at 1 Hz with its real loads; idd_ua, ota2's supply current; and
* tail_headroom_mv, Vds - Vdsat of the input pair's tail (design review R6).
.include inc/ota2_circuit.spice
.control
set num_threads=1
op
.include inc/ota2_opcheck.spice
if opfail > 0
  echo "ota2_loop: operating point not linear, no figure printed"
  quit 1
end
let idd_ua = i(vmo2)*1e6
let tail_headroom_mv = (@m.xo2.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xo2.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 40 1 1g
let vdf = v(vg2p) - v(vg2n)
let vda = v(g2p) - v(g2n)
let tv = -vdf/vda
let a2 = (v(out2p) - v(out2n))/vda
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 40 1 1g
let ia = -i(vzp) - i(vzn)
let iff = 1 - ia
let ti = iff/ia
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tm = mag(t)
let tph = cph(t)*180/pi
let n = length(tm)
let k = n - 1
let found = 0
while k > 0
  if tm[k-1] >= 1
    if tm[k] < 1
      let found = k
      break
    end
  end
  let k = k - 1
end
if found = 0
  echo "ota2_loop: the loop gain has no unity crossing in 1 Hz .. 1 GHz, no figure printed"
  quit 1
end
let f1 = frequency[found-1]
let f2 = frequency[found]
let x = log(tm[found-1])/(log(tm[found-1]) - log(tm[found]))
let ugf = exp(log(real(f1)) + x*(log(real(f2)) - log(real(f1))))
let ph = tph[found-1] + x*(tph[found] - tph[found-1])
* the phase at the crossing, wrapped into (-180, 180]: PM = 180 + phase
let ph = ph - 360*floor((ph + 180)/360)
let pm_deg = 180 + ph
let ugf_mhz = ugf/1e6
let dc_gain_db = db(ac1.a2[0])
let idd_ua = op1.idd_ua
let tail_headroom_mv = op1.tail_headroom_mv
print pm_deg ugf_mhz dc_gain_db idd_ua tail_headroom_mv
.endc
.end
