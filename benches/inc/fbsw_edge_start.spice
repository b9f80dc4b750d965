* fbsw edge pattern start
* Needs tag, tp (tper), v1s (v1 at the start), cx (1 toggles chop), dly (fb_n's delay) and chh (chop's
* level before its first toggle, or held). Finds the pattern's first operating point, moves the servo
* to its mean and resets, ready for a tran.

* Start from the pattern's first state, fb = 1 and chop = chh, at v1s
alterparam tper = $tp
alterparam v1set = $v1s
alterparam dfbn = $dly
alterparam fba = 1
alterparam cha = $chh
set chxs = $chh
if $cx = 1
  let chxv = 1 - $chh
  set chxs = $&chxv
end
alterparam chx = $chxs
alterparam tfb = 850n
alterparam tch = 1650n
alterparam chw = 1600n
alterparam chp = 3200n
alterparam tcor = 50n
alterparam dsv1 = 0
alterparam dsv2 = 0
let v1want = $v1s
.include fbsw_edge_op.spice
if opfail > 0
  echo "fbsw_edge: operating point not linear at the start of $tag"
  quit 1
end

* Move the servo to the pattern's mean, in two parameters of six digits each
let s = v(sv)
if $cx = 1
  let dsv = const.s_chopped - s
else
  if $chh = 1
    let dsv = const.s_static1 - s
  else
    let dsv = const.s_static - s
  end
end
set dsv1 = $&dsv
let dsvr = dsv - ($dsv1)
set dsv2 = $&dsvr
alterparam dsv1 = $dsv1
alterparam dsv2 = $dsv2
alterparam nsfrac = $nsok
reset
