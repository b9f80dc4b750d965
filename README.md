# cascaderatio

cascaderatio is analog IP in SKY130: a ratiometric, second-order, continuous-time delta-sigma
modulator for a wearable tonometry patch. It takes two opposed sensor channels X and Y (each
50 to 400 mV, differential around 0.6 V) and gives a 1.25 MHz bitstream whose mean is
g·(X − Y)/(X + Y), with g = 1 or 4 chosen by a range pin. The sum X + Y is the reference, so drift
of the sensor's excitation cancels. The first integrator's OTA is chopped under control of the
bitstream (each feedback polarity sees both chop phases equally often), a SystemVerilog sequencer
times the loop, and it works from 1.62 to 1.98 V and −40 to 105 °C.

Every analog block is transistors, drawn as an xschem schematic, and the sequencer runs beside
them in ngspice through d_cosim. The first integrator's OTA (ota1, with its choppers, chop driver
and CMFB) is also drawn as a layout by a Magic Tcl script, and every bench that holds ota1
simulates its extracted layout. The real-number model, the sequencer's own bench and flow, and the
datasheet are still to come: they are listed in signoff/pending.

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
 bias <- ibias (10 uA)  | fbsw   |<-fb, fb_n --------- seq (SystemVerilog) -------------+<--------+
  (ib1 ib2 ibc,         | A,B x  |        clk20 / 16 -> clk_cmp; at tick 1 fb = bs = cmp, fb_n = ~cmp,
   vcm1, vcm2)          | VGp,VGn|        chop = cnt[cmp], cnt[cmp] toggles; rst_int for 4 periods
                        +--------+
```

The leaf cells are bias, innet, fbsw, ota1, cint1, ota2, rcint2 and comp (cells/*.sch with their
symbols); cells/modulator.spice is the hand-written level above them and holds no device. Ports
and signs are in docs/interfaces.md.

## Results

RESULTS_INTRO

RESULTS_TABLE

Every row of the specification, with its state, is printed by `signoff run`; what is not met or
not built yet stands in signoff/pending with its reason. Design failures met on the way are in
docs/design-notes.md, and every finding of the design reviews, with its fix and the run that
covers it, is in doc/design_review.rst. The crossings of the specification's ranges (outside CI)
are in docs/crossings.md.

## Drawn core

![ota1 layout](docs/ota1_layout.png)

layout/ota1.tcl places the kit's Magic device generators and draws every wire itself. The input
pair is a two-row common-centroid array (ABBA over BAAB, four blocks of eight fingers a row, with a
dummy at each row end) in one n-well on its source node, the two halves are mirrored about the
pair's axis, PMOS rows sit above and NMOS rows below inside their own guard rings, and the MIMs
and resistors stand in columns at the sides. The cell is 128.9 × 109.2 µm. The picture is drawn by
`make layout_png` (tools/layout_png.py, KLayout with the kit's layer colours) from
build/layout/ota1.gds.

`make` extracts the layout through `signoff extract` (capacitance only) and merges each device's
parallel fingers into one device again (tools/mergefingers.py), as the schematic has them. Magic
extracts every finger as its own device, which doubled the run time of every whole-circuit
transient. Both sign-off configurations simulate that merged netlist, and signoff checks it against
the schematic.

## Set-up and use

Tools on PATH: ngspice (with vlnggen and d_cosim), xschem, Magic, Netgen, KLayout, Verilator,
Icarus Verilog, Python 3, the SKY130 kit under PDK_ROOT (default /opt/pdk), and **signoff**, the
project's sign-off tool, which the project needs but does not contain. Its last line is the
verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means every failure is on the pending
list.

    make demo       # converts X = 300 mV, Y = 150 mV at gain one, typical corner; prints the density beside its ideal 1/3
    make test       # the project's tests, then `signoff run` on signoff/ota1.toml and signoff/cascaderatio.toml, whole

`make` alone builds everything from source: the netlists of the schematics in build/cells
(checked by tools/netcheck.py, which also fails on any size that the kit's layout generators can't
draw), the sequencer's co-simulation library (build/seq_cosim.so, by `ngspice vlnggen`), the
layout (build/layout/ota1.gds) and its merged extraction (build/extracted/ota1_fingers.spice).
Runs outside CI: `make crossings` (docs/crossings.md) and `make ota1_chop` (OTA1's chop charge,
design review R2). CI (.ci/run) installs what it uses, runs `make test` and prints signoff/pending.

## Layout of the repository

- cells/: leaf cells (xschem schematics and symbols), modulator.spice
- layout/: ota1.tcl (the drawn core) and extract.toml (the configuration that `make` extracts with)
- rtl/: the sequencer (seq.sv) and its d_cosim wrapper (seq_cosim.v)
- benches/: plain ngspice decks, one per row; benches/inc/ the shared circuits; crossings.toml and
  review.toml, the configurations of the runs outside CI
- tools/: density.py, netcheck.py, mergefingers.py, crossings_table.py, layout_png.py
- tests/: the sequencer's test, the tools' tests and their cases, the planted faults
  (tests/faults/, each a patch whose first lines say it is a deliberate test bug)
- signoff/: the two sign-off configurations, the locked limits (equal copies), the pending list
- docs/: interfaces, design notes, crossings, the layout picture; doc/design_review.rst: the review
  table
