ota2_cmloop: second-integrator OTA, common-mode loop gain in its integrator, loaded by the comparator
* The CMFB loop closes inside ota2: output CM -> sense resistors -> cms -> CMFB pair (cms against
* vcm2) -> top current sources -> output CM. It is opened for AC by a series voltage injection
* at the pair's reference gate (vcmi, in series with the vcm2 pin). The pair answers only to
* v(cms) - v(vcm2 pin), so this stands for a series source at the sense gate with the gate's
* load left in place:  T = -v(cms) / (v(cms) - vx) = v(cms) / (v(vcm2 pin) - v(cms)).
* DC stays closed; the differential integrator is held by the bench servo and its operating point
* is checked before any figure is printed. Figures: pm_deg and ugf_mhz at the highest unity crossing.
.include inc/ota2_circuit.spice
.control
set num_threads=1
op
.include inc/ota2_opcheck.spice
if opfail > 0
  echo "ota2_cmloop: operating point not linear, no figure printed"
  quit 1
end
alter @vcmi[acmag] = 1
ac dec 40 1 1g
let t = v(xo2.cms)/(v(vcm2o) - v(xo2.cms))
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
  echo "ota2_cmloop: the loop gain has no unity crossing in 1 Hz .. 1 GHz, no figure printed"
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
let dc_loop_db = db(tm[0])
print pm_deg ugf_mhz
.endc
.end
