* ota1 operating-point check
* Runs after `op`: sets opfail to the count of failed checks and names each failure; a deck prints
* no figure unless opfail is zero. It reads node voltages only, because ota1 is simulated as an
* extracted layout whose devices are renumbered. A device counts as collapsed under 80 mV
* across it, 4 kT/q at -40 C, where a device in weak inversion saturates (the CMFB pair keeps
* about 96 mV at ss_cold). This catches a railed integrator or a dead branch, not a device just
* inside triode in strong inversion; the gain rows catch that.

* Check the servo, the common mode and the swing
let opfail = 0
let v1err = v(out1p) - v(out1n) - v1set_c
let vcmerr = (v(out1p) + v(out1n))/2 - v(vcm1)
if abs(v1err) > 5m
  echo "check failed: out1p - out1n is not at its servo target, the servo did not hold the integrator"
  let opfail = opfail + 1
end
if abs(vcmerr) > 20m
  echo "check failed: the output common mode is not at vcm1"
  let opfail = opfail + 1
end
if abs(v(out1p) - v(vcm1)) > 0.3
  echo "check failed: out1p is outside its swing, vcm1 +- 0.3 V"
  let opfail = opfail + 1
end
if abs(v(out1n) - v(vcm1)) > 0.3
  echo "check failed: out1n is outside its swing, vcm1 +- 0.3 V"
  let opfail = opfail + 1
end

* Check the voltage across each device of the signal path, the CMFB and the bias
let vdd_op = v(vdd)
let across = vector(22)
let across[0] = vdd_op - v(xo1.cs)
let across[1] = v(xo1.cs) - v(xo1.fp)
let across[2] = v(xo1.cs) - v(xo1.fn)
let across[3] = v(xo1.fp)
let across[4] = v(xo1.fn)
let across[5] = v(xo1.ap) - v(xo1.sp)
let across[6] = v(xo1.an) - v(xo1.sn)
let across[7] = v(xo1.up) - v(xo1.ap)
let across[8] = v(xo1.un) - v(xo1.an)
let across[9] = vdd_op - v(xo1.tp)
let across[10] = vdd_op - v(xo1.tn)
let across[11] = v(out1p)
let across[12] = v(out1n)
let across[13] = vdd_op - v(out1p)
let across[14] = vdd_op - v(out1n)
let across[15] = v(xo1.et)
let across[16] = v(xo1.cmc) - v(xo1.et)
let across[17] = v(xo1.ed) - v(xo1.et)
let across[18] = v(xo1.nbx)
let across[19] = v(xo1.nb) - v(xo1.nbx)
let across[20] = vdd_op - v(xo1.ncas)
let across[21] = v(xo1.pcas)
let k = 0
foreach dev mtail mp1 mp2 mnsp mnsn mncp mncn mpcp mpcn mptp mptn m2p m2n mplp mpln met me1 me2 mnb mnbc mpbc mnbp
  if across[k] < 0.08
    echo "check failed: $dev has under 80 mV across it"
    let opfail = opfail + 1
  end
  let k = k + 1
end
