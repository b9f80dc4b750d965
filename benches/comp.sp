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
.param tper=800n t0=2u
vdd vdd 0 {vdd}
vmc vdd vddc 0
iib vdd ibias 10u
xb vdd 0 ibias ib1 ib2 ibc vcm1 vcm2 bias
vib1 ib1 0 {vdd-0.7}
vib2 ib2 0 {vdd-0.7}
* differential input vd (volts) as a PWL of the periods above
vd vd 0 pwl(0 1m {t0+0*tper+600n} 1m {t0+0*tper+605n} -1m {t0+1*tper+600n} -1m {t0+1*tper+605n} 1m
+ {t0+2*tper+600n} 1m {t0+2*tper+605n} -1m {t0+3*tper+600n} -1m {t0+3*tper+605n} 1m
+ {t0+4*tper+600n} 1m {t0+4*tper+605n} -1m {t0+5*tper+600n} -1m {t0+5*tper+605n} 1m
+ {t0+6*tper+600n} 1m {t0+6*tper+605n} -1m {t0+7*tper+600n} -1m {t0+7*tper+605n} 1m
+ {t0+8*tper+600n} 1m {t0+8*tper+605n} -1m {t0+9*tper+600n} -1m {t0+9*tper+605n} -12m
+ {t0+10*tper} -12m {t0+130*tper} 12m {t0+250*tper} -12m)
esp sp vcm2 vd 0 0.5
esn sn vcm2 vd 0 -0.5
rsp sp out2p 5k
rsn sn out2n 5k
cop out2p 0 1p
con out2n 0 1p
vck ck 0 pulse(0 {vdd} {t0-0.5n} 1n 1n 399n {tper})
rck ck clk 50
xc out2p out2n clk cmp ibc vddc 0 comp
ccmp cmp 0 20f
.control
tran 0.5n 202u
linearize v(clk) v(cmp) v(out2p) v(out2n) i(vmc)
let tstep = 0.5n
let tp = 800n
let t0 = 2u
let vh = v(clk)[0]*0 + 0
let vdd2 = (v(cmp)[0]*0) + 0
* supply from the deck's parameter, read back from the clock's high level
let vhi = v(clk)[floor((t0 + 200n)/tstep)]
let vth = vhi/2
let c = v(cmp)
let k = v(clk)
let vin = v(out2p) - v(out2n)
let ic = i(vmc)
* ---- delay: periods 2..9 -------------------------------------------------------------------
let delay_max = 0
let bad = 0
let p = 2
while p < 10
  let te = t0 + p*tp
  * clock crossing: scan a 10 ns window around the edge
  let i = floor((te - 5n)/tstep)
  let tclk = -1
  while i < floor((te + 5n)/tstep)
    if k[i] < vth
      if k[i+1] >= vth
        let tclk = (i + (vth - k[i])/(k[i+1] - k[i]))*tstep
      end
    end
    let i = i + 1
  end
  * cmp crossing: the first after the clock edge, within 300 ns
  let i = floor(te/tstep)
  let tc = -1
  let iend = floor((te + 300n)/tstep)
  while i < iend
    if (c[i] - vth)*(c[i+1] - vth) <= 0
      if c[i] <> c[i+1]
        let tc = (i + (vth - c[i])/(c[i+1] - c[i]))*tstep
        break
      end
    end
    let i = i + 1
  end
  if tclk < 0
    let bad = bad + 1
  end
  if tc < 0
    let bad = bad + 1
  end
  if tc - tclk > delay_max
    let delay_max = tc - tclk
  end
  let p = p + 1
end
if bad > 0
  echo "comp: cmp did not toggle after every edge of the alternating +-1 mV input, no figure printed"
  quit 1
end
let delay_ns = delay_max*1e9
let i1 = floor((t0 + 2*tp)/tstep)
let i2 = floor((t0 + 10*tp)/tstep)
let idd_ua = mean(ic[i1,i2])*1e6
* ---- ramps: decisions read 50 ns after each edge --------------------------------------------
let flips_up = 0
let flips_dn = 0
let th_up = 0
let th_dn = 0
let p = 10
let dprev = c[floor((t0 + 9*tp + 50n)/tstep)] > vth
let vprev = vin[floor((t0 + 9*tp)/tstep)]
while p < 250
  let dnow = c[floor((t0 + p*tp + 50n)/tstep)] > vth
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
