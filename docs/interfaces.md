# cascaderatio: block interfaces and conventions

The ports, polarities and bias currents that the leaf cells share. The plan behind them is the
project's architecture; where this page departs from it, the reason is given here.

## Signs

- Sensor pins: Xp = 0.6 + X/2, Xn = 0.6 − X/2, Yp = 0.6 + Y/2, Yn = 0.6 − Y/2 (volts).
- innet: Xp and Yn drive VGp through one input unit each (gain one; four in parallel for gain four),
  Xn and Yp drive VGn. The differential input current into VGp − VGn is g·(X − Y)/R.
- Feedback: node A sums Xp and Yp through two feedback units, B sums Xn and Yn. fbsw connects
  A→VGn and B→VGp while fb = 1, and A→VGp, B→VGn while fb = 0. With fb = 1 the differential
  current is −(X + Y)/R. fbsw drives its switch gates through two equal inverter chains, one from
  fb and one from fb_n, joined only by a weak cross-coupled pair at their outputs, so both edges
  of the crossing are mirror images. Nothing inside fbsw derives one input from the other.
- OTA1: out1p − out1n = +A·(VGp − VGn). cint1 puts C1 from VGp to out1n and from VGn to out1p,
  so v1 = out1p − out1n = +(1/C1)·∫(i_VGp − i_VGn) dt.
- rcint2: R2 from out1p to VG2p and from out1n to VG2n; Rz2 in series with C2 from VG2p to out2n
  and from VG2n to out2p. OTA2: out2p − out2n = +A2·(VG2p − VG2n). So v2 = out2p − out2n =
  +(Rz2 + 1/(s·C2))·v1/R2.
- comp: cmp = 1 when out2p > out2n at the rising edge of clk_cmp.
- Sequencer: bs = fb = cmp sampled one tick after clk_cmp rises, and fb_n = ~cmp from its own
  register at the same edge. bs = 1 is +1 in the density.
  The loop balances when mean(±1 bits) = g·(X − Y)/(X + Y).
- chop = 0: both choppers in OTA1 pass straight; chop = 1: both cross.

## Supplies, bias and common modes

- VDD, VSS on every cell. Digital inputs (clk_cmp, fb, fb_n, chop, rst_int, range) swing 0..VDD and
  drive only transistor gates inside the cell that uses them (each cell has its own drivers).
  cmp is a CMOS output of comp.
- bias takes ibias = 10 µA from VDD (a bench source) into its NMOS diode and gives currents that
  it sinks from each block's own PMOS diode: ib1 = 10 µA (ota1), ib2 = 10 µA (ota2),
  ibc = 5 µA (comp). A block derives every other bias from that current inside itself, so each
  block is biased from one pin and can be tested alone from a bench current.
- vcm1 = 0.55·VDD and vcm2 = VDD/2 come from two res_high_po dividers in bias and feed only gates.
  While rst_int is high, vcm1 falls to 5/14·VDD (see Integrator reset); vcm2 never moves.
- Summing nodes VGp/VGn sit at 0.6 V, set by the resistors. out1 common mode = VG2 common mode
  = vcm1; out2 common mode = vcm2.

## Ports (in symbol order)

| cell | ports |
|---|---|
| bias | VDD VSS ibias ib1 ib2 ibc vcm1 vcm2 rst_int |
| innet | Xp Xn Yp Yn VGp VGn A B range VDD VSS |
| fbsw | A B VGp VGn fb fb_n VDD VSS |
| ota1 | VGp VGn out1p out1n chop vcm1 ib1 VDD VSS |
| cint1 | VGp VGn out1p out1n rst_int VDD VSS |
| ota2 | VG2p VG2n out2p out2n vcm2 ib2 VDD VSS |
| rcint2 | out1p out1n VG2p VG2n out2p out2n rst_int VDD VSS |
| comp | out2p out2n clk_cmp cmp ibc VDD VSS |
| modulator (hand-written, cells/modulator.spice) | Xp Xn Yp Yn range ibias clk_cmp fb fb_n chop rst_int cmp VDD VSS |

The logic is rtl/ratio_logic.sv, which holds the sequencer (rtl/seq.sv), the automatic range
(rtl/autorange.sv) and the sinc3 decimator (rtl/decim.sv). In ngspice it runs through d_cosim
(rtl/ratio_logic_cosim.v, one input vector din[7:0] = {rate, dwell[1:0], auto_range, range_in,
cmp, rst_n, clk20} and one output vector dout[39:0] = {word[28:0], word_ok, word_range,
word_valid, range_out, bs_strobe, bs, rst_int, chop, fb_n, fb, clk_cmp}) with bridges in
benches/inc/logic.spice, which the whole-circuit benches include beside the modulator. range_out
drives innet's range through the same output bridge as fb, and the word stays on digital nodes.
The density runs give clk20 to the co-simulation as a digital clock (logic_dcosim_dclk), because
clk20 reaches no analog block; the start-up bench drives it as an analog pin (logic_dcosim).

## Integrator reset

While rst_int is high, one switch across each C1 (VGp to out1n, VGn to out1p) and one across each
C2 (zp to out2n, zn to out2p) is closed, and a third switch shorts out2p to out2n. Nothing shorts
the summing nodes or ota1's outputs together, so ota1 keeps its differential feedback and works as
a follower; ota2 closes its loop through Rz2 and R2, and the out2 short loads its output. The
sensor's current keeps flowing through the C1 switches.

| node | in reset | in operation |
|---|---|---|
| vcm1, ota1's common-mode reference | 5/14·VDD (0.58 V at 1.62 V) | 0.55·VDD |
| out1 and summing-node common mode | about 0.65 V, near the summing nodes' 0.6 V | vcm1 and 0.6 V |
| out2 common mode | vcm2 | vcm2 |

Because both C1 switches sit at the summing nodes' level, an NMOS alone conducts at every corner.
The C2 switches sit at mid-rail, but they carry only R2's current and need only to clear C2 within
the 4 reset periods. After release, v1 starts from ota1's offset plus the sensor's current times
the C1 switch's resistance (about 12 µA × 140 Ω at ss_cold). ota2 is a transconductor, so across
the out2 short (0.20 kΩ at tt, 0.56 kΩ at ss_cold, 0.14 kΩ at ff_hot) its offset leaves a fraction of itself on
v2, where its loop through Rz2 and R2 alone would leave (1 + Rz2/R2) times it.

## Estimated wire loads

Ideal capacitors named Cw_* in the cell that owns the node: summing nodes (cint1), out1 (cint1),
VG2 and out2 (rcint2), comparator inputs (comp). They stand for routing between the cells, which
has no layout yet. ota1 is drawn, so every bench simulates its extracted layout (capacitance only)
in place of its schematic.
