ota1_loop: first-integrator OTA, differential loop gain in its integrator, loaded by C1 and the second stage
* Loop gain by Middlebrook's double injection at ota1's input pins (the summing nodes' side and
* the amplifier's side of a series probe; exact with every load in place): run 1 injects a series
* voltage, run 2 a current, both antisymmetric, and
*   Tv = -(v(vgp) - v(vgn)) / (v(gp) - v(gn)),  Ti = (current into the network) / (into ota1),
*   T = (Tv Ti - 1) / (Tv + Ti + 2).
* The loop runs through the input chopper (held straight, chop = 0), the pair, C1 and the network.
* C1 blocks DC, so |T| rises through 1 at a few hertz; the figure is taken at the highest
* frequency where |T| falls through 1: pm_deg = 180 + phase(T) there, and ugf_mhz.
.param v1set=0 chs=0
.include inc/ota1_circuit.spice
.control
set num_threads=1
op
.include inc/ota1_opcheck.spice
if opfail > 0
  echo "ota1_loop: operating point not linear, no figure printed"
  quit 1
end
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 40 1 1g
let tv = -(v(vgp) - v(vgn))/(v(gp) - v(gn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 40 1 1g
let ia = -i(vzp) - i(vzn)
let ti = (1 - ia)/ia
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
  echo "ota1_loop: the loop gain has no unity crossing in 1 Hz .. 1 GHz, no figure printed"
  quit 1
end
let f1 = real(frequency[found-1])
let f2 = real(frequency[found])
let x = log(tm[found-1])/(log(tm[found-1]) - log(tm[found]))
let ugf_mhz = exp(log(f1) + x*(log(f2) - log(f1)))/1e6
let ph = tph[found-1] + x*(tph[found] - tph[found-1])
let pm_deg = 180 + ph
print pm_deg ugf_mhz
.endc
.end
