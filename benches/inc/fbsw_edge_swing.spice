* fbsw edge swing check
* Runs after a pattern's tran with tag set. Sets vd, the summing nodes' difference, and stops the
* run where out1 or vd left the linear range.

* Check the swing and the summing nodes over the run
let vd = v(vgp) - v(vgn)
let swp = maximum(abs(v(out1p) - v(vcm1)))
let swn = maximum(abs(v(out1n) - v(vcm1)))
let swing = 0.5*(swp + swn + abs(swp - swn))
let vdmax = maximum(abs(vd))
echo "fbsw_edge: $tag: |out1 - vcm1| up to $&swing V, |vd| up to $&vdmax V"
if swing gt 0.35 | vdmax gt 50m
  echo "fbsw_edge: out1 or the summing nodes left their linear range in $tag"
  quit 1
end
