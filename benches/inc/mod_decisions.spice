* The whole-circuit benches' check of the comparator's decisions, after `tran` (the deck saves
* v(clk_cmp) v(cmp) v(xmod.out2p) v(xmod.out2n) and has measured t_first and t_last, the first and
* last strobes of its window, and vdd_end). A long transient cannot afford the tolerances that
* resolve the StrongARM's regeneration from a sub-millivolt input (benches/comp.sp runs with them);
* this check shows what the looser run decides: for each period from t_first's to t_last's (the
* 33rd to the 288th strobe in the density runs), v2 = out2p - out2n
* at clk_cmp's rising edge (the sampling instant; the first point of the transient's output grid
* after it, at most one step, 5 ns, late: v2 moves under 4 mV in that time) and cmp 40 ns later
* (before the sequencer takes it at tick 1, 50 ns). A decision against the sign of v2 is counted as
*   wrong_decisions     where |v2| > 12 mV (the window in which the comparator's own bench saw
*                       the default tolerances follow the latch's history instead of its input),
*   close_decisions     where |v2| <= 12 mV (printed only: there the sign is numerical).
* Prints wrong_decisions, close_decisions, v2_min_mv (the smallest |v2| of the window, mV) and
* decisions_checked.
linearize v(clk_cmp) v(cmp) v(xmod.out2p) v(xmod.out2n)
let dt = time[1] - time[0]
let thr = tran1.vdd_end/2
let v2 = v(xmod.out2p) - v(xmod.out2n)
let ck = v(clk_cmp)
let cm = v(cmp)
* the first sampling instant of the window: the last clk_cmp rise before the 33rd strobe
let i = floor(tran1.t_first/dt)
while ck[i] > thr
  let i = i - 1
end
while ck[i] < thr
  let i = i - 1
end
while ck[i] > thr
  let i = i - 1
end
let i = i + 1
let n_per = floor(800n/dt + 0.5)
let n_40 = floor(40n/dt + 0.5)
let wrong_decisions = 0
let close_decisions = 0
let v2_min_mv = 1e3
let n_check = floor((tran1.t_last - tran1.t_first)/800n + 0.5) + 1
let k = 0
while k < n_check
  let j = i + k*n_per
  let v2s = v2[j]
  let dec = cm[j + n_40] gt thr
  let sgn = v2s gt 0
  if abs(v2s)*1e3 < v2_min_mv
    let v2_min_mv = abs(v2s)*1e3
  end
  if dec <> sgn
    if abs(v2s) > 12m
      let wrong_decisions = wrong_decisions + 1
    else
      let close_decisions = close_decisions + 1
    end
  end
  let k = k + 1
end
let decisions_checked = n_check
print wrong_decisions close_decisions v2_min_mv decisions_checked
