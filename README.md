# cascaderatio

cascaderatio is analog IP in SKY130: a ratiometric, second-order, continuous-time delta-sigma
modulator for a wearable tonometry patch. It takes two opposed sensor channels X and Y (each
50 to 400 mV, differential around 0.6 V) and gives a 1.25 MHz bitstream whose mean is
g·(X − Y)/(X + Y), with g = 1 or 4 chosen by a range pin or by the IP itself. The sum X + Y is
the reference, so drift of the sensor's excitation cancels. The first integrator's OTA is chopped
under control of the bitstream (each feedback polarity sees both chop phases equally often), a
SystemVerilog sequencer times the loop, a sinc3 decimator gives ratio words at 10 or 2 kS/s, an
automatic range selection chooses the gain from the bits, and it works from 1.62 to 1.98 V and
−40 to 105 °C.

Every analog block is transistors, drawn as an xschem schematic, and the logic (rtl/ratio_logic.sv:
the sequencer, the decimator and the automatic range) runs beside them in ngspice through d_cosim. The first integrator's OTA (ota1, with its choppers, chop driver
and CMFB) is also drawn as a layout by a Magic Tcl script, and every bench that holds ota1
simulates its extracted layout. A real-number SystemVerilog model of the loop (model/), with
the logic of rtl/ itself, takes its parameters from block simulations at each corner
and runs the long records. The datasheet is docs/datasheet.md.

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
                        +--------+        |  bs
                                          +-> autorange: range_out -> innet's range (at tick 1)
                                          +-> decim: sinc3, R = 125 or 625 -> word, word_valid,
                                                     word_range, word_ok
```

The leaf cells are bias, innet, fbsw, ota1, cint1, ota2, rcint2 and comp (cells/*.sch with their
symbols); cells/modulator.spice is the hand-written level above them and holds no device. Ports
and signs are in docs/interfaces.md.

## Results

Every figure in this first table comes from transistors; the model's rows follow it. The extracted
column is the whole run of .ci/run on a clean clone of commit 5060cbc on 2026-12-24 (run A: `make
test`, the unit tests, then `signoff run` on both configurations, SIGNOFF PASS on each), in which
ota1 is its extracted layout (capacitance only, fingers merged) and every other cell its
schematic. The ota1 rows' figures there equal those of `signoff run signoff/ota1.toml` in the same
run, which ended SIGNOFF PASS (zero DRC errors, LVS match). signoff's own report labels every row
of the cascaderatio configuration "met on the schematic", because that configuration is of kind
models. The decks of these rows hold the project's extracted ota1 all the same (each run folder's
cells.spice says "ota1, extracted by the project"), so this column says "extracted ota1". The
schematic column, every cell as its schematic, is `signoff sim signoff/cascaderatio.toml BENCHES
--schematic` on a built tree of the same commit (run C), for the benches that hold ota1. Each cell
gives tt / ss_cold / ff_hot; a single figure is a row set at typical alone. Nothing here comes
from a model.

| row (limit) | bench | extracted ota1 (run A) | schematic (run C) |
|---|---|---|---|
| ratio_g1: density at X = 300, Y = 150 mV, gain one (1/3 ± 0.01) | mod_g1 | 0.33285 / 0.33273 / 0.33261 | 0.33321 / 0.33333 / 0.33321 |
| ratio_g4: density at X = 240, Y = 210 mV, gain four (4/15 ± 0.01) | mod_g4 | 0.26490 / 0.26441 / 0.26635 | 0.26526 / 0.26441 / 0.26575 |
| ratio_fullscale: density at X = 50, Y = 400 mV (−7/9 ± 0.01) | mod_fs | −0.77713 | −0.77713 |
| power: supply power of the analog blocks and ibias; the logic's power was not simulated (≤ 2 mW) | mod_g1 | 0.625 mW | 0.625 mW |
| startup: settling after a supply ramp (≤ 20 µs) | startup | 5.1 / 5.1 / 5.1 µs | 5.1 / 5.1 / 5.1 µs |
| startup_cm1 / startup_cm2: output common modes against vcm1 and vcm2 at the end (≤ 25 mV) | startup | 7.2 / 14.4 / 2.6 mV, 3.4 / 7.3 / 0.3 mV | 7.1 / 14.4 / 2.6 mV, 3.4 / 7.3 / 0.3 mV |
| startup_converting: mean of the bits after 8 periods (1/3 ± 0.05), over startup_periods bits (≥ 31) | startup | 0.35484 / 0.35484 / 0.35484, 31 bits | 0.35484 / 0.35484 / 0.35484, 31 bits |
| ota1_dc_gain (≥ 66 dB) | ota1_ol | 101.8 / 105.1 / 91.6 dB | 101.7 / 105.1 / 91.5 dB |
| ota1_chop_overdrive: least overdrive of the PMOS output chopper (≥ 300 mV) | ota1_ol | 842 / 545 / 1157 mV | 842 / 545 / 1158 mV |
| ota1_phase_margin (≥ 55°) | ota1_loop | 94.5 / 107.6 / 82.8° | 96.5 / 110.1 / 84.5° |
| ota1_cm_phase_margin (≥ 45°) | ota1_cmloop | 79.8 / 80.6 / 77.6° | 82.9 / 83.4 / 80.7° |
| ota1_noise at 100 kHz, chopper static, an estimate (≤ 30 nV/√Hz) | ota1_noise | 20.0 nV/√Hz | 20.0 nV/√Hz |
| offset_mismatch: ratio error at X = Y, 20 samples (±0.004) | offset | −0.00107..0.00119 / −0.00095..0.00121 / −0.00129..0.00124 | — |
| ota2_phase_margin (≥ 55°) | ota2_loop | 71.6 / 70.9 / 73.1° | — |
| ota2_cm_phase_margin (≥ 45°) | ota2_cmloop | 75.5 / 77.2 / 75.2° | — |
| ota2_swing_gain: OTA2's DC gain at 1.0 V differential output (≥ 30 dB) | ota2_swing | 39.1 / 37.7 / 38.7 dB | — |
| fbsw_edge: charge per pair of fb edges, of I_fs·T (≤ 1e-4) | fbsw_edge | 1.6e-7 / 9.3e-9 / 5.4e-7 | — |
| fbsw_edge_mismatch: the same, mean of both chop states, 20 samples at tt (±1e-4) | fbsw_edge_sample | −3.6e-5 .. 2.3e-5 | — |
| fbsw_edge_skew: the bench on fb_n 50 ps late (0.7 .. 1.3) | fbsw_edge_skew | 1.099 | — |
| reset_v1 / reset_v2: left after a charged reset (≤ 10 / 6 mV) | reset | 0.06 / 0.62 / 0.28 mV, 0.38 / 0.22 / 0.53 mV | — |
| the same, 20 samples at tt | reset | at most 5.56 mV, at most 1.35 mV | — |
| overload_recovery: density after 4/3 of full scale (4/15 ± 0.01) | mod_ovl | 0.26538 | 0.26502 |
| offset_scale: the offset bench's scale (0.009 .. 0.011) | offset_scale | 0.009999 | — |
| comp_offset_mismatch: comparator threshold, 20 samples at tt (±10 mV) | comp_offset | −7.61 .. 3.56 mV | — |
| auto_rise_periods: automatic range, rise from gain one at X = 240, Y = 210 mV (≤ 65 periods) | mod_auto | 64 (run D) | — |
| auto_four_density: density at gain four after the rise (4/15 ± 0.01) | mod_auto | 0.26490 (run D) | — |
| auto_drop_periods: drop after a step to 4/3 of full scale (≤ 64 periods) | mod_auto | 53.6 (run D) | — |
| auto_one_density: density at gain one after the drop (1/3 ± 0.01) | mod_auto | 0.33317 (run D) | — |

fbsw_edge_sample also prints e with chop held at 0 alone: −2.05e-4 to 1.38e-4 over the same 20
samples, 10 of them beyond 1e-4. That part follows ota1's input offset, which chop reverses at the
summing nodes (design notes, note 55). A dash: the bench holds ota1 and its row is not an ota1 or
whole-circuit row, so it was not run on the schematic. Run C also ran ota1_noise at ss_cold and
ff_hot, beside its row at typical; at ss_cold the schematic gave no linear operating point, so that
run printed no figure (design notes, note 61). The power row is set at typical; mod_g1
gave 0.542 and 0.711 mW at ss_cold and ff_hot in run A. The project's own rows of the comparator
beside these, from run A: decision delay 0.63 / 0.99 / 0.47 ns (limit 25 ns), systematic offset
under 1 µV (limit ±10 mV) and current 29 / 28 / 31 µA (limit 60 µA). No whole-circuit run made a
comparator decision against the sign of its input.

The mod_auto rows come from run D, `signoff sim signoff/cascaderatio.toml mod_auto model
decim_bench seq_bench seq_flow --corner tt,ss_cold,ff_hot` on a built tree of commit da87b50, the
logic top with the decimator and the automatic range (ota1 extracted). Their rows are set at
typical; at ss_cold and ff_hot the same run gave a rise after 64 / 64 periods, densities 0.26490 /
0.26635 at gain four and 0.33221 / 0.33654 at gain one, and drops after 53.6 / 54.6 periods.

The model's rows come from the same run A: the model bench simulates the blocks at the corner
(ota1 extracted) and runs the model on their figures; the agreement bench runs mod_g1's circuit
beside the model and compares 128 periods after 32. The logic's rows and decim_sndr_db come from
run D, whose model bench printed run A's SNDR and ripple figures again; the logic's command
benches ran once at tt there. The flow's figures come from run G, `signoff sim
signoff/cascaderatio.toml seq_flow seq_bench decim_bench --corner tt` on the tree committed as
e55b8b7, after decim.sv named a change of gain or rate once: the words are the same, but the
synthesised netlist changed (run D: slack 0.453 / 0.138 ns, core 51,717 µm², 2779 cells). The
other two benches printed run D's figures again. docs/datasheet.md gives the long records and plots, from `make
datasheet` on a built tree of 5060cbc (run B) and of da87b50 (run E, equal to run B in every
earlier record).

| row (limit) | bench | figure | source |
|---|---|---|---|
| model_sndr: −6 dBFS, gain one, 1 kHz band (≥ 84 dB) | model | 91.84 / 87.88 / 90.94 dB | model |
| model_sndr_stretch (≥ 90 dB, stretch) | model | missed at ss_cold, 87.88 dB | model |
| model_ripple: ripple rise (≤ 3 dB, stretch) | model | missed, 33.37 / 26.49 / 33.15 dB | model |
| model_agreement: model minus transistors (±0.005) | agree | 0.00048 / 0.00048 / 0.00192 | model and extracted |
| decim_sndr_db: the words' SNDR at R = 125, −6 dBFS (≥ 84 dB) | model | 91.97 / 87.97 / 91.04 dB (run D) | model |
| seq_failures / seq_checks / seq_reset_unknowns: the logic top around the model | seq_bench | 0 / 17,596,990 / 0 (run D) | model and RTL, Icarus and Verilator |
| decim_failures / decim_checks: words against a direct sinc3 convolution (0, ≥ 4000) | decim_bench | 0 / 21,347 (run D) | RTL, Icarus |
| seq_route_violations / seq_slack_slow / seq_slack_fast: the logic top | seq_flow | 0 / 0.599 ns / 0.142 ns; core 52,866 µm², 2828 cells (run G) | routed sky130hd |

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

Tools on PATH: ngspice (with vlnggen and d_cosim), xschem, Magic, Netgen, KLayout, Verilator with
g++, Icarus Verilog, Yosys, OpenROAD, Python 3, the SKY130 kit under PDK_ROOT (default /opt/pdk),
and **signoff**, the project's sign-off tool, which the project needs but does not contain. Its
last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means every failure is
on the pending list.

    make demo       # converts X = 300 mV, Y = 150 mV at gain one, typical corner; prints the density beside its ideal 1/3
    make test       # the project's tests, then `signoff run` on signoff/ota1.toml and signoff/cascaderatio.toml, whole

`make demo` fails when its simulation fails or prints no density.

### Run times

Measured on this machine (8 cores, AMD EPYC) on 2026-12-24; each row names its commit:

| run | wall time | CPU time |
|---|---|---|
| `make demo` on a built tree of 97791e5, machine otherwise idle | 223 s | 3.7 CPU-minutes |
| .ci/run on a clean clone of 5060cbc (installs, build, `make test`), run A | 17.6 minutes (1058 s) | 101.2 CPU-minutes |
| `make test` inside that run | 1047 s | (within the 101.2) |
| .ci/run on a clean clone of dd3b36c (the pins' current measure in a shared include; every row's figure equal to run A's) | 16.9 minutes (1015 s) | 97.0 CPU-minutes |
| `make test` inside that run | 1001 s | (within the 97.0) |
| .ci/run on a clean clone of 7f63361 (the logic top with the decimator and automatic range, mod_auto and the logic's new benches; every figure of run D's rows and of run A's other rows again), run F | 19.5 minutes (1172 s) | 116.6 CPU-minutes |
| `make test` inside that run | 1157 s | (within the 116.6) |

The CPU-minutes are those that .ci/run prints on its `CI time:` line (user and system time of every
process that it started). The whole-circuit transients are most of them: in run A each took 1.7 to
4.6 minutes of ngspice's analysis time on one thread (mod_g1, mod_g4, mod_fs, mod_ovl, startup and
the agreement bench's transistors; doc/design_review.rst, R10). Earlier runs of the same decks
showed this machine's speed varying by about a fifth from run to run. On a 2-core machine run F's
work needs at least 116.6 / 2, about 58 minutes; that was not run.

`make` alone builds everything from source: the netlists of the schematics in build/cells
(checked by tools/netcheck.py, which also fails on any size that the kit's layout generators can't
draw), the logic's co-simulation library (build/ratio_logic_cosim.so, by `ngspice vlnggen`), the
layout (build/layout/ota1.gds) and its merged extraction (build/extracted/ota1_fingers.spice),
and the model (build/model/model_run, by Verilator).

Before it runs anything, make checks the kit and each tool that your goal calls, names every one
that is missing on a line of its own (for example `missing tool: ngspice is not on PATH` or
`missing kit: PDK_ROOT=/tmp/nokit holds no sky130A`) and stops. A build step's tools count only
when that step is out of date, so on a built tree `make unit` runs without signoff or Magic.

| target | tools and kit files that it calls |
|---|---|
| `make`, each step only when it is out of date | xschem and the kit's libs.tech/xschem/xschemrc (netlists), ngspice's vlnggen with Verilator and g++ (co-simulation library), Magic and the kit's libs.tech/magic/sky130A.magicrc (layout), signoff with Magic and Netgen (extraction), Verilator and g++ (model), Python 3 (netcheck and the finger merge) |
| `make unit` | what `make` needs, then Icarus Verilog (iverilog, vvp), ngspice, and Python 3 with pytest and numpy |
| `make demo`, `make ota1_chop`, `make ota_swing` | what `make` needs, then signoff with Magic and Netgen (it extracts the drawn core again), ngspice, python3 and the kit's sky130A folder |
| `make signoff` | what `make demo` needs, and KLayout, Icarus Verilog, Verilator with g++, Yosys and OpenROAD for the drawn core's DRC, the logic's bench and its flow |
| `make test` | what `make unit` and `make signoff` need |
| `make model_records`, `make datasheet`, `make crossings` | what `make demo` needs, and Python 3 with numpy (and matplotlib for the datasheet's plots) |
| `make model_deadband` | Verilator and g++ when the model is out of date, and Python 3 |
| `make layout_png` | PYTHON_EXE, a Python with the klayout module, and the kit's libs.tech/klayout/tech/sky130A.lyp |
| `make seq_bench` | Icarus Verilog (iverilog, vvp), and Verilator with g++ for the long automatic-range runs |
| `make decim_bench` | Icarus Verilog (iverilog, vvp) |
| `make seq_flow` | Yosys, OpenROAD, the stock flow under FLOW_HOME (default /opt/orfs/flow) and the kit's sky130_fd_sc_hd Liberty files |

The tests run in the python3 on your PATH (Python 3.11.7 on this machine, whose own numpy they
use) with the packages pinned in tests/requirements.txt (pytest and matplotlib). Install them in a
venv of the build, as CI does, and put it first on your PATH, so that make's `PYTHON` (python3 by
default) and signoff's benches both use it:

    python3 -m venv --system-site-packages build/ci-venv
    build/ci-venv/bin/python -m pip install -r tests/requirements.txt
    export PATH="$PWD/build/ci-venv/bin:$PATH"
    make unit

Runs outside CI, each recorded in docs/ with its failures:

    make datasheet        # the model bench at three corners, the long records, OTA1's loop curves, the plots
    make model_records    # on the model: density against input, SNDR against level, gain four, two taps, budget, the worst fbsw_edge sample, seeds (docs/model-records.md)
    make model_deadband PARAMS=FILE   # the model swept through X = Y (docs/model-deadband.md)
    make crossings        # each block's shortest bench at the crossings (docs/crossings.md)
    make ota1_chop        # OTA1's chop charge at three corners (design review R2)
    make ota_swing        # each OTA's DC gain against output swing at three corners (the model's gain tables)

Two single runs outside CI are recorded with their commands: mod_fs at ss_cold and ff_hot
(docs/fullscale-corners.md) and ota1_chop with five mismatch samples at tt
(docs/ota1-chop-mismatch.md, design review E5).

`make seq_bench`, `make decim_bench` and `make seq_flow` run the logic's benches and its
stock-flow script alone.
CI (.ci/run) installs what it uses and runs `make test`. Then it prints its wall time and the
CPU-minutes of every process that it started, on a line that begins with `CI time:`, and then
signoff/pending.

## Layout of the repository

- cells/: leaf cells (xschem schematics and symbols), modulator.spice
- layout/: ota1.tcl (the drawn core) and extract.toml (the configuration that `make` extracts with)
- rtl/: the logic top (ratio_logic.sv) with the sequencer (seq.sv), the automatic range
  (autorange.sv) and the sinc3 decimator (decim.sv), and its d_cosim wrapper (ratio_logic_cosim.v)
- model/: the real-number loop model (loop.sv, modulator.sv, run.sv) and a typical parameter file
- flow/: the logic's stock OpenROAD flow script and its configuration
- benches/: plain ngspice decks, one per row; benches/inc/ the shared circuits; benches/model/ the
  model bench's own block decks; crossings.toml, review.toml and datasheet.toml, the
  configurations of the runs outside CI
- tools/: density.py, spectrum.py, netcheck.py, mergefingers.py, crossings_table.py, layout_png.py;
  the command benches model_bench.py, agree_bench.py, seq_bench.sh, decim_bench.sh; model_records.py,
  model_deadband.py, loop_curve.py and datasheet_plots.py for the runs outside CI
- tests/: the logic's benches and tests, the tools' tests and their cases, the planted faults
  (tests/faults/, each a patch whose first lines say it is a deliberate test bug)
- signoff/: the two sign-off configurations, the locked limits (equal copies), the pending list
- docs/: the datasheet and its plots, interfaces, design notes, crossings, the model's records, the
  single runs' records; doc/design_review.rst: the review table
