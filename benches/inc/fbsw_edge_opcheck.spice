* fbsw edge operating-point check
* Runs after `op` with v1want set: sets opfail and names each failure. It reads ota1's ports only,
* because ota1 is simulated as an extracted layout whose devices are renumbered.

* Check the servo, the common mode, the swing and the summing nodes
let opfail = 0
let v1err = v(out1p) - v(out1n) - v1want
let vcmerr = (v(out1p) + v(out1n))/2 - v(vcm1)
if abs(v1err) > 5m
  echo "check failed: out1p - out1n is not at its servo target"
  let opfail = opfail + 1
end
if abs(vcmerr) > 20m
  echo "check failed: the output common mode is not at vcm1"
  let opfail = opfail + 1
end
if abs(v(out1p) - v(vcm1)) > 0.3 | abs(v(out1n) - v(vcm1)) > 0.3
  echo "check failed: an output is outside its swing, vcm1 +- 0.3 V"
  let opfail = opfail + 1
end
* Allow for ota1's input offset, a few mV in a mismatch sample
if abs(v(vgp) - v(vgn)) > 20m
  echo "check failed: the summing nodes differ by over 20 mV, ota1 has lost its gain"
  let opfail = opfail + 1
end
