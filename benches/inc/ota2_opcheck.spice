* The ota2 benches' operating-point check (design review R7): after `op`, ota2 must sit in its
* linear range before any figure is printed. It sets the vector opfail to the number of failed
* checks and prints each failure by name; the deck prints no figure unless opfail is zero.
* Checks: the servo has brought out2p - out2n within 5 mV of zero, the output CM is within 20 mV
* of vcm2, and every transistor of the signal path and the CMFB has Vds beyond Vdsat.
let opfail = 0
let vdiff = v(out2p) - v(out2n)
let vcmerr = (v(out2p) + v(out2n))/2 - v(vcm2)
if abs(vdiff) > 5m
  echo "check failed: out2p - out2n is not near zero, the servo did not hold the integrator"
  let opfail = opfail + 1
end
if abs(vcmerr) > 20m
  echo "check failed: the output common mode is not at vcm2"
  let opfail = opfail + 1
end
let m = 0
foreach dev xmt.msky130_fd_pr__nfet_01v8 xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xmptp.msky130_fd_pr__pfet_01v8 xmptn.msky130_fd_pr__pfet_01v8 xmpcp.msky130_fd_pr__pfet_01v8 xmpcn.msky130_fd_pr__pfet_01v8 xmcp.msky130_fd_pr__pfet_01v8_lvt xmcn.msky130_fd_pr__pfet_01v8_lvt xmncp.msky130_fd_pr__nfet_01v8 xmncn.msky130_fd_pr__nfet_01v8 xmnsp.msky130_fd_pr__nfet_01v8 xmnsn.msky130_fd_pr__nfet_01v8 xmct.msky130_fd_pr__nfet_01v8 xmc1.msky130_fd_pr__nfet_01v8_lvt xmc2.msky130_fd_pr__nfet_01v8_lvt
  let m = abs(@m.xo2.{$dev}[vds]) - abs(@m.xo2.{$dev}[vdsat])
  if m < 0
    echo "check failed: $dev is out of saturation"
    let opfail = opfail + 1
  end
end
