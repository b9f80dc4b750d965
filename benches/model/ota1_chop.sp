model ota1_chop: first integrator, charge per chop toggle with v1 held at +0.5 V and -0.5 V
* ota1_chop.sp's first case alone, in its circuit (fb static at 1, the bench servo frozen in the
* transient): chop rises at 300 ns and falls at 800 ns, q = C1 (v1 + vd) is fitted by a line over
* 100-290, 500-790 and 1000-1290 ns, and a toggle's charge is the step between the lines either side
* of it. Positive q moves v1 up.
.param v1set=0 fba=1 fbx=1 tfb=1 tper=800n cha=0 chx=1 tch=300n chw=500n chp=10 tcor=1 dsv=0
.include ../inc/ota1_chop_circuit.spice
* Read charges of tens of aF against 10 pC on C1: chgtol and abstol far below the defaults
.options reltol=1e-5 vntol=1e-8 chgtol=1e-19 abstol=1e-14 method=gear klu
.control
set num_threads=1
save v(out1p) v(out1n) v(vgp) v(vgn) v(vcm1)

foreach vs 0.5 -0.5
  * Hold v1 and check the operating point
  alterparam v1set = $vs
  reset
  op
  let v1set_c = $vs
  .include ../inc/ota1_opcheck.spice
  if opfail > 0
    echo "model ota1_chop: operating point not linear at v1 = $vs V"
    quit 1
  end

  * Read C1 from the kit's capacitors at the corner
  let c1 = 0
  foreach u 1 2 3 4 5 6 7 8 9 10 11
    let c1 = c1 + @c.xc1.xc1a{$u}.c1[capacitance]
  end
  set p = $curplot
  setplot const
  let c1f = {$p}.c1
  setplot $p

  * Toggle chop twice
  * The line fits take out the steady drift, so the run with chop held that ota1_chop.sp subtracts
  * is left out (its steps stay under 1e-7 fC at every corner).
  tran 1n 1.3u
  let q = const.c1f*(v(out1p) - v(out1n) + v(vgp) - v(vgn))
  let qf = (q - q[0])*1e15
  let vd = v(vgp) - v(vgn)
  let swp = maximum(abs(v(out1p) - v(vcm1)))
  let swn = maximum(abs(v(out1n) - v(vcm1)))
  let swing = 0.5*(swp + swn + abs(swp - swn))
  let vdmax = maximum(abs(vd))
  echo "model ota1_chop: v1 = $vs V: |out1 - vcm1| up to $&swing V, |vd| up to $&vdmax V"
  if swing gt 0.35 | vdmax gt 50m
    echo "model ota1_chop: out1 or the summing nodes left their linear range at v1 = $vs V"
    quit 1
  end

  * Average each half window
  let b1 = 1e30
  let b2 = 1e30
  let r1 = 1e30
  let r2 = 1e30
  let f1 = 1e30
  let f2 = 1e30
  meas tran b1 avg qf from=100n to=195n
  meas tran b2 avg qf from=195n to=290n
  meas tran r1 avg qf from=500n to=645n
  meas tran r2 avg qf from=645n to=790n
  meas tran f1 avg qf from=1000n to=1145n
  meas tran f2 avg qf from=1145n to=1290n
  if abs(b1) gt 1e20 | abs(b2) gt 1e20 | abs(r1) gt 1e20 | abs(r2) gt 1e20 | abs(f1) gt 1e20 | abs(f2) gt 1e20
    echo "model ota1_chop: a window measure failed at v1 = $vs V"
    quit 1
  end

  * Take the steps between the lines at the toggles
  let j_up = (r1 + (r2 - r1)*(300n - 572.5n)/145n) - (b1 + (b2 - b1)*(300n - 147.5n)/95n)
  let j_dn = (f1 + (f2 - f1)*(800n - 1072.5n)/145n) - (r1 + (r2 - r1)*(800n - 572.5n)/145n)
  let toggle = (j_up + j_dn)/2
  set p = $curplot
  setplot const
  if $vs gt 0
    let q_toggle_pos_fc = {$p}.toggle
  else
    let q_toggle_neg_fc = {$p}.toggle
  end
  setplot $p
end

setplot const
print q_toggle_pos_fc q_toggle_neg_fc
.endc
.end
