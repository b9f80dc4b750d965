# cascaderatio datasheet

cascaderatio is a ratiometric, second-order, continuous-time delta-sigma modulator in SKY130. It
takes two sensor channels X and Y that move in opposite directions between 50 and 400 mV, each
differential around 0.6 V, and gives a 1.25 MHz bitstream whose mean is g·(X − Y)/(X + Y), with
g = 1 or 4, set by the range_in pin or chosen by the logic itself. Because X + Y is the
reference, a drift of the sensor's excitation cancels. The first integrator's OTA is chopped under control of the bitstream, so that
each feedback polarity sees both chop phases equally often, and a SystemVerilog sequencer times
the loop from a 20 MHz clock. The oversampling ratio is 625 for a 1 kHz band. A sinc3 decimator
turns the bitstream into ratio words at 10 kS/s or 2 kS/s, and an automatic range selection can
choose the gain from the bits.

## Pins

| pin | direction | function |
|---|---|---|
| Xp, Xn | analog in | channel X, Xp − Xn = X, common mode 0.6 V; each pin sinks or sources X/2 over 50 kΩ (gain one) |
| Yp, Yn | analog in | channel Y, the same |
| range_in | digital in | the gain while auto_range is 0 (0: gain one, 1: gain four) |
| auto_range | digital in | 1: the logic chooses the gain from the bits |
| dwell[1:0] | digital in | quiet frames of 64 periods before the gain rises, less one (0 to 3 for 1 to 4 frames) |
| rate | digital in | 0: words at 10 kS/s (R = 125), 1: words at 2 kS/s (R = 625) |
| ibias | current in | 10 µA into the IP from VDD |
| clk20 | digital in | 20 MHz clock, 50 % duty cycle |
| rst_n | digital in | asynchronous reset, active low |
| bs | digital out | bitstream, 1 counts as +1 and 0 as −1 |
| bs_strobe | digital out | rises once a period when bs is valid (ticks 2 to 9 of 16) |
| range_out | digital out | the gain in force (it also drives the input network's range switches) |
| word[28:0] | digital out | decimator output, two's complement, density = word/R³ |
| word_valid | digital out | high for one clk20 period when a new word is out |
| word_range | digital out | the gain that the word was taken at |
| word_ok | digital out | 0 for the 3 words after a reset, a gain change or a rate change |
| VDD, VSS | supply | 1.62 to 1.98 V |

The sequencer's other outputs (clk_cmp, fb, fb_n, chop, rst_int) and the comparator's cmp are
internal nets between the logic and the analog blocks; docs/interfaces.md lists them. The static
pins (range_in, auto_range, dwell, rate) are sampled by clk20 and are meant to be set before rst_n
is released.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | −40 °C | 27 °C | 105 °C |
| X, Y | 50 mV | | 400 mV |
| source resistance per pin | | 1 kΩ | |
| clk20 | | 20 MHz | |
| clk20 duty cycle | | 50 % | |
| ibias | | 10 µA | |

## Using the IP

Bring the supply up with rst_n low and hold it low for at least 1 µs after VDD has passed 90 % of
its final value, then release it away from a rising edge of clk20. The benches release it mid-way
between two edges, because a release on an edge lets the sequencer start one clock early or late.
The sequencer synchronises the release in two flip-flops, so period 0 starts at the third rising
edge after it. It holds both integrators in reset for periods 0 to 3 and lets them go at tick 1
of period 4, 3.25 µs after period 0 starts. The first bs_strobe follows 50 ns later. The first
bit is decided while the integrators are still in reset, and the integrators start from zero. Read
bs at each rising edge of bs_strobe, or read the decimator's words, described below.

Choose gain one when |X − Y| can reach more than a quarter of X + Y, or set auto_range and let
the logic choose. Gain four multiplies
X − Y by four against the same reference and is for small differences: the loop's input must stay
within about ±0.9 of full scale, so 4·|X − Y| ≤ 0.9·(X + Y). Beyond that the loop saturates, and it
recovers without a reset once the input is back in range (see the electrical table).

The bitstream's mean is the ratio. At X + Y = 450 mV, with the sensor's 10 mV ripple at fs/8 on
X, a sinc2 filter over 256 periods gives the density within the table's 0.01 bar, and a longer
decimator reaches the model's SNDR. The ripple also moves the density, by more as X + Y falls: at
X = 60 mV, Y = 50 mV and gain four the density fails the 0.01 bar at ss_cold. Near X = Y the model
shows a narrow dead band, described below.

## Digital interface

The sequencer divides clk20 by 16 into the 800 ns conversion period. Each period has 16 ticks of
50 ns, and tick 0 starts at a rising edge of clk20. Every output of the sequencer leaves a rising
edge of clk20, and no logic uses the falling edge.

| event | tick | time after tick 0 |
|---|---|---|
| clk_cmp rises, the comparator decides on v2 | 0 | 0 |
| bs, fb, fb_n and chop take the decision | 1 | 50 ns |
| bs_strobe rises | 2 | 100 ns |
| bs_strobe falls | 10 | 500 ns |
| bs changes for the next period | 1 of the next period | 850 ns |

bs is therefore stable 50 ns before the strobe's rising edge and 350 ns after its falling edge.
The bit on bs is the comparator's decision at tick 0 of the same period, and the feedback takes it
at the same tick, so the loop's own delay is 50 ns of the period. The input reaches v2 through the
two continuous-time integrators, and their group delay in band was not measured separately.

The clock was simulated at 20 MHz with a 50 % duty cycle only, in every transistor bench and in
the stock flow's timing. The integrators' scale (R·C against the 800 ns period) is set for that
frequency.

## Decimator

The decimator is a sinc3 filter (three integrators at the bit rate on ±1 bits, decimation by R,
three combs) with 29-bit registers in wrap-around arithmetic. Each word is the sinc3-weighted sum
of the last 3R − 2 bits, so the density is word/R³ and a full-scale input gives ±R³. The rate pin
chooses R.

| rate | R | word rate | full scale (R³) | droop | group delay | use |
|---|---|---|---|---|---|---|
| 0 | 125 | 10 kS/s | 1,953,125 | −0.43 dB at 1 kHz | 186 periods (0.149 ms) | the 1 kHz band |
| 1 | 625 | 2 kS/s | 244,140,625 | −3.0 dB at 524 Hz, −9.3 dB at 900 Hz | 936 periods (0.749 ms) | a band of about 400 Hz |

At R = 125 the first image band, around 9 kHz, lies 58 dB down. At R = 625 the words come at
exactly the 1 kHz band's Nyquist rate, so a tone above 1 kHz folds back into the band, and this
rate serves only a band of about 400 Hz, which the pulse waveform of tonometry lies well inside.
Take the SNDR in the 1 kHz band at R = 125.

The word that completes at the R-th bit since the last word is written at tick 3 of that period
(150 ns after tick 0), and word_valid is high from tick 3 to tick 4. word and word_range then hold
until the next word. word_ok is 0 for the 3 words that follow a reset, a change of range_out or a
change of rate, because those words hold bits from before the change or from before the reset.
Discard them. A rate change restarts the count of bits to the next word.

![Sinc3 response at both rates](datasheet_sinc3.png)

The response at both rates, computed from the filter's transfer function.

## Automatic range

With auto_range = 1 the logic chooses the gain from the bits, and after a reset it starts at
gain one. It counts w, the number of ones minus the number of zeros in 64 bits, so the density is
about w/64 at the gain in force.

| at | window | rule | after |
|---|---|---|---|
| gain four | the last 64 bits, every period | \|w\| ≥ 56 drops to gain one | at most 64 periods after a step to 4/3 of full scale |
| gain one | fixed frames of 64 bits | dwell + 1 frames in a row with \|w\| ≤ 9 raise to gain four | 64 periods after the reset for dwell = 0 |

The frames restart at a reset, at every gain change and when auto_range is set. A decision takes
effect at tick 1 of the next period, together with fb, on range_out and on the input network. The
integrators are not reset and the chop state is untouched, so the loop settles within a few
periods, and the words that straddle the change are flagged. Because the window quantises the
ratio in steps of 2/64, the thresholds leave a gap: the gain rises only for |ratio| below about
0.17 (at most 0.56 of full scale at gain four) and drops only for |ratio| above about 0.21, so no
input between them makes the gain chatter. With auto_range = 0, range_out follows range_in at each tick 1 and
nothing else changes.

| figure | value | source |
|---|---|---|
| rise after the reset, X = 240, Y = 210 mV, one frame | 64 / 64 / 64 periods (≤ 65) | extracted, run D (mod_auto) |
| density at gain four after the rise, 128 periods after 32 | 0.26490 / 0.26490 / 0.26635 (4/15 ± 0.01) | extracted, run D |
| drop after a step to X = 300, Y = 150 mV (4/3 of full scale at gain four) | 53.6 / 53.6 / 54.6 periods (≤ 64) | extracted, run D |
| density at gain one after the drop, 128 periods after 32 | 0.33317 / 0.33221 / 0.33654 (1/3 ± 0.01) | extracted, run D |
| comparator decisions against the sign of v2 (\|v2\| > 12 mV) over the 460 periods | 0 / 0 / 0 | extracted, run D |
| drop after a step to 4/3 of full scale at eight phases of a frame | 50 to 55 periods | model, run E |
| the same, each phase of a frame twice | 51 to 57 periods | model and RTL, run D (seq_bench) |
| gain changes on slow ramps through both thresholds | one a crossing, no chatter: drops at a ratio of 0.210 to 0.212, rises at 0.126 to 0.163 | model, run E (12 ramps) |

The rows of mod_auto are set at typical alone; run D also ran it at ss_cold and ff_hot, and every
figure there is inside the same limits. The drop takes longer than the 47 periods that a sum
rising by one each period would give, because each one that enters the window raises the sum only
where the bit that leaves was a zero (design notes, note 63).

## Electrical characteristics

Each cell gives tt / ss_cold / ff_hot (tt: typical, 1.8 V, 27 °C; ss_cold: slow, 1.62 V,
−40 °C; ff_hot: fast, 1.98 V, 105 °C); a single figure is taken at typical alone. The source
column says whether a figure comes from the model, the schematic or the extracted layout of ota1
(every other cell is its schematic), and which run gave it:

- run A: the whole run of .ci/run on a clean clone of commit 5060cbc on 2026-12-24 (`make test`,
  which ends with `signoff run` on both configurations: transistors with ota1 extracted, the model
  bench and the agreement bench at three corners, the sequencer's bench and its stock flow).
  signoff's report labels these rows "met on the schematic", because the configuration is of kind
  models. The decks held the project's extracted ota1 all the same.
- run B: `make datasheet` on a built tree of the same commit (the model bench at three corners,
  its parameters from its own block simulations with ota1 extracted, each OTA's gain against swing
  among them; fbsw_edge_sample's 20 mismatch samples; the long records of docs/model-records.md;
  OTA1's loop curves). Its model bench gave the same parameters and SNDR as run A's.
- run D: `signoff sim signoff/cascaderatio.toml mod_auto model decim_bench seq_bench seq_flow
  --corner tt,ss_cold,ff_hot` on a built tree of commit da87b50, the logic top with the decimator
  and the automatic range. Its model bench printed the same SNDR and ripple figures as run A's.
  The logic's command benches were run again at tt alone, because their three corners' runs had
  shared one build folder and overwritten each other's files.
- run E: `make datasheet` on a built tree of the same commit as run D. Its records equal run B's in every
  earlier table, and add the words and the automatic range.
- run G: `signoff sim signoff/cascaderatio.toml seq_flow seq_bench decim_bench --corner tt` on
  the tree committed as e55b8b7, whose decim.sv names a change of gain or rate once. The logic
  benches printed run D's figures again; the routed netlist changed, so the flow's figures are
  run G's.

| parameter | condition | limit | value | source |
|---|---|---|---|---|
| density, gain one | X = 300, Y = 150 mV | 1/3 ± 0.01 | 0.33285 / 0.33273 / 0.33261 | extracted, run A |
| density, gain four | X = 240, Y = 210 mV | 4/15 ± 0.01 | 0.26490 / 0.26441 / 0.26635 | extracted, run A |
| density at full scale | X = 50, Y = 400 mV | −7/9 ± 0.01 | −0.77713 | extracted, run A |
| density after overload | gain four at 4/3 of full scale, then X = 240, Y = 210 mV | 4/15 ± 0.01 | 0.26538 | extracted, run A |
| supply power | X = 300, Y = 150 mV, gain one; analog blocks and ibias; the logic's power was not simulated | ≤ 2 mW at 1.8 V | 0.625 / 0.542 / 0.711 mW | extracted, run A |
| input current, Xp and Xn | X = 300, Y = 150 mV, gain one | | ±5.68 / ±5.18 / ±6.28 µA | extracted, run A |
| input current, Yp and Yn | X = 300, Y = 150 mV, gain one | | ±2.82 / ±2.57 / ±3.11 µA | extracted, run A |
| input current, Xp and Xn | X = 240, Y = 210 mV, gain four | | ±10.77 / ±9.87 / ±11.85 µA | extracted, run A |
| input current, Yp and Yn | X = 240, Y = 210 mV, gain four | | ±9.41 / ±8.63 / ±10.36 µA | extracted, run A |
| start-up | supply ramp, rst_n 1 µs after 90 % | ≤ 20 µs | 5.1 / 5.1 / 5.1 µs | extracted, run A |
| output common modes after start-up | out1 against vcm1, out2 against vcm2 | ≤ 25 mV | 7.2 / 14.4 / 2.6 mV, 3.4 / 7.3 / 0.3 mV | extracted, run A |
| converting after start-up | mean of the 31 bits after 8 periods | 1/3 ± 0.05 | 0.35484 / 0.35484 / 0.35484 | extracted, run A |
| ratio error at X = Y | 20 mismatch samples a corner | ±0.004 | −0.00107..0.00119 / −0.00095..0.00121 / −0.00129..0.00124 | extracted, run A |
| OTA1 DC gain | | ≥ 66 dB | 101.8 / 105.1 / 91.6 dB | extracted, run A |
| OTA1 phase margin | in its integrator | ≥ 55° | 94.5 / 107.6 / 82.8° | extracted, run A |
| OTA1 input noise | 100 kHz, chopper static (an estimate from .noise) | ≤ 30 nV/√Hz | 20.0 nV/√Hz | extracted, run A |
| comparator threshold | 20 mismatch samples at tt | ±10 mV | −7.61..3.56 mV | schematic, run A |
| SNDR | −6 dBFS sine, gain one, 1 kHz band, 2^17 periods | ≥ 84 dB | 91.84 / 87.88 / 90.94 dB | model, run A |
| SNDR, stretch | the same | ≥ 90 dB | 91.84 / 87.88 / 90.94 dB (missed at ss_cold) | model, run A |
| ripple rise, stretch | 10 mV at 156.25 kHz on X, against no ripple | ≤ 3 dB | 33.37 / 26.49 / 33.15 dB (missed) | model, run A |
| noise referred to X − Y | −6 dBFS sine, gain one, X + Y = 450 mV, 1 kHz band | | 4.1 / 6.4 / 4.5 µV rms | model, run B |
| noise referred to X − Y | −6 dBFS of gain four's full scale, gain four | | 2.3 / 2.3 / 2.4 µV rms | model, run B |
| model against transistors | X = 300, Y = 150 mV, gain one, 128 periods after 32 | ±0.005 | 0.00048 / 0.00048 / 0.00192 | model and extracted, run A |
| SNDR of the words | R = 125, −6 dBFS sine, gain one, 1 kHz band | ≥ 84 dB | 91.97 / 87.97 / 91.04 dB | model, run D |
| logic bench | every output of the logic top around the model, automatic range included; Icarus and Verilator | 0 failures, ≥ 1000 checks | 0 failures in 17,596,990 checks | run D |
| decimator bench | every word against a direct sinc3 convolution, both rates, Icarus | 0 failures, ≥ 4000 checks | 0 failures in 21,347 checks | run D |
| logic reset | outputs unknown after reset, Icarus | 0 | 0 | run D |
| logic, routed | sky130hd, stock OpenROAD flow, 5 % derate | 0 violations, slack ≥ 0 | 0 violations; slack 0.599 ns (slow), 0.142 ns (fast) | run G |

Each input current is the pin's mean current into the IP over mod_g1's or mod_g4's measured
window (256 periods), with the feedback's switched load. The two pins of a channel carry equal and
opposite currents within 0.05 %, so the table gives the positive pin's sign first (current into
Xp and Yp). The current follows X and Y over the input and feedback resistors, whose value moves
with the corner. The noise is the in-band noise and distortion of the model's −6 dBFS sine, its
rms X − Y over its SNDR. At smaller levels the chop charges leave a floor that does not fall with
the signal, so the noise referred to X − Y grows there (see below).

The comparator's own rows, the stability of each amplifier's common-mode loop, the reset and the
feedback-edge rows are in the README's results table.

## Area

| block | area | source |
|---|---|---|
| ota1 with its choppers, chop driver and CMFB | 128.9 × 109.2 µm (14072 µm²) | drawn, run A (signoff's area figure) |
| logic (sequencer, decimator, automatic range) | core of 52,866 µm², holding 2828 cells of 24,550 µm² (688 of them tap cells) | stock flow, sky130hd, run G |
| MIM capacitors outside ota1 (C1, C2, the bias cell's and OTA2's) | 39,700 µm² of plate | the schematics' MIM units |
| the rest | not drawn | |

The other blocks are not drawn yet, so the IP has no total area. The MIM plates can sit over
devices in the layout, so their area is no lower bound for the cell.

## Plots

Each plot names its run in its lower right corner.

![Model spectrum at the worst corner](datasheet_spectrum.png)

The model's spectrum at the corner with the lowest SNDR (ss_cold), a −6 dBFS sine at gain one over
2^17 periods (run E). The in-band floor is set by the resistors' and OTA1's thermal noise and by
the charge that each chop toggle moves. The second-order shaping rises above 10 kHz.

![Density error against input](datasheet_density_error.png)

Density minus g·(X − Y)/(X + Y) on the model at three corners, X from 50 to 400 mV with
X + Y = 450 mV, at gain one and, where the loop is in range, at gain four (run E, 16384 periods a
point). The axis spans ±1e-3, a tenth of the 0.01 bar. Every one of the 78 points lies within
1.5e-4 of ideal, and docs/model-records.md holds the table.

![OTA1 loop gain](datasheet_ota1_loop.png)

OTA1's differential loop gain in its integrator, loaded by C1 and the second integrator, with
ota1 extracted (run E, ota1_loop's deck with its curve written out). The dots mark the crossover,
17.7 / 22.3 / 15.5 MHz, and the phase margin there, 94.5 / 107.6 / 82.8°.

![Drawn core](ota1_layout.png)

The drawn core: ota1 with its choppers, chop driver and CMFB, 128.9 × 109.2 µm (`make layout_png`
on commit 5060cbc).

## SNDR against level and the dead band

On the model (run E, docs/model-records.md, whose earlier tables equal run B's), SNDR at gain
one rises from 85.3 / 82.0 / 85.1 dB at −12 dBFS to 94.5 / 94.9 / 95.7 dB at −1 dBFS. Referred to X − Y at X + Y = 450 mV, the in-band
noise and distortion is 4 to 9 µV rms from −40 to −1 dBFS at every corner. At −60 dBFS it rises to
14.4 / 11.9 / 5.6 µV rms, because the in-band error from the chop charges does not scale with the
signal. At gain four the −6 dBFS sine of its own full scale gives 84.8 / 84.9 / 84.3 dB, or
2.3 / 2.3 / 2.4 µV rms referred to X − Y. The decimator's words at R = 125, read from the same runs,
give 0.0 to 0.2 dB more than the bits at every level and corner.

A sweep through X = Y at tt on run B's parameters (docs/model-deadband.md, `make model_deadband`)
shows the density held within 2e-5 of zero from ratio 0 to 1e-4, a dead band at least 1e-4 wide.
The same sweep without the chop charges shows none.

## The ripple and the two-tap feedback

The 10 mV ripple at 156.25 kHz on X enters the reference, so the bitstream's shaped noise near
fs/8 folds into the band and the in-band floor rises by 33.4 / 26.5 / 33.1 dB (run A). On the
model, feeding half of each feedback unit from the bit four periods earlier, with a direct path
into the second integrator, cancels the fold: 1.2 / −1.7 / 0.7 dB of rise, with SNDR 90.4 / 87.9 /
90.5 dB against 91.8 / 87.9 / 90.9 dB with one tap (run B, docs/model-records.md). The noise seeds
alone move SNDR by up to 2.9 dB. The two-tap loop widens the integrators' swings, to 1.48 V on v1
and 1.57 V on v2 at −1 dBFS at ff_hot, where OTA1 still has 83.5 dB of gain at 1.4 V and OTA2 has
none left at 1.6 V. The model takes both OTAs' gain against swing from their swing benches. The
two-tap feedback is not built on transistors in this release, so the ripple row is printed as
missed. Expect the bitstream's in-band floor to rise by about 30 dB when the sensor's excitation
carries a ripple at fs/8, and filter the excitation if your application needs the full SNDR.

At ss_cold the model's SNDR of 87.9 dB misses the 90 dB stretch row. The chop charge that follows
the integrating current costs about 5.4 dB there (93.3 dB without it, in the same records), and
the noise seeds 1 to 6 give 87.7 to 90.4 dB for the same record. That charge is set by how fast
the drawn core's phase buffers drive their wiring at 1.62 V (design notes, note 58).
