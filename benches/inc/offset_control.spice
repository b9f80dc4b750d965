* The offset bench's analysis: DC operating points in the four (fb, chop) states.
* Servo current into VGp - VGn in a state: is = -i(vsp) + i(vsn). With fb = 1 the network's feedback is
* -I_fs, with fb = 0 +I_fs, so I_fs is half the difference between the fb states, and the
* imbalance (the input's X - Y current plus every error) is minus the mean of the four. The ratio
* error is imbalance / I_fs (the density moves by that much). Each state first checks that OTA1
* sits in its linear range: v1 within +-20 mV (the servo's residue) and out1's common mode within
* 0.3 V of vcm1. Results are kept in variables, which outlive each operating point's plot.
.control
set num_threads=1
set bad = 0
foreach fbv 0 1
  foreach chv 0 1
    alterparam fbs = $fbv
    alterparam chs = $chv
    reset
    op
    let v1 = v(out1p) - v(out1n)
    let cm = (v(out1p) + v(out1n))/2 - v(vcm1)
    if abs(v1) > 0.02 | abs(cm) > 0.3
      echo op_linear failed at fb = $fbv, chop = $chv: v1 = $&v1 V, out1 CM - vcm1 = $&cm V
      set bad = 1
    end
    let is = -i(vsp) + i(vsn)
    set is_$fbv$chv = $&is
    if $fbv = 1
      if $chv = 0
        let ron = (v(xin.uxp1) - v(vgp))/(@m.xin.xmsxp1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xin.xpsxp1.msky130_fd_pr__pfet_01v8_lvt[id])
        set ron_range = $&ron
        let ron = (v(a) - v(vgn))/(@m.xfb.xman1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfb.xman2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xfb.xpan1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfb.xpan2.msky130_fd_pr__pfet_01v8_lvt[id])
        set ron_fb = $&ron
      end
    end
  end
end
if $bad = 1
  echo the operating point is not linear: no figure is printed
else
  let op_linear = 1
  let i_fs = (($is_10 + $is_11) - ($is_00 + $is_01))/4
  let imbalance = -($is_00 + $is_01 + $is_10 + $is_11)/4
  let i_fs_ua = i_fs*1e6
  let err_ratio = imbalance/i_fs
  let ron_range_ohm = $ron_range
  let ron_fb_ohm = $ron_fb
  print op_linear i_fs_ua err_ratio ron_range_ohm ron_fb_ohm
end
.endc
