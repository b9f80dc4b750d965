ota2_swing: second-integrator OTA, DC gain against differential output swing
* The servo holds v2 = out2p - out2n at each level in turn, and the OTA's gain
* (out2p - out2n)/(g2p - g2n) is read at 1 Hz at that operating point. Every level prints reached_N,
* and a reached level also prints v2_reached_N and dc_gain_db_N (N is the level in tens of mV).
.param v2set=0
.include ../inc/ota2_circuit.spice

* Offset the servo to its target
* The circuit's servo integrates out2p - out2n at 1 uS into sv, and this source takes 1 uS times
* v2set out of it, so that the servo settles at v2 = v2set. The out1 stand-ins keep their +-0.2 V
* bound. A level ends where ota2's output stage leaves the linear range: the CMFB then lets the
* common mode go, or the bound can't drive v2 any further. A level that is not reached prints no
* dc_gain_db_N, and the sign-off row, which reads the gain at 1.0 V, then fails.
isvt sv 0 {1u*v2set}

.control
set num_threads=1

foreach tag 0 40 70 100 120 140 160
  * Set the servo's target
  * Old plots are destroyed first, so that a failed op leaves no stale plot to read.
  destroy all
  let level = $tag/100
  set level = "$&level"
  alterparam v2set = $level
  reset

  * Solve the operating point
  op
  strcmp noplot $curplot const
  if $noplot = 0
    echo "ota2_swing: no operating point at $level V, level not reached"
    let reached_$tag = 0
    print reached_$tag
    continue
  end

  * Check the servo and the common mode
  * ota2_opcheck.spice is not used, because it holds v2 at 0. At 0 V a 1 % tolerance is zero,
  * so that level takes the 5 mV of the ota2 benches' check.
  let v2 = v(out2p) - v(out2n)
  let vcmerr = (v(out2p) + v(out2n))/2 - v(vcm2)
  let tolerance = 0.01*level
  if level = 0
    let tolerance = 5m
  end
  let fails = 0
  if abs(v2 - level) gt tolerance
    echo "ota2_swing: v2 stopped at $&v2 V against $level V, the servo did not reach the level"
    let fails = fails + 1
  end
  if abs(vcmerr) gt 20m
    echo "ota2_swing: the output common mode is $&vcmerr V off vcm2 at $level V"
    let fails = fails + 1
  end
  if fails > 0
    let reached_$tag = 0
    print reached_$tag
    continue
  end

  * Report the level and its rail margins
  let top_mv = floor((v(vdd) - v(out2p))*1e3 + 0.5)
  let bottom_mv = floor(v(out2n)*1e3 + 0.5)
  echo "ota2_swing: $level V reached, out2p $&top_mv mV below vdd, out2n $&bottom_mv mV above ground"
  let reached_$tag = 1
  let v2_reached_$tag = v2
  print reached_$tag v2_reached_$tag

  * Read the gain at 1 Hz
  alter @vzp[acmag] = 0.5
  alter @vzn[acmag] = 0.5
  ac dec 10 1 1k
  let a2 = (v(out2p) - v(out2n))/(v(g2p) - v(g2n))
  let dc_gain_db_$tag = db(a2[0])
  print dc_gain_db_$tag
end
.endc
.end
