# cascaderatio: the project's review table

One line per finding R1–R11 of the design review of the plan, with the test or run that shows it
handled, or why it waits for a later step. Figures come from the schematic (xschem netlists with
estimated wire loads) and name their run: `signoff sim signoff/cascaderatio.toml BENCH --corner
CORNER` unless the line says otherwise. Nothing here comes from an extracted layout or the model,
neither of which exists yet.

| id | finding (short) | shown by | state |
|---|---|---|---|
| R1 | fb taken from the previous bit: 1.06 T of loop delay | tests/seq_tb.sv in `make test` (Icarus): fb in period n equals cmp sampled in period n, changes one tick (50 ns) after clk_cmp rises, each polarity sees chop 0, 1, 0, 1 ...: 22603 checks, 0 failures, 0 reset unknowns; benches/seq_smoke.sp (the sequencer in d_cosim): 67 checks, 0 failures; mod_fs at tt (X = 50, Y = 400 mV, the end of the range where the old delay went unstable): density −0.77737 against −7/9 = −0.77778 | handled; the model's delay from the RTL waits for the model |
| R2 | output chopper after the Miller stage: Cc re-slews at each toggle | the chopper sits inside the first stage (cells/ota1.cell). `make ota1_chop` (benches/ota1_chop.sp: integrator, chop toggling, v1 = ±0.5 V, fb static): charge per toggle q_toggle_pos_fc / q_toggle_neg_fc = −0.078 / +0.077 fC at tt (1.1e-5 of a period's full-scale charge I_fs·T; a leak pole near 1.5 Hz), −0.057 / +0.054 fC at ss_cold, −0.082 / +0.081 fC at ff_hot. mod_g1 and mod_g4 densities within 1.9e-3 of their ideals at every corner (0.33273 / 0.33261 / 0.33467 and 0.26478 / 0.26526 / 0.26611 at tt / ss_cold / ff_hot, whole `signoff run`) | handled; the figure goes into the model when it is built |
| R3 | the fs/8 ripple on X folds into the band through the feedback | a model run (model_sndr without ripple, ripple_rise_db from the pair) | waits for the model (signoff/pending: model) |
| R4 | transmission gates on mid-rail nodes at ss_cold | no precision switch on a mid-rail node: every path switch is an nfet_01v8_lvt at the summing nodes (0.6 V); vcm1 = 0.55·VDD; the out1 reset switch is lvt with its PMOS wells on their sources (cells/cint1.cell). startup at ss_cold: 9.9 µs (the common modes settle within 1.2 µs of rst_int falling); mod_g1 / mod_g4 at ss_cold: 0.33261 / 0.26526. Not shown yet: the reset clearing a charged C1 within the 4 reset periods at ss_cold (every run here starts with C1 uncharged) | switches handled at the schematic; the reset's clearing time is listed (signoff/pending: reset_clear) |
| R5 | path switches at ss_cold conduct through NMOS alone | offset prints each switch's on-resistance at its node: ron_range_ohm 342..355 Ω (tt), 494..545 Ω (ss_cold, about 0.9 % of R at the res-high corner), 303..311 Ω (ff_hot); ron_fb_ohm (two repeated units) 173..176, 253..266, 152..154 Ω; σ(Ron) 2.9 / 10.9 / 1.6 Ω, under the 85 Ω budget. offset_mismatch: 20 samples at each of three corners, all within ±0.0021 (limit ±0.004) | handled |
| R6 | OTA1's pair and tail squeezed at ss_cold | tail headroom (Vds − Vdsat) from ota1_ol: 668 mV (tt), 292 mV (ss_cold), 1053 mV (ff_hot); from ota2_loop: 320 mV (tt), 195 mV (ss_cold), 446 mV (ff_hot); each above 50 mV | handled |
| R7 | integrator benches with no DC operating point | every integrator bench has a bench-only DC servo and prints its operating-point check (benches/inc/ota1_opcheck.spice, ota2_opcheck.spice, the offset bench's op_linear). With the servo removed (gsp, gsn = 0 in a copy of the project, ota1_loop at tt): three node checks and seven devices out of saturation printed, no figure, exit 1 | handled |
| R8 | typical targets equal to the every-corner limits | at tt: ota1_ol dc_gain_db 101.6 (target 74), ota1_loop pm_deg 99.3 (62), ota1_cmloop 82.4 (52), ota2_loop 70.3 (62), ota2_cmloop 90.3 (52); ss_cold / ff_hot: ota1_ol 105.1 / 91.3 dB, ota1_loop 113.1 / 87.2°, ota1_cmloop 82.6 / 80.5°, ota2_loop 69.3 / 72.0°, ota2_cmloop 90.4 / 90.6° | handled at the schematic; extraction waits for the drawn core |
| R9 | loose X = Y budget | offset_mismatch: 60 samples (20 at each corner), σ(err_ratio) 0.00102 (tt), 0.00105 (ss_cold), 0.00101 (ff_hot): 3.3σ ≈ 0.0035 against 0.004; unit resistor 150 µm² | handled |
| R10 | CI time of the whole-circuit runs | each whole-circuit run's time, from its run folder (deck written to log closed, ngspice on one thread, eight runs side by side on 8 cores) in a whole `signoff run` of this commit: mod_g1 8.3 / 8.2 / 8.3 min (tt / ss_cold / ff_hot), mod_g4 8.1 / 7.9 / 8.2, mod_fs 8.2 (tt), startup 1.7 / 1.6 / 1.4; the whole run 10 min 14 s. The long runs are listed first in signoff/cascaderatio.toml. With a 2 ns step ceiling mod_g4 at ss_cold took 9.6 min (three runs side by side), and with the tolerances that resolve the latch finely mod_g1 at tt took 14.3 min: both were dropped (docs/design-notes.md) | handled; the drawn core's extracted runs will add to it |
| R11 | incomplete port lists | rcint2, ota2 and comp carry VDD VSS, vcm2 and ibc (docs/interfaces.md); every cell netlists (`make`), tools/netcheck.py passes, and every bench runs | handled |

## Observations outside the findings

- The feedback switches' own timing and charge move the density near X = Y: the unchopped
  pattern + − + − in ota1_chop moves −4.4e-4 (tt), −7.4e-4 (ss_cold), −1.9e-4 (ff_hot) of a
  period's full-scale charge per two periods. No row holds it yet; it is under the ±0.004 offset
  budget, and the model will take it.
- out1's common mode carries switching spikes of −11 / +6 mV (tt) and −14 / +5 mV (ff_hot)
  within each period in steady state (startup bench, excursion over 36..40 µs); the start-up
  figure is taken on the mean over each clock period.
- The whole-circuit benches run with ngspice's default tolerances (see R10); each checks its
  comparator decisions against the sign of v2 (benches/inc/mod_decisions.spice).
