ota1_chop: first integrator, charge disturbed per chop toggle and near X = Y (design review R2)
* ota1 in its integrator (cint1, innet at X = Y = 225 mV, fbsw, rcint2 into bench stand-ins for
* ota2), with chop and fb driven through 50 Ohm with 1 ns edges; the bench-only DC servo is frozen
* in each transient (benches/inc/ota1_chop_circuit.spice). Charge into C1 is read at the OTA's
* differential summing node:
*   q = C1 (v1 + vd),  v1 = out1p - out1n,  vd = vgp - vgn,
* the integral of i(vgp) - i(vgn) into C1 (C1A from vgp to out1n, C1B from vgn to out1p; C1 is
* read from the kit's capacitor at the corner). Positive q moves v1 up.
* Full scale: i_fs_ua, the network's feedback current I_fs = (X + Y)/R as built (switches and the
* sources' 1 kOhm included), half the difference of the servo's currents between the fb states
* (operating points); a period's full-scale charge is I_fs T, T = 800 ns.
*
* Case 1, fb static at 1, v1 held at +0.5 V and at -0.5 V by the servo: chop rises at 300 ns and
* falls at 800 ns; a second run keeps chop at 0. q of each run is fitted by a line (two
* half-window averages) over settled stretches: before the rise (100-290 ns), after the rise
* (500-790 ns) and after the fall (1000-1290 ns). A toggle's charge is the step between the lines
* either side of it at the toggle's instant, minus the same for the run with no toggle; the line
* fits keep any steady current (the chop state's own offset, which chopping averages out) out of
* the step. Figures, in fC and as a fraction of I_fs T:
*   q_pos_up_fc, q_pos_dn_fc       v1 = +0.5 V, chop 0 -> 1 and 1 -> 0
*   q_neg_up_fc, q_neg_dn_fc       v1 = -0.5 V
*   q_toggle_pos_fc, q_toggle_neg_fc, q_toggle_pos_frac, q_toggle_neg_frac: the mean of the two
*                                  directions at +0.5 V and at -0.5 V
*   leak_pole_hz   the charge's part proportional to v1 (-k v1 a toggle) is a leak of the
*                  integrator; its pole k f/(2 pi C1) with a toggle every period (f = 1.25 MHz,
*                  the most the sequencer gives)
*
* Case 2, near X = Y: fb alternates 1 0 1 0 ... (one period each) and chop follows the
* sequencer's rule, chop <= cnt[cmp], cnt[cmp] toggles: (fb, chop) = (1,0) (0,0) (1,1) (0,1)
* (1,0) ..., so chop toggles only at fb's rising edges, each time after a period of fb = 0, with
* the summing nodes at the same sign of vd. fb and chop change at the same instant at the pins, as
* from the sequencer's one register edge (tick 1); ota1's non-overlap and fbsw's inverters then
* set their order inside the cells. The servo's current is moved (the circuit's
* correction) to the mean of its currents, at v1 = 0, in the states that the pattern visits, so
* that no static current remains; v1 starts at the top of its triangle, I_fs T/(2 C1) above 0.
* q is sampled in the middle of a fb = 0 period, before a chop rise (t = 1.25 + 3.2 k us, k = 0, 1, 2: two chop
* cycles of four periods), and the net charge per two periods is (q(k=2) - q(k=0))/4. The same
* pattern with chop held at 0 is the comparison. Figures:
*   q2t_chop_fc, q2t_nochop_fc     net charge per two periods, chopped and without chopping
*   dead_band          (q2t_chop - q2t_nochop)/(I_fs T): the net charge from the toggles
*   dead_band_nochop   q2t_nochop/(I_fs T): the pattern's own net charge without chopping
*   vd_pre_mv          vd 1 ns before the pins' edge: the ramp's error on the summing nodes
*                      (the fb edge then kicks vd while ota1's chopper switches)
* Checks, else no figure and quit 1: every operating point passes the ota1 benches' linearity
* check; each transient keeps out1 within vcm1 +- 0.35 V and |vd| under 50 mV (the pair's linear
* range; the fb edges kick vd to about 20 mV); case 2's two chop cycles agree within
* 0.02 fC + 1 %.
.param v1set=0 fba=1 fbx=1 tfb=1 tper=800n cha=0 chx=0 tch=1 chw=1u chp=10 tcor=1 dsv=0
.include inc/ota1_chop_circuit.spice
* Tolerances: charges of tens of aF are read against 10 pC on C1; chgtol and abstol far below the
* defaults (10 fC, 1 pA; with the default chgtol, case 1 read 0.049 fC for 0.073). Checked at tt:
* reltol = 1e-6 with a 0.2 ns step limit moved no figure by more than 0.002 fC.
.options reltol=1e-5 vntol=1e-8 chgtol=1e-19 abstol=1e-14 method=gear
.control
set num_threads=1
* Results are kept as vectors in the const plot (full precision; $& would keep 6 digits only).
set bad = 0
* ---------------- operating points in the four (fb, chop) states, v1 = 0 ----------------------
alterparam v1set = 0
foreach f 0 1
  foreach c 0 1
    alterparam fba = $f
    alterparam fbx = $f
    alterparam cha = $c
    alterparam chx = $c
    reset
    op
    let v1set_c = 0
    .include inc/ota1_opcheck.spice
    if opfail > 0
      echo "ota1_chop: operating point not linear at fb = $f, chop = $c"
      set bad = 1
    end
    let s = v(sv)
    let c1 = 0
    foreach u 1 2 3 4 5 6 7 8 9 10 11
      let c1 = c1 + @c.xc1.xc1a{$u}.c1[capacitance]
    end
    set p = $curplot
    setplot const
    let s$f$c = {$p}.s
    let c1f = {$p}.c1
    setplot $p
  end
end
if $bad = 1
  echo "ota1_chop: no figure printed"
  quit 1
end
setplot const
* servo current into vgp - vgn: -2 (10 mS) v(sv); I_fs = half its fb = 1 minus fb = 0 difference
let i_fs = -10m*((s10 + s11) - (s00 + s01))/2
let i_fs_ua = i_fs*1e6
let qfs = i_fs*800n
* case 2 starts at the top of v1's triangle, half a period's step above its mean (v1 = 0)
let v1top = i_fs*800n/(2*c1f)
setplot $p
set ifs = $&i_fs_ua
echo "C1 = $&c1f F, I_fs = $ifs uA"
* the operating point that case 2's transients start from: fb = 1, chop = 0, v1 at the top
set v1top = $&v1top
alterparam v1set = $v1top
alterparam fba = 1
alterparam fbx = 1
alterparam cha = 0
alterparam chx = 0
reset
op
let v1set_c = $v1top
.include inc/ota1_opcheck.spice
if opfail > 0
  echo "ota1_chop: operating point not linear at the start of case 2"
  quit 1
end
let s = v(sv)
set p = $curplot
setplot const
let sstart = {$p}.s
let dsvc = (s00 + s01 + s10 + s11)/4 - sstart
let dsvn = (s00 + s10)/2 - sstart
setplot $p
save v(out1p) v(out1n) v(vgp) v(vgn) v(vcm1)
* ---------------- case 1: chop toggles with fb static at 1, v1 = +0.5 V and -0.5 V ---------------
alterparam fba = 1
alterparam fbx = 1
alterparam cha = 0
alterparam tch = 300n
alterparam chw = 500n
alterparam chp = 10
foreach vs 0.5 -0.5
  alterparam v1set = $vs
  alterparam chx = 0
  reset
  op
  let v1set_c = $vs
  .include inc/ota1_opcheck.spice
  if opfail > 0
    echo "ota1_chop: operating point not linear at v1 = $vs V"
    quit 1
  end
  foreach tg 1 0
    alterparam chx = $tg
    reset
    tran 1n 1.3u
    let q = c1f*(v(out1p) - v(out1n) + v(vgp) - v(vgn))
    let qf = (q - q[0])*1e15
    let vd = v(vgp) - v(vgn)
    let swp = maximum(abs(v(out1p) - v(vcm1)))
    let swn = maximum(abs(v(out1n) - v(vcm1)))
    let swing = 0.5*(swp + swn + abs(swp - swn))
    let vdmax = maximum(abs(vd))
    echo "ota1_chop: case 1, v1 = $vs V, chop level $tg: |out1 - vcm1| up to $&swing V, |vd| up to $&vdmax V"
    if swing > 0.35 | vdmax > 50m
      echo "ota1_chop: out1 or the summing nodes left their linear range in case 1 at v1 = $vs V"
      quit 1
    end
    * half-window averages: before (100-195, 195-290 ns), after the rise (500-645, 645-790 ns),
    * after the fall (1000-1145, 1145-1290 ns); a failed measure leaves its 1e30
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
    if abs(b1) > 1e20 | abs(b2) > 1e20 | abs(r1) > 1e20 | abs(r2) > 1e20 | abs(f1) > 1e20 | abs(f2) > 1e20
      echo "ota1_chop: a case-1 measure failed"
      quit 1
    end
    * lines through the half-window centres, evaluated at the toggles (300 ns, 800 ns)
    let lb_up = b1 + (b2 - b1)*(300n - 147.5n)/95n
    let lr_up = r1 + (r2 - r1)*(300n - 572.5n)/145n
    let lr_dn = r1 + (r2 - r1)*(800n - 572.5n)/145n
    let lf_dn = f1 + (f2 - f1)*(800n - 1072.5n)/145n
    let j_up = lr_up - lb_up
    let j_dn = lf_dn - lr_dn
    set p = $curplot
    setplot const
    let ju$tg = {$p}.j_up
    let jd$tg = {$p}.j_dn
    setplot $p
  end
  setplot const
  if $vs > 0
    let q_pos_up_fc = ju1 - ju0
    let q_pos_dn_fc = jd1 - jd0
  else
    let q_neg_up_fc = ju1 - ju0
    let q_neg_dn_fc = jd1 - jd0
  end
  setplot $p
end
* ---------------- case 2: fb alternating, chop by the sequencer's rule, and unchopped ------------
alterparam v1set = $v1top
alterparam fba = 1
alterparam fbx = 0
alterparam tcor = 50n
alterparam tfb = 850n
alterparam cha = 0
alterparam tch = 1650n
alterparam chw = 1600n
alterparam chp = 3200n
foreach cx 1 0
  alterparam chx = $cx
  if $cx = 1
    set dsv = $&dsvc
  else
    set dsv = $&dsvn
  end
  alterparam dsv = $dsv
  reset
  tran 1n 8.45u
  let q = c1f*(v(out1p) - v(out1n) + v(vgp) - v(vgn))
  let qf = (q - q[0])*1e15
  let vd = v(vgp) - v(vgn)
  let swp = maximum(abs(v(out1p) - v(vcm1)))
  let swn = maximum(abs(v(out1n) - v(vcm1)))
  let swing = 0.5*(swp + swn + abs(swp - swn))
  let vdmax = maximum(abs(vd))
  echo "ota1_chop: case 2, chop level $cx: |out1 - vcm1| up to $&swing V, |vd| up to $&vdmax V"
  if swing > 0.35 | vdmax > 50m
    echo "ota1_chop: out1 or the summing nodes left their linear range in case 2, chop level $cx"
    quit 1
  end
  let qk0 = 1e30
  let qk1 = 1e30
  let qk2 = 1e30
  let vdp = 1e30
  meas tran qk0 find qf at=1250n
  meas tran qk1 find qf at=4450n
  meas tran qk2 find qf at=7650n
  meas tran vdp find vd at=1649n
  if abs(qk0) > 1e20 | abs(qk1) > 1e20 | abs(qk2) > 1e20 | abs(vdp) > 1
    echo "ota1_chop: a case-2 measure failed"
    quit 1
  end
  let d1 = qk1 - qk0
  let d2 = qk2 - qk1
  echo "ota1_chop: case 2, chop level $cx: net charge over the two chop cycles $&d1 fC, $&d2 fC"
  if abs(d2 - d1) > 0.02 + 0.01*abs(d1)
    echo "ota1_chop: the two chop cycles differ ($&d1 fC, $&d2 fC): the pattern has not settled"
    quit 1
  end
  let n2t = (qk2 - qk0)/4
  let vdpre = vdp*1e3
  set p = $curplot
  setplot const
  let n2t$cx = {$p}.n2t
  let vdp$cx = {$p}.vdpre
  setplot $p
end
setplot const
let q2t_chop_fc = n2t1
let q2t_nochop_fc = n2t0
let dead_band = (q2t_chop_fc - q2t_nochop_fc)*1e-15/qfs
let dead_band_nochop = q2t_nochop_fc*1e-15/qfs
let vd_pre_mv = vdp1
let q_toggle_pos_fc = (q_pos_up_fc + q_pos_dn_fc)/2
let q_toggle_neg_fc = (q_neg_up_fc + q_neg_dn_fc)/2
let q_toggle_pos_frac = q_toggle_pos_fc*1e-15/qfs
let q_toggle_neg_frac = q_toggle_neg_fc*1e-15/qfs
* a charge of -k v1 a toggle leaks the integrator: pole k f/(2 pi C1), at most one toggle a period
let leak_pole_hz = (q_toggle_neg_fc - q_toggle_pos_fc)*1e-15*1.25e6/(2*pi*c1f)
print i_fs_ua q_pos_up_fc q_pos_dn_fc q_neg_up_fc q_neg_dn_fc
print q_toggle_pos_fc q_toggle_neg_fc q_toggle_pos_frac q_toggle_neg_frac leak_pole_hz
print q2t_chop_fc q2t_nochop_fc dead_band dead_band_nochop vd_pre_mv
.endc
.end
