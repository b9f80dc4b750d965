* ota1 device check
* Runs after `op` with opfail set: adds one to opfail for each device of ota1's signal path, CMFB
* and bias with under 80 mV across it, and names it. It reads the labelled nets of the drawn
* core, so it holds on the extracted layout.

* Check the voltage across each device
let vdd_op = v(vdd)
let across = vector(22)
let across[0] = vdd_op - v(xo1.cs)
let across[1] = v(xo1.cs) - v(xo1.fp)
let across[2] = v(xo1.cs) - v(xo1.fn)
let across[3] = v(xo1.fp)
let across[4] = v(xo1.fn)
let across[5] = v(xo1.ap) - v(xo1.sp)
let across[6] = v(xo1.an) - v(xo1.sn)
let across[7] = v(xo1.up) - v(xo1.ap)
let across[8] = v(xo1.un) - v(xo1.an)
let across[9] = vdd_op - v(xo1.tp)
let across[10] = vdd_op - v(xo1.tn)
let across[11] = v(out1p)
let across[12] = v(out1n)
let across[13] = vdd_op - v(out1p)
let across[14] = vdd_op - v(out1n)
let across[15] = v(xo1.et)
let across[16] = v(xo1.cmc) - v(xo1.et)
let across[17] = v(xo1.ed) - v(xo1.et)
let across[18] = v(xo1.nbx)
let across[19] = v(xo1.nb) - v(xo1.nbx)
let across[20] = vdd_op - v(xo1.ncas)
let across[21] = v(xo1.pcas)
let k = 0
foreach dev mtail mp1 mp2 mnsp mnsn mncp mncn mpcp mpcn mptp mptn m2p m2n mplp mpln met me1 me2 mnb mnbc mpbc mnbp
  if across[k] < 0.08
    echo "check failed: $dev has under 80 mV across it"
    let opfail = opfail + 1
  end
  let k = k + 1
end
