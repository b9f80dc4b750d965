seq_smoke: sequencer through d_cosim and its bridges, 20 periods

.control
set num_threads = 1
set vdd = 1.8
let vh = 0.9

* Copy the bridges with $ROOT set, because plain ngspice does not replace it as signoff does
set root = "`pwd`"
shell sh -c "mkdir -p build/seq_smoke && sed -e 's,[$]ROOT,$root,g' benches/inc/logic.spice 1>build/seq_smoke/logic.spice"

* Build the circuit. clk20 rises at 25.5 ns + k 50 ns and rst_n at 1 us, so tick 0 of period 0 is
* the 23rd clk20 edge (1125.5 ns). cmp changes at tick 8 of the period before, away from the
* sample at tick 1: 1 in reset periods 1..3, then 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1, which fb <= bs
* would not follow.
circbyline seq_smoke circuit
circbyline .param vdd=$vdd
circbyline .include build/seq_smoke/logic.spice
circbyline vclk clk_s 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
circbyline rclk clk_s clk20 50
circbyline vrst rst_s 0 PWL(0 0 1u 0 1.001u {vdd})
circbyline rrst rst_s rst_n 50
circbyline vcmp cmp 0 PWL(0 0 1525n 0 1526n {vdd} 5525n {vdd} 5526n 0 6325n 0 6326n {vdd} 7125n {vdd} 7126n 0 9525n 0 9526n {vdd} 11925n {vdd} 11926n 0 13525n 0 13526n {vdd} 14325n {vdd} 14326n 0 15125n 0 15126n {vdd})
circbyline xlogic clk20 rst_n cmp 0 0 0 0 0 clk_cmp fb fb_n chop rst_int bs bs_strobe range_out logic_dcosim
circbyline .save v(clk20) v(cmp) v(clk_cmp) v(fb) v(fb_n) v(chop) v(rst_int) v(bs) v(bs_strobe)
circbyline .end

* Run and keep the bitstream in the format of tools/density.py
tran 0.2n 17.2u
wrdata build/seq_smoke/bits.txt v(bs) v(bs_strobe)

* Check with 1 ns of slack on times, since a bridge sees a crossing at the next time point. A
* library that fails to load is only a warning: its outputs then stay at 0, which fails below.

let checks = 0
let failures = 0

* Check clk_cmp's period, high time and first rise
let cc1 = -1
let cc2 = -1
let ccf = -1
meas tran cc1 when v(clk_cmp)=$&vh rise=1
meas tran cc2 when v(clk_cmp)=$&vh rise=2
meas tran ccf when v(clk_cmp)=$&vh fall=1
if cc1 < 0 | cc2 < 0 | ccf < 0
  echo seq_smoke: FAIL clk_cmp does not toggle (is build/ratio_logic_cosim.so built and loaded?)
  quit 1
end
let clk_cmp_period_ns = (cc2 - cc1)/1n
let clk_cmp_high_ns = (ccf - cc1)/1n
let clk_cmp_first_rise_ns = cc1/1n
print clk_cmp_period_ns clk_cmp_high_ns clk_cmp_first_rise_ns
let checks = checks + 3
if abs(clk_cmp_period_ns - 800) > 1
  let failures = failures + 1
  echo seq_smoke: FAIL clk_cmp period
end
if abs(clk_cmp_high_ns - 400) > 1
  let failures = failures + 1
  echo seq_smoke: FAIL clk_cmp high time
end
* tick 0 of period 0 is the clk20 edge at 1125.5 ns; the bridges and d_cosim add under 1 ns.
if clk_cmp_first_rise_ns < 1125.5 | clk_cmp_first_rise_ns > 1127
  let failures = failures + 1
  echo seq_smoke: FAIL first clk_cmp rise is not the 23rd clk20 edge
end

* Check the ends of the vectors: rst_int falls at tick 1 of period 4, the strobe a tick later
let rf = -1
let sf = -1
meas tran rf when v(rst_int)=$&vh fall=1
meas tran sf when v(bs_strobe)=$&vh rise=1
if rf < 0 | sf < 0
  echo seq_smoke: FAIL rst_int never falls or bs_strobe never rises
  quit 1
end
let rst_int_fall_ticks = (rf - cc1)/50n
let first_strobe_after_rst_int_ns = (sf - rf)/1n
print rst_int_fall_ticks first_strobe_after_rst_int_ns
let checks = checks + 2
if abs(rst_int_fall_ticks - 65) > 0.02
  let failures = failures + 1
  echo seq_smoke: FAIL rst_int does not fall at tick 1 of period 4
end
if abs(first_strobe_after_rst_int_ns - 50) > 1
  let failures = failures + 1
  echo seq_smoke: FAIL first strobe is not one tick after rst_int falls
end

* Check reset periods 0..3 at tick 12: fb = chop = bs = 0, fb_n = 1, rst_int = 1, no strobe
let reset_errors = 0
let n = 0
while n < 4
  let t = cc1 + n*800n + 600n
  meas tran xfb find v(fb) at=$&t
  meas tran xfn find v(fb_n) at=$&t
  meas tran xch find v(chop) at=$&t
  meas tran xbs find v(bs) at=$&t
  meas tran xri find v(rst_int) at=$&t
  meas tran xst find v(bs_strobe) at=$&t
  if xfb > vh | xfn < vh | xch > vh | xbs > vh | xri < vh | xst > vh
    let reset_errors = reset_errors + 1
  end
  let checks = checks + 1
  let n = n + 1
end
print reset_errors
let failures = failures + reset_errors

* Check periods 4..19: fb = cmp a tick after clk_cmp rises, fb_n = ~fb at the same instant,
* bs = fb, chop by the rule
let fb_errors = 0
let fb_n_errors = 0
let fb_skew_max_ps = 0
let bs_errors = 0
let chop_errors = 0
let cnt0 = 0
let cnt1 = 0
let fbprev = 0
let fbcross = 0
let fb_delay_min_ns = 1e9
let fb_delay_max_ns = -1e9
let n = 4
while n < 20
  let k = n + 1
  let tc = -1
  meas tran tc when v(clk_cmp)=$&vh rise=$&k
  if tc < 0
    let fb_errors = fb_errors + 1
    let n = n + 1
    continue
  end
  meas tran xcmp find v(cmp) at=$&tc
  let t = tc + 600n
  meas tran xfb find v(fb) at=$&t
  meas tran xfn find v(fb_n) at=$&t
  meas tran xbs find v(bs) at=$&t
  meas tran xch find v(chop) at=$&t
  let c = 0
  if xcmp > vh
    let c = 1
  end
  let f = 0
  if xfb > vh
    let f = 1
  end
  let fn = 0
  if xfn > vh
    let fn = 1
  end
  let b = 0
  if xbs > vh
    let b = 1
  end
  let h = 0
  if xch > vh
    let h = 1
  end
  * expected chop: the phase this polarity gets next; then that polarity's counter toggles
  if c = 1
    let hexp = cnt1
    let cnt1 = 1 - cnt1
  else
    let hexp = cnt0
    let cnt0 = 1 - cnt0
  end
  if f <> c
    let fb_errors = fb_errors + 1
  end
  if b <> f
    let bs_errors = bs_errors + 1
  end
  if fn = f
    let fb_n_errors = fb_n_errors + 1
  end
  if h <> hexp
    let chop_errors = chop_errors + 1
  end
  let checks = checks + 4
  * where fb changes, the change comes one tick after clk_cmp rises
  if f <> fbprev
    let fbcross = fbcross + 1
    let tf = -1
    meas tran tf when v(fb)=$&vh cross=$&fbcross
    let tfn = -1
    meas tran tfn when v(fb_n)=$&vh td=$&tc cross=1
    let skew = abs(tfn - tf)/1p
    if skew > fb_skew_max_ps
      let fb_skew_max_ps = skew
    end
    if tfn < 0 | skew > 1
      let fb_n_errors = fb_n_errors + 1
    end
    let d = (tf - tc)/1n
    if d < fb_delay_min_ns
      let fb_delay_min_ns = d
    end
    if d > fb_delay_max_ns
      let fb_delay_max_ns = d
    end
    if tf < 0 | abs(d - 50) > 1
      let fb_errors = fb_errors + 1
    end
    let checks = checks + 2
  end
  let fbprev = f
  let n = n + 1
end
print fb_errors fb_n_errors bs_errors chop_errors fb_delay_min_ns fb_delay_max_ns fb_skew_max_ps
let failures = failures + fb_errors + fb_n_errors + bs_errors + chop_errors

* Count one strobe a measured period
let strobes = 0
let s = -1
let j = 1
while j < 40
  let s = -1
  meas tran s when v(bs_strobe)=$&vh rise=$&j
  if s < 0
    break
  end
  let strobes = j
  let j = j + 1
end
print strobes
let checks = checks + 1
if strobes <> 16
  let failures = failures + 1
  echo seq_smoke: FAIL strobe count
end

print checks failures
if failures > 0
  echo seq_smoke: FAIL
  quit 1
end
echo seq_smoke: PASS
quit 0
.endc
.end
