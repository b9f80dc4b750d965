cascaderatio: second review of the plan
=======================================

Cases from a second reading of the plan and the specification (no simulation was behind them).
Each case below held for the plan as it was written; each entry says, in short, what was wrong with
the plan, what the design does now, and the run that shows it. Figures are from the schematic,
run by ``signoff sim signoff/cascaderatio.toml BENCH --corner CORNER``.

Case 1: unchopped first-stage loads
-----------------------------------

The plan put OTA1's output chopper between the pair's drains and the NMOS cascodes, so the PMOS
top current sources (and NMOS sinks placed on the cascode side) never reversed: their 1/f noise
and offset would stay in the band while ota1_noise, taken at 100 kHz, passed.

Now: the NMOS sinks sit on the pair's side of the output chopper, and a PMOS chopper, switched
with the others, sits between the top sources and their cascodes (cells/ota1.cell). What is left
outside all three choppers is the two cascode pairs, the second stage and the CMFB. ota1_noise
prints that part alone, referred to the input at 100 Hz (vn_unch_100_nv): 67.6 nV/rtHz with the
plan's small NMOS cascodes, 17.1 nV/rtHz (tt), 14.2 (ss_cold) and 24.3 (ff_hot) with the final
ones (W = 32, L = 2). At 24 nV/rtHz at 100 Hz the 1 Hz .. 1 kHz band holds about 0.64 uVrms at the
OTA's input, 2.6 uV at X - Y, against about 3.2 uV of thermal noise: the budget's SNR stays near
92 dB. The model, when built, takes this unchopped 1/f term from ota1_noise (listed under model
in signoff/pending).

Case 2: chop toggles tied to one feedback edge near X = Y
---------------------------------------------------------

The plan's chop rule toggles, at X close to Y, always on the same feedback edge, so any charge
that the input chopper swaps there (the OTA's input capacitance times the summing nodes' error
just before the toggle) has one sign and acts as a dead band that no static bench sees.

Now measured on the transistor OTA (benches/ota1_chop.sp, ``make ota1_chop``): fb alternating
+ - + - with the chop following the sequencer's rule, against the same pattern unchopped. The net
charge of the toggles per two periods, as a fraction of a period's full-scale charge, is
dead_band = 1.5e-5 (tt), 2.4e-4 (ss_cold), -1.4e-4 (ff_hot), under the case's 6.6e-4 estimate;
the summing nodes' error just before a toggle is 3.5 mV (tt). The unchopped pattern moves more
(dead_band_nochop = -4.4e-4, -7.4e-4, -1.9e-4): that is the feedback switches' own timing and
charge, not chopping. The model's sweep through X = Y, and the limits on Cp and GBW drawn from it,
wait for the model (listed under model in signoff/pending).

Case 3: the offset figure divided by the whole feedback step
------------------------------------------------------------

The plan's offset figure divided the servo's imbalance by the step between the two feedback
states, which is twice the full-scale current: every sample read half its true ratio error.

Now: the offset bench divides by half that step, (X + Y)/R (benches/inc/offset_control.spice).
The project's own row offset_scale holds the bench to it: matched parts at X - Y = 0.01 (X + Y)
print err_ratio = 0.009999 at tt (limit 0.009 .. 0.011; the old divisor would print 0.005).
