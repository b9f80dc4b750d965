ota1_swing: first-integrator OTA, DC gain against differential output swing
* The servo holds v1 = out1p - out1n at each level in turn, and the OTA's gain
* (out1p - out1n)/(gp - gn) is read at 1 Hz at that operating point. Every level prints reached_N,
* and a reached level also prints v1_reached_N and dc_gain_db_N (N is the level in tens of mV).
.param v1set=0 chs=0
.include ../inc/ota1_circuit.spice

.control
set num_threads=1

foreach tag 0 40 70 100 120 140 160
  * Set the servo's target
  * Old plots are destroyed first, so that a failed op leaves no stale plot to read.
  destroy all
  let level = $tag/100
  set level = "$&level"
  alterparam v1set = $level
  reset

  * Solve the operating point
  op
  strcmp noplot $curplot const
  if $noplot = 0
    echo "ota1_swing: no operating point at $level V, level not reached"
    let reached_$tag = 0
    print reached_$tag
    continue
  end

  * Check the servo and the common mode
  * ota1_opcheck.spice is not used, because it limits each output to vcm1 +- 0.3 V. At 0 V a
  * 1 % tolerance is zero, so that level takes the 5 mV of the ota1 benches' check.
  let v1 = v(out1p) - v(out1n)
  let vcmerr = (v(out1p) + v(out1n))/2 - v(vcm1)
  let tolerance = 0.01*level
  if level = 0
    let tolerance = 5m
  end
  let fails = 0
  if abs(v1 - level) gt tolerance
    echo "ota1_swing: v1 stopped at $&v1 V against $level V, the servo did not reach the level"
    let fails = fails + 1
  end
  if abs(vcmerr) gt 20m
    echo "ota1_swing: the output common mode is $&vcmerr V off vcm1 at $level V"
    let fails = fails + 1
  end
  if fails > 0
    let reached_$tag = 0
    print reached_$tag
    continue
  end

  * Report the level and its rail margins
  let top_mv = floor((v(vdd) - v(out1p))*1e3 + 0.5)
  let bottom_mv = floor(v(out1n)*1e3 + 0.5)
  echo "ota1_swing: $level V reached, out1p $&top_mv mV below vdd, out1n $&bottom_mv mV above ground"
  let reached_$tag = 1
  let v1_reached_$tag = v1
  print reached_$tag v1_reached_$tag

  * Read the gain at 1 Hz
  alter @vzp[acmag] = 0.5
  alter @vzn[acmag] = 0.5
  ac dec 10 1 1k
  let a = (v(out1p) - v(out1n))/(v(gp) - v(gn))
  let dc_gain_db_$tag = db(a[0])
  print dc_gain_db_$tag
end
.endc
.end
