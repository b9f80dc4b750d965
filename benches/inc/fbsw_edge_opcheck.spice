* fbsw edge operating-point check
* Runs after `op` with v1want set: sets opfail and names each failure. It reads ota1's ports and
* labelled nets only, because ota1 is simulated as an extracted layout whose devices are renumbered.

* Check the servo, the swing and the summing nodes
let opfail = 0
let v1err = v(out1p) - v(out1n) - v1want
if abs(v1err) > 5m
  echo "check failed: out1p - out1n is not at its servo target"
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

* Check that every device of ota1 has its headroom, the CMFB's among them
* A mismatch sample moves the output common mode by ota1's CMFB offset (41 mV at tt in one of ten
* samples), so the common mode is not compared with vcm1. A false state shows as a collapsed device.
.include ota1_devcheck.spice
