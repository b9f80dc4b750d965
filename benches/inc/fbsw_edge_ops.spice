* fbsw edge operating points
* Runs in the control section: the servo's node sv in the four (fb, chop) states at v1 = 0, kept
* in the const plot as s00 .. s11 (fb, then chop), and the switch threshold vth. Sets bad on a
* failed check.

* Find the servo's node in each static state
alterparam v1set = 0
alterparam tfb = 1
alterparam tch = 1
alterparam dsv1 = 0
alterparam dsv2 = 0
foreach f 0 1
  foreach c 0 1
    alterparam fba = $f
    alterparam cha = $c
    let v1want = 0
    .include fbsw_edge_op.spice
    if opfail > 0
      echo "fbsw_edge: operating point not linear at fb = $f, chop = $c"
      set bad = 1
    end
    let s = v(sv)
    let vt = @m.xvtr.msky130_fd_pr__nfet_01v8_lvt[vth]
    set p = $curplot
    setplot const
    let s$f$c = {$p}.s
    let vth = 0.6 + {$p}.vt
    setplot $p
  end
end

* Take the full-scale current and the patterns' mean servo settings
setplot const
let i_fs = -10m*((s10 + s11) - (s00 + s01))/2
let i_fs_ua = i_fs*1e6
let s_static = (s00 + s10)/2
let s_static1 = (s01 + s11)/2
let s_chopped = (s00 + s01 + s10 + s11)/4
