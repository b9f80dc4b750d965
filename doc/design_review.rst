cascaderatio design review
==========================

This table holds every finding of the design reviews: the plan's (R1 to R11), the second reading
of the plan (S1 to S3), the review of the first cut (C1 to C7), the review of the changed plan
(D1 to D5), the review of the third landing (E1 to E10) and, of the review of the fourth plan,
the cases of the decimator and the automatic range (F3 and F5; F1, F2 and F4 belong to the
two-tap feedback, which is not built yet), and a finding in the documents (G1). Each line gives
the failing case, its severity, what the design does about it and the test or run that covers it.

Unless a line says otherwise, figures come from run A, the whole of .ci/run on a clean clone of
commit 5060cbc on 2026-12-24 (``signoff run`` on both configurations, SIGNOFF PASS on each), with
ota1 as its extracted layout (capacitance only, fingers merged) and every other cell as its
schematic. Corners are given as tt / ss_cold / ff_hot. Runs named ``make crossings`` are recorded
in docs/crossings.md and are older, as their file says. Figures from the real-number model come
from run A's model bench or from run B, ``make datasheet`` on a built tree of the same commit (the
model bench at three corners and the long records of docs/model-records.md), and say so. F3 and
F5 cite run D, ``signoff sim signoff/cascaderatio.toml mod_auto model decim_bench seq_bench
seq_flow --corner tt,ss_cold,ff_hot`` on a built tree of commit da87b50, and run E, ``make
datasheet`` on a built tree of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - fb taken from the previous bit (``fb <= bs``): 1.06 T of excess delay, an unstable loop
     - serious
     - At tick 1 every register takes the same sample of cmp: bs, fb, fb_n, chop
     - tests/seq_tb.sv in ``make test``; mod_fs at tt: density −0.77713 against −7/9 = −0.77778; seq_bench around
       the model (0 failures in 349201 checks), which catches this very slip planted as
       tests/faults/seq_fb_from_bs.patch
   * - R2
     - Output chopper after the Miller stage: Cc re-slews at every chop toggle
     - serious
     - The output chopper sits inside the first stage, at the pair's drains; a PMOS chopper sits
       between the top sources and their cascodes
     - ``make ota1_chop`` (benches/review.toml, ota1 extracted, at 5060cbc): charge per toggle
       −0.42 / −0.15 fC at tt, −0.38 / −0.19 fC at ss_cold and −0.44 / −0.15 fC at ff_hot at v1 = +0.5 / −0.5 V (under 6e-5 of a period's full-scale charge); five mismatch
       samples at tt the mean of the two toggle directions −0.29 to −0.82 fC at +0.5 V over
       the four samples that printed (nominal −0.42 fC), each direction alone up to 5.4 fC of
       alternating sign; sample 4 printed no figure, its operating-point check taking ota1's
       CMFB offset for a false state (case E5); mod_g1 and mod_g4 densities: mod_g1 0.33285 / 0.33273 /
       0.33261, mod_g4 0.26490 / 0.26441 / 0.26635
   * - R3
     - The fs/8 ripple on X folds into the band through the feedback
     - medium
     - model_sndr is taken without the ripple and ripple_rise_db from the pair of runs; the
       two-tap feedback is built on the model, meets the ripple row there and keeps SNDR, and is
       not built on transistors in this work (design notes, note 43; signoff/pending)
     - model bench (model, run A): ripple_rise_db 33.37 / 26.49 / 33.15 dB, the stretch row
       printed as missed; two-tap on the model 1.2 / −1.7 / 0.7 dB with SNDR 90.4 / 87.9 / 90.5 dB (run B, docs/model-records.md)
   * - R4
     - Transmission gates on mid-rail nodes at ss_cold; a reset that may not clear C1
     - serious
     - No precision switch on a mid-rail node; the reset switches across C1 sit at the summing
       nodes' level, where an NMOS alone conducts; the C2 and out2 switches are not precision
       switches
     - reset (every corner, 20 samples at tt): v1 left 0.06 / 0.62 / 0.28 mV and v2 left 0.38 / 0.22 / 0.53 mV; 20 samples at tt: v1 at most 5.56 mV, v2 at most 1.35 mV (limits 10 and 6 mV); met at all five crossings (``make crossings``, an older run)
   * - R5
     - Path switches at ss_cold conduct through the NMOS alone
     - serious
     - Every path switch is the same transmission-gate unit at the summing nodes, sized on its NMOS
       half; the crossing switch is two repeated units
     - offset prints each switch's resistance: range unit 336..351 / 489..543 / 291..299 Ω, crossing switch 171..174 / 253..267 / 147..149 Ω over the 20 samples
   * - R6
     - OTA1's pair and tail squeezed at ss_cold
     - serious
     - Pair in weak inversion with its bulk on its source, low-Vdsat tail; vcm1 = 0.55 VDD
     - ota1_ol's tail headroom (a replica of the tail in the bench): 668 / 292 / 1053 mV; ota2_loop's:
       320 / 195 / 446 mV (the same in run A)
   * - R7
     - Integrator benches with no DC operating point
     - serious
     - Every integrator bench has a bench-only servo, now bounded so that it can't hold a false
       operating point, and checks its operating point before printing a figure
     - each bench's operating-point check; two samples of mismatch at each crossing
       (``make crossings``)
   * - R8
     - Typical targets equal to the every-corner limits
     - medium
     - Typical targets with margin: A0 ≥ 74 dB, PM ≥ 62°, CM PM ≥ 52°
     - ota1_ol, ota1_loop, ota1_cmloop (extracted), ota2_loop, ota2_cmloop: ota1 (extracted) A0 101.8 / 105.1 / 91.6 dB, PM 94.5 / 107.6 / 82.8°, CM PM 79.8 / 80.6 / 77.6°; ota2 PM 71.6 / 70.9 / 73.1°, CM PM 75.5 / 77.2 / 75.2°
   * - R9
     - Loose X = Y budget
     - medium
     - Unit resistor 1.41 × 217 µm; switch terms counted (D2)
     - offset_mismatch, 20 samples at each corner: −0.00107..0.00119 / −0.00095..0.00121 / −0.00129..0.00124 (limit ±0.004)
   * - R10
     - CI time of the whole-circuit runs
     - medium
     - Each whole-circuit run under 10 minutes on one thread; long runs first; the extracted core
       with its fingers merged (a per-finger extraction doubled every run)
     - ngspice's analysis times in run A, each run on one thread beside the others on 8 cores:
       mod_g1 4.1 / 4.2 / 3.9 minutes, mod_g4 4.5 / 4.4 / 4.0, mod_fs 4.1, mod_ovl 4.6, startup
       2.1 / 1.7 / 2.4, agree's transistors 2.9 / 2.9 / 2.8; run A took 17.6 minutes and 101.2
       CPU-minutes in all (design notes, notes 38 and 49)
   * - R11
     - Incomplete port lists
     - low
     - Ports added (VDD VSS to rcint2, vcm2 to ota2, bias to comp)
     - ``make`` netlists every cell; every bench runs
   * - S1
     - Unchopped first-stage loads: their 1/f noise stays in the band
     - serious
     - The NMOS sinks sit on the pair's side of the output chopper and a PMOS chopper sits
       between the top sources and their cascodes
     - ota1_noise printed the devices outside the choppers by name: 17.1 nV/√Hz at 100 Hz (tt,
       schematic, commit 2660d04); the model bench classes the extracted devices by their nets
       and takes the same term, 24.2 nV/√Hz at tt, into the model's SNDR (design notes, note 42)
   * - S2
     - Chop toggles tied to one feedback edge near X = Y: a dead band
     - medium
     - Measured and modelled; no circuit change. The charge per toggle follows the integrating
       current (design notes, note 40), and the model carries it
     - fbsw_edge's e_chop: 6.2e-4 / 1.15e-3 / 2.1e-4 with the extracted core. ``make
       model_deadband`` at tt (model, run B's parameters): the density held within 2e-5 of zero from ratio 0 to 1e-4, a dead band at least 1e-4
       wide, none without the chop charges (docs/model-deadband.md);
       model_sndr 91.84 / 87.88 / 90.94 dB with it
   * - S3
     - The offset figure divided by the whole feedback step
     - medium
     - The offset bench divides by half the step, (X + Y)/R
     - offset_scale: err_ratio 0.009999 at tt (limit 0.009 .. 0.011)
   * - C1
     - Feedback edges not mirror images: -4.4e-4 / -7.4e-4 / -1.9e-4 of a period's charge per
       pair of fb edges, SNDR near 80 dB at ss_cold
     - serious
     - fbsw of transmission gates driven from fb and fb_n of one register through two equal
       chains; innet's switches the same unit
     - fbsw_edge (every corner, at most 1e-4): e_abs 1.6e-7 / 9.3e-9 / 5.4e-7; under mismatch,
       fbsw_edge_mismatch (E1)
   * - C2
     - Undrawable sizes: the drawn core could not match its schematic in LVS
     - serious
     - Every res_high_po at a drawable width, every MIM at most 30 × 30 µm (repeated units);
       tools/netcheck.py fails ``make`` on any other size
     - ``make`` (netcheck and its tests); LVS of the drawn core in ``signoff run
       signoff/ota1.toml``: 85 devices match and no DRC violation (the kit's KLayout deck and Magic's full rules) in ``signoff run signoff/ota1.toml`` of the same commit, SIGNOFF PASS
   * - C3
     - Cells written in a home-made netlist format and turned into schematics by a program
     - serious (field rule)
     - The xschem schematics are the source, placed by function (ota1: pair at the centre,
       mirrored halves, PMOS above, NMOS below); the .cell files and their generator are gone
     - ``make`` netlists the committed schematics
   * - C4
     - OTA2's DC gain near 44 dB: a leak pole near 300 Hz
     - medium
     - No circuit change; the model takes OTA2's gain per corner, and its gain against swing
       (ota2_swing, design notes, notes 47 and 53)
     - ota2_loop's dc_gain_db: 44.3 / 45.4 / 42.7 dB; the model bench takes it and the swing
       table at each corner (model_sndr 91.84 / 87.88 / 90.94 dB, model); agree: the model
       within 0.002 of the transistors' density at every corner (0.00048 / 0.00048 / 0.00192)
   * - C5
     - No run shows recovery from overload
     - medium
     - Shown: gain four at 4/3 of full scale for 48 periods, then back in range with no reset
     - overload_recovery (mod_ovl, tt): density 0.26538 (4/15 ± 0.01) over the 256 periods from the 81st strobe, no wrong decision
   * - C6
     - Every run starts with C1 and C2 uncharged, so the reset is unshown
     - medium
     - A bench that charges both integrators, then resets
     - reset_v1, reset_v2 and their 20-sample rows: v1 left 0.06 / 0.62 / 0.28 mV and v2 left 0.38 / 0.22 / 0.53 mV; 20 samples at tt: v1 at most 5.56 mV, v2 at most 1.35 mV (limits 10 and 6 mV); met at all five crossings (``make crossings``, an older run)
   * - C7
     - Files opened with summaries; prose comments
     - style
     - Title lines and short label comments in the files touched
     - read at the next review
   * - D1
     - A complement made inside fbsw rebuilds one inverter of skew
     - serious
     - fb_n from its own register in the sequencer; nothing in fbsw makes one phase from the other
     - tests/seq_tb.sv checks fb_n against fb at every tick; fbsw_edge prints the phases' skew:
       phase skew at the switching threshold under 0.005 ps at each corner
   * - D2
     - The X = Y budget left out the crossing switches and slipped in its arithmetic
     - medium
     - Unit at 1.41 × 217 µm, switch term counted
     - offset_mismatch, 20 samples at each corner: −0.00107..0.00119 / −0.00095..0.00121 / −0.00129..0.00124 (limit ±0.004)
   * - D3
     - A reset with both sides shorted leaves v1 near 0.5 V with the sensor's current flowing
     - medium
     - A switch across each C1 with vcm1 lowered to 5/14 VDD for the reset periods, a switch
       across each C2 and an out2 short; first cut's cells left 257 / 467 / 125 mV on v1
       (docs/design-notes.md, note 24)
     - reset at every corner and 20 samples at tt: v1 left 0.06 / 0.62 / 0.28 mV and v2 left 0.38 / 0.22 / 0.53 mV; 20 samples at tt: v1 at most 5.56 mV, v2 at most 1.35 mV (limits 10 and 6 mV); met at all five crossings (``make crossings``, an older run)
   * - D4
     - fbsw_edge as first written could not resolve 1e-4
     - medium
     - Each pattern's triangle centred, the servo frozen, the leak fitted from a third pattern
     - fbsw_edge_skew (fb_n 50 ps late at its pin, tt): skew_ratio 1.099 at tt (limit 0.7 .. 1.3)
   * - D5
     - The offset figure divided by the whole feedback step
     - none (already fixed)
     - Fixed in the first cut (S3)
     - offset_scale: err_ratio 0.009999 at tt (limit 0.009 .. 0.011)
   * - E1
     - fbsw_edge was a nominal figure where mismatch rules: ten seeds at tt gave 6.5e-6 to 2.0e-4
       in the six that found an operating point, and four found none
     - serious
     - The benches check the voltage across each of ota1's devices in place of out1's common mode
       against vcm1, which took ota1's CMFB offset for a false state, so every sample finds its
       operating point. fbsw_edge_sample (one window a pattern) runs each sample with chop held at
       0 and at 1. The spread follows ota1's input offset, which recharges the switch nodes at
       each fb edge and reverses with chop; the mean of the two chop states is the switches' own
       charge. The gates are unchanged, because larger switches add capacitance on those nodes
       (design notes, notes 54 to 56)
     - fbsw_edge_mismatch, 20 samples at tt: the mean of both chop states −3.6e-5 .. 2.3e-5
       (limit ±1e-4); with chop at 0 alone −2.05e-4 .. 1.38e-4, 10 samples beyond 1e-4, printed
       beside it. On the model with the worst sample's e at chop 0 in place of each corner's e:
       89.5 / 85.9 / 90.1 dB against 91.8 / 87.9 / 90.9 dB (run B, docs/model-records.md)
   * - E2
     - rcint2's output-short PMOS devices had their wells on out2p and out2n, so OTA2 could not
       be held past 0.87 / 0.97 / 0.75 V while the loop takes v2 to 1.04 V at ff_hot
     - serious
     - Wells on VDD; the NMOS halves widened (MRON 24 µm, MRAN and MRBN 8 µm), so each switch
       is no more resistive than before (design notes, note 53)
     - ota2_swing_gain, every corner: 39.1 / 37.7 / 38.7 dB at 1.0 V (limit 30 dB); levels held
       to 1.4 / 1.2 / 1.4 V; reset_v2 0.38 / 0.22 / 0.53 mV
   * - E3
     - The startup row was met by the bench's own schedule and judged each node against its own
       final value
     - serious
     - rst_n released 1 µs after the supply reaches 90 %, between two clk20 edges; the final
       common modes judged against vcm1 and vcm2; the bits after 8 periods of settling read by
       the post script (design notes, note 59)
     - startup_cm1 7.2 / 14.4 / 2.6 mV and startup_cm2 3.4 / 7.3 / 0.3 mV (limit 25 mV);
       startup_converting 0.35484 at each corner over 31 bits (1/3 ± 0.05); startup 5.1 µs at
       each corner
   * - E4
     - OTA1's PMOS output chopper had 0.14 to 0.16 V of overdrive at ss_cold
     - serious
     - MCP1 to MCP4 as pfet_01v8_lvt, W = 8, L = 0.35, redrawn in the mirrored core; ota1_ol
       prints each switch's overdrive from a replica at its own node voltages. The stretch SNDR
       at ss_cold did not follow: the chop charge is set by the phase nets' wiring load in the
       drawn core (design notes, notes 57 and 58)
     - ota1_chop_overdrive 842 / 545 / 1157 mV (limit 300 mV); ``signoff run
       signoff/ota1.toml`` SIGNOFF PASS; model_sndr_stretch still missed at ss_cold, 87.88 dB
       (run A; signoff/pending)
   * - E5
     - ota1_chop was nominal, while the pair's offset recharges the gate capacitance at each
       toggle
     - minor
     - Five mismatch samples of ota1_chop at tt, recorded
     - ``signoff sim benches/review.toml ota1_chop --corner tt --samples 5`` at 5060cbc:
       the mean of the two toggle directions −0.29 to −0.82 fC at +0.5 V over
       the four samples that printed (nominal −0.42 fC), each direction alone up to 5.4 fC of
       alternating sign; sample 4 printed no figure, its operating-point check taking ota1's
       CMFB offset for a false state (docs/ota1-chop-mismatch.md)
   * - E6
     - CI took 58.5 minutes on a clean clone and about 360 CPU-minutes. In a whole-circuit run 58
       of 67 time points a clock period followed the analog clk20's edges, the input bridge
       jittered the logic's clock by 0.1 to 0.4 ns, and rst_n rose on a clk20 edge, so the
       sequencer's start could slip by one clock
     - serious
     - clk20 reaches no analog block, so the density runs give the co-simulation a digital clock
       (edges at exact times); the start-up bench keeps the analog clk20 through 50 Ω into the
       pin's load. KLU in the transient decks where it keeps the figures; rst_n released mid-way
       between two clock edges; the model and agree benches characterise the blocks with their
       own short decks; the reset bench steps finely only around its two releases
       (design notes, notes 49 to 52)
     - mod_g1 at tt beside the deck of 5044c8c in one session: 274.4 s against 780.9 s of
       ngspice's CPU (0.351), density 0.33273 against 0.33261, no wrong decision in either;
       characterisation 1.67 / 1.77 / 1.70 CPU-minutes a corner run against 6.40 / 6.35 / 6.07;
       reset's 23 runs 2.4 CPU-minutes against 26.1; .ci/run on a clean clone of 97791e5
       (8 cores): ``CI time: 14.4 minutes wall (868 s), 79.0 CPU-minutes``, both configurations
       SIGNOFF PASS
   * - E7
     - ``make demo`` exited 0 when its simulation failed (signoff's status lost in the pipe to
       tee); a missing kit gave only ``Error 1``; tools/spectrum.py printed an SNDR for an
       all-ones record and a rise for records of unequal length
     - medium
     - make demo runs its pipe with pipefail and fails without a density line; before anything
       builds, make checks the kit under PDK_ROOT and each tool that the goal calls and names
       each missing one on a line of its own; spectrum.py refuses a record with no tone and
       ``--rise`` with records of unequal length; the README gives the run times and the tests'
       Python packages
     - tests/test_makefile.py in ``make unit`` (make demo with no ngspice, with no signoff, with
       PDK_ROOT on a missing folder and on a wrong kit name, a fresh clone with parts missing);
       tests/test_spectrum.py (test_all_ones_has_no_tone, test_alternating_bits_have_no_tone,
       test_rise_of_unequal_lengths)
   * - E8
     - Figures disagreed between documents; the datasheet lacked input current, power at each
       corner, digital timing, latency and area; its plots named no commit; the density error sat
       on a ±0.01 axis
     - minor
     - README, datasheet, this table and pending take run A, and the long records, plots and
       dead-band sweep run B; the datasheet gives each pin's input current at both gains, power
       at each corner, the digital interface, the latency, the area and the noise referred to
       X − Y; every plot names its run; the density error is drawn on ±1e-3 and the loop gain
       marks crossover and phase margin
     - read at the next review
   * - E9
     - The comparator's offset under mismatch was not sampled
     - minor
     - benches/comp_offset.sp, the model deck's threshold search alone, with a 5 ns step ceiling
       between decisions: 6 s a sample (design notes, note 60)
     - comp_offset_mismatch, 20 samples at tt: −7.61 .. 3.56 mV (limit ±10 mV)
   * - E10
     - signoff's report labels every row of the models configuration "met on the schematic",
       also those whose decks hold the extracted ota1
     - minor
     - The README and the datasheet say which netlist each figure's deck held, and why the
       report's label differs
     - read at the next review
   * - F3
     - Words at R = 625 come at 2 kS/s, the 1 kHz band's Nyquist rate: sinc3 is −9.3 dB at
       900 Hz, a 1.1 kHz tone folds onto 900 Hz only 5 dB below an in-band tone, and
       tools/spectrum.py refuses a band that reaches fs/2, so decim_sndr_db could not be printed
     - serious
     - R = 125 (10 kS/s, −0.43 dB at 1 kHz) is the band's rate, and the words' SNDR is taken
       there; the datasheet states R = 625 as the rate for a band of about 400 Hz.
       spectrum.py ``--words`` refuses a 1 kHz band at R = 625
     - decim_sndr_db at R = 125 in the model bench: 91.97 / 87.97 / 91.04 dB (limit 84 dB, model, run D);
       tests/test_spectrum.py (the known word record, the refused band at R = 625)
   * - F5
     - With fixed 64-period frames, a step to 4/3 of full scale k periods into a frame reaches
       \|w\| ≥ 56 only if k ≤ 10; otherwise the gain drops one or two frames later (96 to 117
       periods of overload)
     - minor
     - rtl/autorange.sv drops the gain on a sliding sum of the last 64 bits, updated every
       period, and keeps fixed frames for the rise. The plan's 47 periods assumed w rising by
       one a period; as built it rises only where the bit that leaves the window was a zero, so
       the drop takes 50 to 57 periods (design notes, note 63)
     - mod_auto at tt: drop 53.6 periods after the step (limit 64, extracted, run D);
       seq_bench: 128 steps, each phase of a frame twice, drops 51 to 57 periods after the step
       (run D); make model_records: 96 steps at eight phases, 50 to 55 periods (model, run E)
   * - G1
     - The 0.01 bar read as general, but the fs/8 ripple breaks it at X = 60, Y = 50 mV, gain
       four, ss_cold; the power row left out the logic
     - minor
     - Datasheet and README narrowed
     - no bench; the case was not rerun here
