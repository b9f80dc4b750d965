cascaderatio design review
==========================

This table holds every finding of the design reviews: the plan's (R1 to R11), the second reading
of the plan (S1 to S3), the review of the first cut (C1 to C7), the review of the changed plan
(D1 to D5) and, of the review of the third landing, E6 and E7; that review's other cases (E1 to
E5, E8 to E10) are the next work and are not in this table yet. Each line gives the failing case,
its severity, what the design does about it and the test or run that covers it.

Unless a line says otherwise, figures come from the whole run ``signoff run
signoff/cascaderatio.toml`` of commit 3d32f10, with ota1 as its extracted layout (capacitance
only, fingers merged) and every other cell as its schematic; corners are given as tt / ss_cold /
ff_hot. Runs named ``make crossings`` are recorded in docs/crossings.md. Figures from the
real-number model come from ``make datasheet`` of 2026-12-23 (the model bench at three corners,
its parameters from its own block simulations with ota1 extracted) and say so.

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
     - tests/seq_tb.sv in ``make test``; mod_fs at tt: density −0.77762 against −7/9 = −0.77778; seq_bench around
       the model (0 failures in 349201 checks), which catches this very slip planted as
       tests/faults/seq_fb_from_bs.patch
   * - R2
     - Output chopper after the Miller stage: Cc re-slews at every chop toggle
     - serious
     - The output chopper sits inside the first stage, at the pair's drains; a PMOS chopper sits
       between the top sources and their cascodes
     - ``make ota1_chop`` (benches/review.toml, ota1 extracted, run of 2026-12-23): charge per
       toggle −0.402 / −0.214 fC at tt and −0.368 / −0.258 fC at ss_cold (under 6e-5 of a
       period's full-scale charge); at ff_hot that run stopped on "timestep too small", and with
       Gear integration in the deck (design notes, note 39) it gives −0.440 / −0.199 fC (the
       model bench's ota1_chop at each corner gives the same three pairs); mod_g1 and
       mod_g4 densities: mod_g1 0.33261 / 0.33261 / 0.33297, mod_g4 0.26502 / 0.26454 / 0.26563
   * - R3
     - The fs/8 ripple on X folds into the band through the feedback
     - medium
     - model_sndr is taken without the ripple and ripple_rise_db from the pair of runs; the
       two-tap feedback is built on the model, meets the ripple row there and keeps SNDR, and is
       not built on transistors in this work (design notes, note 43; signoff/pending)
     - model bench (model): ripple_rise_db 29.1 / 27.8 / 34.3 dB, the stretch row printed as
       missed; two-tap on the model 1.6 / 1.3 / 1.8 dB with SNDR 91.2 / 89.5 / 90.8 dB
       (``make model_records``, docs/model-records.md)
   * - R4
     - Transmission gates on mid-rail nodes at ss_cold; a reset that may not clear C1
     - serious
     - No precision switch on a mid-rail node; the reset switches across C1 sit at the summing
       nodes' level, where an NMOS alone conducts; the C2 and out2 switches are not precision
       switches
     - reset (every corner, 20 samples at tt): v1 left 0.11 / 0.61 / 0.41 mV and v2 left 0.36 / 0.21 / 0.51 mV; 20 samples at tt: v1 at most 5.44 mV, v2 at most 1.33 mV (limits 10 and 6 mV); met at all five crossings; ``make crossings``
   * - R5
     - Path switches at ss_cold conduct through the NMOS alone
     - serious
     - Every path switch is the same transmission-gate unit at the summing nodes, sized on its NMOS
       half; the crossing switch is two repeated units
     - offset prints each switch's resistance: range unit 336..351 / 488..544 / 291..299 Ω, crossing switch 171..174 / 254..268 / 147..149 Ω over the 20 samples
   * - R6
     - OTA1's pair and tail squeezed at ss_cold
     - serious
     - Pair in weak inversion with its bulk on its source, low-Vdsat tail; vcm1 = 0.55 VDD
     - ota1_ol's tail headroom (a replica of the tail in the bench): 668 / 292 / 1053 mV; ota2_loop's:
       320 / 195 / 446 mV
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
     - ota1_ol, ota1_loop, ota1_cmloop (extracted), ota2_loop, ota2_cmloop: ota1 (extracted) A0 101.8 / 105.3 / 91.6 dB, PM 94.5 / 107.6 / 82.8°, CM PM 79.9 / 80.7 / 77.7°; ota2 PM 71.7 / 71.0 / 73.2°, CM PM 75.6 / 77.4 / 75.3°
   * - R9
     - Loose X = Y budget
     - medium
     - Unit resistor 1.41 × 217 µm; switch terms counted (D2)
     - offset_mismatch, 20 samples at each corner: −0.00102..0.00086 / −0.00104..0.00091 / −0.00115..0.00082 (limit ±0.004)
   * - R10
     - CI time of the whole-circuit runs
     - medium
     - Each whole-circuit run under 10 minutes on one thread; long runs first; the extracted core
       with its fingers merged (a per-finger extraction doubled every run)
     - the run times of this table's whole run: mod_g1 10.7 / 10.7 / 10.8 minutes, mod_g4 10.7 / 10.7 / 10.7, mod_fs 10.8, mod_ovl 13.3, startup 1.7 / 1.8 / 1.7, eight runs side by side on 8 cores (the spec check took 27 minutes in all). Every whole-circuit run is over the 10 minutes by up to a third (docs/design-notes.md, note 38)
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
     - fbsw_edge's e_chop: 5.7e-4 / 1.1e-3 / 1.8e-4 with the extracted core. ``make
       model_deadband`` at tt (model): the density held within 2e-5 of zero from ratio 0 to 1e-4,
       a dead band about 1e-4 wide, none without the chop charges (docs/model-deadband.md);
       model_sndr 90.4 / 88.9 / 91.2 dB with it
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
     - fbsw_edge (every corner, at most 1e-4): e_abs 1.6e-7 / 1.9e-7 / 2.9e-7. With ten mismatch samples at tt
       (``signoff sim`` with a samples row of its own, outside CI) the figure spread to
       6.5e-6 .. 2.0e-4 in the six samples that found their operating point; the row holds the
       nominal circuit
   * - C2
     - Undrawable sizes: the drawn core could not match its schematic in LVS
     - serious
     - Every res_high_po at a drawable width, every MIM at most 30 × 30 µm (repeated units);
       tools/netcheck.py fails ``make`` on any other size
     - ``make`` (netcheck and its tests); LVS of the drawn core in ``signoff run
       signoff/ota1.toml``: 78 devices and 9 ports match and no DRC violation (the kit's KLayout deck and Magic's full rules) in ``signoff run signoff/ota1.toml`` of the same commit, SIGNOFF PASS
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
       (ota2_swing: v2 clamps at 0.75 to 0.97 V, design notes, note 47)
     - ota2_loop's dc_gain_db: 44.3 / 45.4 / 42.7 dB; the model bench takes it and the swing
       table at each corner (model_sndr 91.6 / 88.4 / 91.2 dB, model); agree: the model within
       0.001 of the transistors' density at every corner
   * - C5
     - No run shows recovery from overload
     - medium
     - Shown: gain four at 4/3 of full scale for 48 periods, then back in range with no reset
     - overload_recovery (mod_ovl, tt): density 0.26563 (4/15 ± 0.01) over the 256 periods from the 81st strobe, no wrong decision
   * - C6
     - Every run starts with C1 and C2 uncharged, so the reset is unshown
     - medium
     - A bench that charges both integrators, then resets
     - reset_v1, reset_v2 and their 20-sample rows: v1 left 0.11 / 0.61 / 0.41 mV and v2 left 0.36 / 0.21 / 0.51 mV; 20 samples at tt: v1 at most 5.44 mV, v2 at most 1.33 mV (limits 10 and 6 mV); met at all five crossings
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
     - offset_mismatch, 20 samples at each corner: −0.00102..0.00086 / −0.00104..0.00091 / −0.00115..0.00082 (limit ±0.004)
   * - D3
     - A reset with both sides shorted leaves v1 near 0.5 V with the sensor's current flowing
     - medium
     - A switch across each C1 with vcm1 lowered to 5/14 VDD for the reset periods, a switch
       across each C2 and an out2 short; first cut's cells left 257 / 467 / 125 mV on v1
       (docs/design-notes.md, note 24)
     - reset at every corner and 20 samples at tt: v1 left 0.11 / 0.61 / 0.41 mV and v2 left 0.36 / 0.21 / 0.51 mV; 20 samples at tt: v1 at most 5.44 mV, v2 at most 1.33 mV (limits 10 and 6 mV); met at all five crossings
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
