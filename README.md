# cascaderatio

cascaderatio is analog IP in SKY130: a ratiometric, second-order, continuous-time delta-sigma
modulator for a wearable tonometry patch. It takes two opposed sensor channels X and Y (each
50 to 400 mV, differential around 0.6 V) and gives a 1.25 MHz bitstream whose mean is
g·(X − Y)/(X + Y), with g = 1 or 4 chosen by a range pin. The sum X + Y is the reference, so drift
of the sensor's excitation cancels. The first integrator's OTA is chopped under control of the
bitstream (each feedback polarity sees both chop phases equally often), a SystemVerilog sequencer
times the loop, and it works from 1.62 to 1.98 V and −40 to 105 °C.

This first cut holds every analog block as transistors (xschem schematics) with the sequencer
running beside them in ngspice through d_cosim. The drawn first-integrator core, the real-number
model, the sequencer's own bench and flow, and the remaining planted faults are still to come:
they are listed in signoff/pending.

## Block diagram

```
 Xp Xn Yp Yn (sensor pins, 0.6 V common mode)
  |  |  |  |
 +v--v--v--v------------+ VGp/VGn +------------+ out1p/n +----------------+ out2p/n +-----------+
 | innet                |-------->| ota1       |-------->| rcint2         |-------->| comp      |-> cmp
 |  input units: X - Y  | summing | chopped    |         |  R2, Rz2, C2   |         |  preamp,  |   |
 |  feedback units:     |  nodes  | two-stage  |         | ota2           |         |  StrongARM|   |
 |   Xp+Yp -> A,        |<--+     | Miller,CMFB|         |  folded casc., |         |  SR latch |   |
 |   Xn+Yn -> B         |   |     +-----^------+         |  CMFB          |         +-----^-----+   |
 |  range (g = 1 or 4)  |   |     cint1 (C1, reset)      +----------------+               |         |
 +----------------------+   |           | chop                                     clk_cmp |         |
                        +---+----+      |                                                |         |
 bias <- ibias (10 uA)  | fbsw   |<-fb--+---------------- seq (SystemVerilog) -----------+<--------+
  (ib1 ib2 ibc,         | A,B x  |        clk20 / 16 -> clk_cmp; at tick 1 fb = bs = cmp,
   vcm1, vcm2)          | VGp,VGn|        chop = cnt[cmp], cnt[cmp] toggles; rst_int for 4 periods
                        +--------+
```

Leaf cells (cells/*.cell, drawn as xschem schematics cells/*.sch with symbols, netlisted by
`make`): bias, innet, fbsw, ota1, cint1, ota2, rcint2, comp. cells/modulator.spice is the
hand-written level above them and holds no device. Ports and signs: docs/interfaces.md.

## Results

All figures below come from the **schematic** (xschem netlists with estimated wire loads, the
kit's device models), run by `signoff sim signoff/cascaderatio.toml BENCH --corner CORNER`; the
bench and corner are named in each row. Nothing here is extracted from a layout yet, and nothing
comes from a model. RESULTS_TABLE

Every row of the specification, with its state, is printed by `signoff run`; what is not met or
not built yet stands in signoff/pending with its reason. Design failures met on the way:
docs/design-notes.md. The design review's findings and what shows each handled: docs/review.md.

## Set-up and use

Tools on PATH: ngspice (with vlnggen and d_cosim), xschem, Verilator, Icarus Verilog, Python 3,
the SKY130 kit under PDK_ROOT (default /opt/pdk), and **signoff**, the project's sign-off tool,
which the project needs but does not contain. Its last line is the verdict: **only SIGNOFF PASS
is signed off**; SIGNOFF OPEN means every failure is on the pending list.

    make demo    # converts X = 300 mV, Y = 150 mV at gain one, typical corner; prints the density beside its ideal 1/3
    make test    # the project's tests, then `signoff run signoff/cascaderatio.toml`, whole

`make` alone builds everything from source: the schematics and symbols from the cell sources
(tools/schgen.py; the generated .sch and .sym are committed and say so), their netlists in
build/cells, and the sequencer's co-simulation library (build/seq_cosim.so, by `ngspice
vlnggen`). `make ota1_chop` runs the design review's chop-charge bench at three corners; its
figures are recorded in docs/review.md. CI (.ci/run) installs what it uses, runs `make test`
and prints signoff/pending.

## Layout of the repository

- cells/: leaf cells (.cell source, generated .sch and .sym), modulator.spice
- rtl/: the sequencer (seq.sv) and its d_cosim wrapper (seq_cosim.v)
- benches/: plain ngspice decks, one per row; benches/inc/ the shared circuits
- tools/: density.py (the sinc2-weighted density of a bitstream), schgen.py, netcheck.py
- tests/: the sequencer's test (design review R1), density.py's tests and their cases, the
  planted faults (tests/faults/, each a patch whose first lines say it is a deliberate test bug)
- signoff/: the sign-off configuration, the locked limits (an equal copy), the pending list
- docs/: interfaces, design notes, the review table; doc/design_review.rst: the second review's
  cases that held for the plan
