ota1_cmloop: first-integrator OTA, common-mode loop gain, same loads as ota1_loop
* The CM loop closes inside ota1 (out1 -> sense resistors -> cms -> error amp -> top sources ->
* second stage -> out1), so no series probe fits in it. Instead two AC runs force one node each
* through 1 F (open at DC, so the operating point is that of the closed loop; the other run's
* coupling capacitor is set to 1 aF, as an idle source behind 1 F would short its node in AC):
*   run 1 forces the sense node cms:      P = vo/vs,  y1 = is/vs      (vo: out1 common mode)
*   run 2 forces both outputs' CM:        k = vs/vo,  y2 = io/vo      (io: both outputs' current)
* With Ya the sense network between cms and out1, Yb the rest of cms's load (the error amp's gate),
* Yo the rest of out1's load and Gm the loop's transconductance from cms back into out1, these give
*   Ya = y1/(1/k - P), Yb = Ya (1 - k)/k, Yo + Ya = y2/(1 - k P), Gm = Ya - P (Yo + Ya),
* and the loop gain broken between the sense network and the error amp's gate, the network's end
* still loaded by Yb: T = Gm Ya / (Yo (Ya + Yb) + Ya Yb). Figures at the highest frequency where
* |T| falls through 1: pm_deg = 180 + phase(T), ugf_mhz; cm_dc_gain_db is |T| at 1 Hz.
.param v1set=0 chs=0
.include inc/ota1_circuit.spice
vfs fs 0 dc 0 ac 0
cfs fs xo1.cms 1e-18
vfo fo 0 dc 0 ac 0
cfop fo out1p 1e-18
cfon fo out1n 1e-18
.control
set num_threads=1
op
.include inc/ota1_opcheck.spice
if opfail > 0
  echo "ota1_cmloop: operating point not linear, no figure printed"
  quit 1
end
alter cfs = 1
alter @vfs[acmag] = 1
ac dec 40 1 1g
let vs = v(xo1.cms)
let vo = (v(out1p) + v(out1n))/2
let pp = vo/vs
let y1 = -i(vfs)/vs
alter @vfs[acmag] = 0
alter cfs = 1e-18
alter cfop = 1
alter cfon = 1
alter @vfo[acmag] = 1
ac dec 40 1 1g
let vs = v(xo1.cms)
let vo = (v(out1p) + v(out1n))/2
let kk = vs/vo
let y2 = -i(vfo)/vo
let p1 = ac1.pp
let ya = ac1.y1/(1/kk - p1)
let yb = ya*(1 - kk)/kk
let yoa = y2/(1 - kk*p1)
let yo = yoa - ya
let gmt = ya - p1*yoa
let t = gmt*ya/(yo*(ya + yb) + ya*yb)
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
  echo "ota1_cmloop: the CM loop gain has no unity crossing in 1 Hz .. 1 GHz, no figure printed"
  quit 1
end
let f1 = real(frequency[found-1])
let f2 = real(frequency[found])
let x = log(tm[found-1])/(log(tm[found-1]) - log(tm[found]))
let ugf_mhz = exp(log(f1) + x*(log(f2) - log(f1)))/1e6
let ph = tph[found-1] + x*(tph[found] - tph[found-1])
let pm_deg = 180 + ph
let cm_dc_gain_db = db(tm[0])
print pm_deg ugf_mhz cm_dc_gain_db
.endc
.end
