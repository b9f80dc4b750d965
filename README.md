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
kit's device models), from one whole `signoff run signoff/cascaderatio.toml` of this commit's
circuits (10 minutes 14 seconds on 8 cores); each row names its bench, each column its corner. Nothing here is extracted from a layout yet, and nothing
comes from a model.

| row (limit) | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ratio_g1: density at X = 300, Y = 150 mV, gain one (1/3 ± 0.01) | mod_g1 | 0.33273 | 0.33261 | 0.33467 |
| ratio_g4: density at X = 240, Y = 210 mV, gain four (4/15 ± 0.01) | mod_g4 | 0.26478 | 0.26526 | 0.26611 |
| ratio_fullscale: density at X = 50, Y = 400 mV (−7/9 ± 0.01) | mod_fs | −0.77737 | — | — |
| power: supply power (≤ 2 mW; plan 1.53 mW) | mod_g1 | 0.618 mW | — | — |
| startup: settling after a supply ramp (≤ 20 µs) | startup | 9.1 µs | 9.9 µs | 1.1 µs |
| ota1_dc_gain (≥ 66 dB) | ota1_ol | 101.6 dB | 105.1 dB | 91.3 dB |
| ota1_phase_margin (≥ 55°) | ota1_loop | 99.3° | 113.1° | 87.2° |
| ota1_cm_phase_margin (≥ 45°) | ota1_cmloop | 82.4° | 82.6° | 80.5° |
| ota1_noise at 100 kHz, chopper static, an estimate (≤ 30 nV/√Hz) | ota1_noise | 20.0 nV/√Hz | — | — |
| offset_mismatch: ratio error at X = Y, 20 samples (±0.004) | offset | −0.0020 .. 0.0019 | −0.0021 .. 0.0019 | −0.0020 .. 0.0019 |
| ota2_phase_margin (≥ 55°) | ota2_loop | 70.3° | 69.3° | 72.0° |
| ota2_cm_phase_margin (≥ 45°) | ota2_cmloop | 90.3° | 90.4° | 90.6° |

A dash: the row is set at typical alone. The model, agreement and sequencer rows have no bench
yet (signoff/pending). OTA1's rows speak of the extracted core; these figures are the schematic's.
The project's own rows, from the same run: the offset bench's scale on matched parts at
X − Y = 0.01 (X + Y), 0.009999 (tt); the comparator's decision delay 0.63 / 0.99 / 0.47 ns (limit
25 ns), systematic offset under 1 µV (limit ±10 mV; mismatch not sampled) and current 29 / 28 /
31 µA (limit 60 µA); and each whole-circuit run's comparator decisions against the sign of its
input, 0 wrong in every run.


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
