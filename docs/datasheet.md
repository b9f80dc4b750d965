# cascaderatio datasheet

cascaderatio is a ratiometric, second-order, continuous-time delta-sigma modulator in SKY130. It
takes two sensor channels X and Y that move in opposite directions between 50 and 400 mV, each
differential around 0.6 V, and gives a 1.25 MHz bitstream whose mean is g·(X − Y)/(X + Y), with
g = 1 or 4 set by the range pin. Because X + Y is the reference, a drift of the sensor's
excitation cancels. The first integrator's OTA is chopped under control of the bitstream, so that
each feedback polarity sees both chop phases equally often, and a SystemVerilog sequencer times
the loop from a 20 MHz clock. The oversampling ratio is 625 for a 1 kHz band.

## Pins

| pin | direction | function |
|---|---|---|
| Xp, Xn | analog in | channel X, Xp − Xn = X, common mode 0.6 V; each pin sinks or sources X/2 over 50 kΩ (gain one) |
| Yp, Yn | analog in | channel Y, the same |
| range | digital in | 0: gain one, 1: gain four |
| ibias | current in | 10 µA into the IP from VDD |
| clk20 | digital in | 20 MHz clock, 50 % duty cycle |
| rst_n | digital in | asynchronous reset, active low |
| bs | digital out | bitstream, 1 counts as +1 and 0 as −1 |
| bs_strobe | digital out | rises once a period when bs is valid (ticks 2 to 9 of 16) |
| VDD, VSS | supply | 1.62 to 1.98 V |

The sequencer's other outputs (clk_cmp, fb, fb_n, chop, rst_int) and the comparator's cmp are
internal nets between the sequencer and the analog blocks; docs/interfaces.md lists them.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | −40 °C | 27 °C | 105 °C |
| X, Y | 50 mV | | 400 mV |
| source resistance per pin | | 1 kΩ | |
| clk20 | | 20 MHz | |
| ibias | | 10 µA | |

## Using the IP

Hold rst_n low for at least two clk20 cycles after the supply has settled, then release it away
from a rising edge of clk20 (the benches release it mid-way between two edges): a release on an
edge lets the sequencer start one clock early or late. The sequencer synchronises the release in
two flip-flops, so period 0 starts at the third rising edge after it. It then holds the
integrators in reset for 4 more periods (3.2 µs) and starts converting. The first bits after that
are valid, but a decimator should discard its first output word, as
the integrators start from zero. Read bs at each rising edge of bs_strobe.

Choose gain one when |X − Y| can reach more than a quarter of X + Y. Gain four multiplies
X − Y by four against the same reference and is for small differences: the loop's input must stay
within about ±0.9 of full scale, so 4·|X − Y| ≤ 0.9·(X + Y). Beyond that the loop saturates, and it
recovers without a reset once the input is back in range (see the electrical table).

The bitstream's mean is the ratio. A sinc2 filter over 256 periods gives the density within the
table's 0.01 bar, and a longer decimator reaches the model's SNDR. Near X = Y the model shows a
narrow dead band, described below.

## Electrical characteristics

Each cell gives tt / ss_cold / ff_hot (tt: typical, 1.8 V, 27 °C; ss_cold: slow, 1.62 V,
−40 °C; ff_hot: fast, 1.98 V, 105 °C); a single figure is taken at typical alone. The source
column says whether a figure comes from the model, the schematic or the extracted layout of ota1
(every other cell is its schematic), and which run gave it:

- run A: the whole run of .ci/run on a clean clone of commit 97791e5 on 2026-12-24 (`make test`,
  which ends with `signoff run` on both configurations: transistors with ota1 extracted, the model
  bench and the agreement bench at three corners, the sequencer's bench and its stock flow).
  signoff's report labels these rows "met on the schematic", because the configuration is of kind
  models; the decks held the project's extracted ota1 all the same;
- run B: `make datasheet` on 2026-12-24, with the block characterisation of the model bench as it
  stood before commit d38be8f gave the model bench its own short decks (the model bench at three
  corners, its parameters from its own block simulations with ota1 extracted, each OTA's gain
  against swing among them; the long records; OTA1's loop curves). It gave SNDR 91.6 / 88.4 /
  91.2 dB and a ripple rise of 32.7 / 24.9 / 33.4 dB, against run A's 90.57 / 88.18 / 90.99 dB and
  32.35 / 26.44 / 32.75 dB; it was not rerun on today's characterisation, so its long records and
  plots are of the earlier parameters.

| parameter | condition | limit | value | source |
|---|---|---|---|---|
| density, gain one | X = 300, Y = 150 mV | 1/3 ± 0.01 | 0.33273 / 0.33333 / 0.33285 | extracted, run A |
| density, gain four | X = 240, Y = 210 mV | 4/15 ± 0.01 | 0.26563 / 0.26441 / 0.26514 | extracted, run A |
| density at full scale | X = 50, Y = 400 mV | −7/9 ± 0.01 | −0.77713 | extracted, run A |
| density after overload | gain four at 4/3 of full scale, then X = 240, Y = 210 mV | 4/15 ± 0.01 | 0.26502 | extracted, run A |
| supply power | VDD = 1.8 V | ≤ 2 mW | 0.625 mW | extracted, run A |
| start-up | supply ramp, no initial conditions | ≤ 20 µs | 9.9 / 9.9 / 9.9 µs | extracted, run A |
| ratio error at X = Y | 20 mismatch samples a corner | ±0.004 | −0.00102..0.00086 / −0.00104..0.00091 / −0.00115..0.00082 | extracted, run A |
| OTA1 DC gain | | ≥ 66 dB | 101.8 / 105.3 / 91.6 dB | extracted, run A |
| OTA1 phase margin | in its integrator | ≥ 55° | 94.5 / 107.6 / 82.8° | extracted, run A |
| OTA1 input noise | 100 kHz, chopper static (an estimate from .noise) | ≤ 30 nV/√Hz | 20.0 nV/√Hz | extracted, run A |
| SNDR | −6 dBFS sine, gain one, 1 kHz band, 2^17 periods | ≥ 84 dB | 90.57 / 88.18 / 90.99 dB | model, run A |
| SNDR, stretch | the same | ≥ 90 dB | 90.57 / 88.18 / 90.99 dB (missed at ss_cold) | model, run A |
| ripple rise, stretch | 10 mV at 156.25 kHz on X, against no ripple | ≤ 3 dB | 32.35 / 26.44 / 32.75 dB (missed) | model, run A |
| model against transistors | X = 300, Y = 150 mV, gain one, 128 periods after 32 | ±0.005 | 0.00048 / 0.00096 / 0.00192 | model and extracted, run A |
| sequencer bench | around the model, in Icarus | 0 failures, ≥ 1000 checks | 0 failures in 349201 checks | run A |
| sequencer reset | outputs unknown after reset, Icarus | 0 | 0 | run A |
| sequencer, routed | sky130hd, stock OpenROAD flow, 5 % derate | 0 violations, slack ≥ 0 | 0 violations; slack 0.42 ns (slow), 0.12 ns (fast) | run A |

The comparator's own rows, the stability of each amplifier's common-mode loop, the reset and the
feedback-edge rows are in the README's results table.

## Plots

![Model spectrum at the worst corner](datasheet_spectrum.png)

The model's spectrum at the corner with the lowest SNDR (ss_cold), a −6 dBFS sine at gain one over
2^17 periods (run B). The in-band floor is set by the resistors' and OTA1's thermal noise and by
the charge that each chop toggle moves; the second-order shaping rises above 10 kHz.

![Density error against input](datasheet_density_error.png)

Density minus g·(X − Y)/(X + Y) on the model at three corners, X from 50 to 400 mV with
X + Y = 450 mV, at gain one and, where the loop is in range, at gain four (run B; 16384 periods a
point). Every point lies within 3e-4 of ideal; docs/model-records.md holds the table.

![OTA1 loop gain](datasheet_ota1_loop.png)

OTA1's differential loop gain in its integrator, loaded by C1 and the second integrator, with
ota1 extracted (run B, ota1_loop's deck with its curve written out).

![Drawn core](ota1_layout.png)

The drawn core: ota1 with its choppers, chop driver and CMFB, 128.9 × 109.2 µm (`make layout_png`).

## SNDR against level and the dead band

On the model (run B, docs/model-records.md), SNDR at gain one rises from 83.9 / 82.6 / 85.0 dB at
−12 dBFS to 95.5 / 93.4 / 95.1 dB at −1 dBFS. Below −20 dBFS it falls faster than the level
(about 26 dB at −60 dBFS at tt), because the in-band error from the chop charges does not scale
with the signal. A sweep through X = Y at tt (docs/model-deadband.md, `make model_deadband`) shows
the density held within 2e-5 of zero from ratio 0 to 1e-4: a dead band about 1e-4 wide, which
the same sweep without the chop charges does not show.

## The ripple and the two-tap feedback

The 10 mV ripple at 156.25 kHz on X enters the reference, so the bitstream's shaped noise near
fs/8 folds into the band and the in-band floor rises by about 30 dB at every corner. On the
model, feeding half of each feedback unit from the bit four periods earlier, with a direct path
into the second integrator, cancels the fold: −0.4 / 0.8 / 2.3 dB of rise, with SNDR 90.3 / 89.4 /
91.1 dB against 91.6 / 88.4 / 91.2 dB with one tap (run B, docs/model-records.md; the noise seeds
alone move SNDR by about 2 dB). It widens the integrators' swings, to 1.48 V on v1 at −1 dBFS at
ff_hot, where OTA1 still has 83.5 dB of gain at 1.4 V. OTA2 can't swing past about 0.75 to
0.97 V (differential), because the wells of its output short's PMOS devices sit on the outputs,
and the model takes that clamp from its swing bench. The two-tap feedback is not built on
transistors in this release, so the ripple row is printed as
missed: expect the bitstream's in-band floor to rise by about 30 dB when the sensor's excitation
carries a ripple at fs/8, and filter the excitation if your application needs the full SNDR.

At ss_cold the model's SNDR of 88.4 dB misses the 90 dB stretch row. The chop charge that follows
the integrating current costs about 4.6 dB there (93.0 dB without it, in the same records), and the
noise seeds 1 to 6 give 88.4 to 90.6 dB for the same record. That charge grows as the supply
falls (design notes, note 48), so it is set by the chopper's drive at 1.62 V.
