* Comparator delay and sign check
* Runs after the tran of a deck on comp_supply.spice and comp_load.spice whose input alternates
* +1 mV, -1 mV in periods 0..9. Sets tp, t0, vth and delay_ns (the slowest of periods 2..9, clk_cmp
* at VDD/2 to cmp at VDD/2), and stops the run where a decision is late, missing or against its
* input's sign.
let tp = 800n
let t0 = 2u
* Read the supply back from the clock's high level
meas tran vhi find v(clk) at=2.2u
let vth = vhi/2
* Time each decision of periods 2..9 (+1 mV in even periods, -1 mV in odd ones)
let delay_max = 0
let bad = 0
let p = 2
while p < 10
  let te = t0 + p*tp
  let tw = te - 5n
  let tr = te + 50n
  let tclk = -1
  let tc = -1
  let dec = -10
  meas tran tclk when v(clk)=$&vth rise=1 td=$&tw
  meas tran tc when v(cmp)=$&vth cross=1 td=$&tw
  meas tran dec find v(cmp) at=$&tr
  if tclk < 0
    let bad = bad + 1
  end
  if tc < 0
    let bad = bad + 1
  end
  if tc > te + 100n
    let bad = bad + 1
  end
  if dec < -1
    let bad = bad + 1
  end
  * Check that the decision follows the input's sign: 1 in even periods, 0 in odd ones
  let odd = p - 2*floor(p/2)
  let got = dec gt vth
  if odd + got <> 1
    echo "comp: period $&p decided against the sign of its 1 mV input"
    let bad = bad + 1
  end
  if tc - tclk > delay_max
    let delay_max = tc - tclk
  end
  let p = p + 1
end
if bad > 0
  echo "comp: cmp did not follow the alternating +-1 mV input within 100 ns of every edge, no figure printed"
  quit 1
end
let delay_ns = delay_max*1e9
