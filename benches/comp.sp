comp: the comparator's decision delay at 1 mV, its offset from slow ramps, and its average current
* The comparator alone with the bias cell, fed as in the modulator: out2p/out2n at vcm2 from a source
* standing for ota2 in its loop (5 kOhm and its 1 pF per side), clk_cmp 0..VDD with 1 ns edges
* through 50 Ohm, 1.25 MHz, high for 400 ns from each rising edge (the sampling instant).
* Periods 0..9: the input alternates +1 mV, -1 mV (changed 600 ns after each edge, in the precharge
* phase), so cmp toggles every period; delay_ns is the slowest of periods 2..9, from clk_cmp at
* VDD/2 to cmp at VDD/2, and idd_ua the average supply current of comp over those 8 periods.
* Periods 10..129: a slow ramp from -12 mV to +12 mV (0.2 mV a period); periods 130..249: back down.
* cmp is read 50 ns after each edge, as the sequencer does. Each ramp must flip cmp exactly once;
* its threshold is the midpoint of the inputs of the two periods around the flip, and offset_mv is
* the mean of the rising and falling thresholds (hyst_mv their difference).
* Each of periods 2..9 must also decide the sign of its input (read 50 ns after the edge): a latch
* that only toggles, or decides by its last state, fails here instead of passing the delay part.
* Not covered: mismatch (offset_mv is the systematic part; comp_offset.sp samples the random one), noise,
* supply ripple, input common modes other than vcm2, and ota2's own output as the source.
.param tper=800n t0=2u
* Step control. The StrongARM resolves in about 0.15 ns on nodes of a few fF (a few fC). With the
* default chgtol (10 fC) the truncation-error test cannot see those charges, the step stays at its
* maximum across the regeneration and the trapezoidal rule resolves the latch by its history, not by
* its input (decisions inverted or alternating at any input within +-12 mV). chgtol = 10 aC and
* trtol = 1 let the step follow the latch; checked against a 2 ps fixed-step run.
.options chgtol=1e-17 trtol=1 num_threads=1 klu
.include inc/comp_supply.spice
* differential input vd (volts) as a PWL of the periods above
vd vd 0 pwl(0 1m {t0+0*tper+600n} 1m {t0+0*tper+605n} -1m {t0+1*tper+600n} -1m {t0+1*tper+605n} 1m
+ {t0+2*tper+600n} 1m {t0+2*tper+605n} -1m {t0+3*tper+600n} -1m {t0+3*tper+605n} 1m
+ {t0+4*tper+600n} 1m {t0+4*tper+605n} -1m {t0+5*tper+600n} -1m {t0+5*tper+605n} 1m
+ {t0+6*tper+600n} 1m {t0+6*tper+605n} -1m {t0+7*tper+600n} -1m {t0+7*tper+605n} 1m
+ {t0+8*tper+600n} 1m {t0+8*tper+605n} -1m {t0+9*tper+600n} -1m {t0+9*tper+605n} -12m
+ {t0+10*tper} -12m {t0+130*tper} 12m {t0+250*tper} -12m)
.include inc/comp_load.spice
.control
tran 0.5n 202u
.include inc/comp_delay.spice
let tia = t0 + 2*tp
let tib = t0 + 10*tp
let idd = 0
meas tran idd avg i(vmc) from=$&tia to=$&tib
if idd <= 0
  echo "comp: no average supply current found, no figure printed"
  quit 1
end
let idd_ua = idd*1e6
* ---- ramps: decisions read 50 ns after each edge --------------------------------------------
* ('gt', not '>': in a let, '>' redirects the output to a file and leaves the raw voltage)
* linearize makes a new plot: carry the figures and constants across as text
set s_delay = "$&delay_ns"
set s_idd = "$&idd_ua"
set s_vth = "$&vth"
linearize v(cmp) v(out2p) v(out2n)
let tstep = 0.5n
let tp = 800n
let t0 = 2u
let vth = $s_vth
let delay_ns = $s_delay
let idd_ua = $s_idd
let c = v(cmp)
let vin = v(out2p) - v(out2n)
let flips_up = 0
let flips_dn = 0
let th_up = 0
let th_dn = 0
let p = 10
let dprev = c[floor((t0 + 9*tp + 50n)/tstep)] gt vth
let vprev = vin[floor((t0 + 9*tp)/tstep)]
while p < 250
  let dnow = c[floor((t0 + p*tp + 50n)/tstep)] gt vth
  let vnow = vin[floor((t0 + p*tp)/tstep)]
  if p > 10
    if dnow <> dprev
      if p < 130
        let flips_up = flips_up + 1
        let th_up = (vnow + vprev)/2
      else
        if p > 130
          let flips_dn = flips_dn + 1
          let th_dn = (vnow + vprev)/2
        end
      end
    end
  end
  let dprev = dnow
  let vprev = vnow
  let p = p + 1
end
if flips_up <> 1
  echo "comp: the rising ramp did not flip cmp exactly once, no offset printed"
  quit 1
end
if flips_dn <> 1
  echo "comp: the falling ramp did not flip cmp exactly once, no offset printed"
  quit 1
end
let offset_mv = (th_up + th_dn)/2*1e3
let hyst_mv = (th_up - th_dn)*1e3
print delay_ns offset_mv hyst_mv idd_ua
.endc
.end
