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
.include ota1_devcheck.spice
