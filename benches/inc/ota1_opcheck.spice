* The ota1 benches' operating-point check (design review R7): after `op`, ota1 must sit in its
* linear range before any figure is printed. It sets opfail to the number of failed checks and
* prints each failure by name; a deck prints no figure unless opfail is zero.
* Checks: the servo holds v1 = out1p - out1n within 5 mV of v1set_c; the output common mode is
* within 20 mV of vcm1; each output lies within its swing, vcm1 +- 0.3 V; every transistor of
* the signal path, the bias and the CMFB has |Vds| beyond |Vdsat| (tail and pair included).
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
let m = 0
foreach dev xmtail.msky130_fd_pr__pfet_01v8 xmp1.msky130_fd_pr__pfet_01v8_lvt xmp2.msky130_fd_pr__pfet_01v8_lvt xmnsp.msky130_fd_pr__nfet_01v8 xmnsn.msky130_fd_pr__nfet_01v8 xmncp.msky130_fd_pr__nfet_01v8 xmncn.msky130_fd_pr__nfet_01v8 xmptfp.msky130_fd_pr__pfet_01v8 xmptfn.msky130_fd_pr__pfet_01v8 xmptcp.msky130_fd_pr__pfet_01v8 xmptcn.msky130_fd_pr__pfet_01v8 xmpcp.msky130_fd_pr__pfet_01v8_lvt xmpcn.msky130_fd_pr__pfet_01v8_lvt xm2p.msky130_fd_pr__nfet_01v8 xm2n.msky130_fd_pr__nfet_01v8 xmplp.msky130_fd_pr__pfet_01v8 xmpln.msky130_fd_pr__pfet_01v8 xmet.msky130_fd_pr__nfet_01v8 xme1.msky130_fd_pr__nfet_01v8_lvt xme2.msky130_fd_pr__nfet_01v8_lvt xmnbp.msky130_fd_pr__nfet_01v8 xmpbc.msky130_fd_pr__pfet_01v8 xmpbn.msky130_fd_pr__pfet_01v8 xmnb.msky130_fd_pr__nfet_01v8 xmnbc.msky130_fd_pr__nfet_01v8
  let m = abs(@m.xo1.{$dev}[vds]) - abs(@m.xo1.{$dev}[vdsat])
  if m < 0
    echo "check failed: $dev is out of saturation"
    let opfail = opfail + 1
  end
end
