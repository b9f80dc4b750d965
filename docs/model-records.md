# Long records on the model

Written by `make model_records` (tools/model_records.py) from the real-number model with each
corner's parameters from the model bench's own block simulations (ota1 extracted). These runs
are outside CI. Parameter files:

- tt: build/records/sim/spec/model/tt/model.params
- ss_cold: build/records/sim/spec/model/ss_cold/model.params
- ff_hot: build/records/sim/spec/model/ff_hot/model.params

## Density against input (16384 periods a point, 256 left out)

The error is the density minus g(X - Y)/(X + Y); a point misses where it exceeds 0.01, the transistor benches' bar.

| corner | gain | X (mV) | Y (mV) | ideal | density | error | met |
|---|---|---|---|---|---|---|---|
| tt | 1 | 50 | 400.0 | -0.77778 | -0.77765 | +0.00012 | met |
| tt | 1 | 75 | 375.0 | -0.66667 | -0.66667 | +0.00000 | met |
| tt | 1 | 100 | 350.0 | -0.55556 | -0.55556 | +0.00000 | met |
| tt | 1 | 125 | 325.0 | -0.44444 | -0.44444 | +0.00000 | met |
| tt | 1 | 150 | 300.0 | -0.33333 | -0.33321 | +0.00012 | met |
| tt | 1 | 175 | 275.0 | -0.22222 | -0.22235 | -0.00012 | met |
| tt | 1 | 200 | 250.0 | -0.11111 | -0.11124 | -0.00012 | met |
| tt | 1 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| tt | 1 | 250 | 200.0 | 0.11111 | 0.11111 | +0.00000 | met |
| tt | 1 | 275 | 175.0 | 0.22222 | 0.22210 | -0.00012 | met |
| tt | 1 | 300 | 150.0 | 0.33333 | 0.33321 | -0.00012 | met |
| tt | 1 | 325 | 125.0 | 0.44444 | 0.44444 | +0.00000 | met |
| tt | 1 | 350 | 100.0 | 0.55556 | 0.55556 | +0.00000 | met |
| tt | 1 | 375 | 75.0 | 0.66667 | 0.66667 | +0.00000 | met |
| tt | 1 | 400 | 50.0 | 0.77778 | 0.77778 | +0.00000 | met |
| tt | 4 | 175 | 275.0 | -0.88889 | -0.88876 | +0.00012 | met |
| tt | 4 | 200 | 250.0 | -0.44444 | -0.44444 | +0.00000 | met |
| tt | 4 | 210 | 240.0 | -0.26667 | -0.26662 | +0.00005 | met |
| tt | 4 | 215 | 235.0 | -0.17778 | -0.17783 | -0.00005 | met |
| tt | 4 | 220 | 230.0 | -0.08889 | -0.08904 | -0.00015 | met |
| tt | 4 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| tt | 4 | 230 | 220.0 | 0.08889 | 0.08891 | +0.00002 | met |
| tt | 4 | 235 | 215.0 | 0.17778 | 0.17770 | -0.00007 | met |
| tt | 4 | 240 | 210.0 | 0.26667 | 0.26662 | -0.00005 | met |
| tt | 4 | 250 | 200.0 | 0.44444 | 0.44432 | -0.00012 | met |
| tt | 4 | 275 | 175.0 | 0.88889 | 0.88876 | -0.00012 | met |
| ss_cold | 1 | 50 | 400.0 | -0.77778 | -0.77765 | +0.00012 | met |
| ss_cold | 1 | 75 | 375.0 | -0.66667 | -0.66667 | +0.00000 | met |
| ss_cold | 1 | 100 | 350.0 | -0.55556 | -0.55556 | +0.00000 | met |
| ss_cold | 1 | 125 | 325.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ss_cold | 1 | 150 | 300.0 | -0.33333 | -0.33333 | +0.00000 | met |
| ss_cold | 1 | 175 | 275.0 | -0.22222 | -0.22235 | -0.00012 | met |
| ss_cold | 1 | 200 | 250.0 | -0.11111 | -0.11124 | -0.00012 | met |
| ss_cold | 1 | 225 | 225.0 | 0.00000 | -0.00012 | -0.00012 | met |
| ss_cold | 1 | 250 | 200.0 | 0.11111 | 0.11111 | +0.00000 | met |
| ss_cold | 1 | 275 | 175.0 | 0.22222 | 0.22210 | -0.00012 | met |
| ss_cold | 1 | 300 | 150.0 | 0.33333 | 0.33333 | +0.00000 | met |
| ss_cold | 1 | 325 | 125.0 | 0.44444 | 0.44444 | +0.00000 | met |
| ss_cold | 1 | 350 | 100.0 | 0.55556 | 0.55556 | +0.00000 | met |
| ss_cold | 1 | 375 | 75.0 | 0.66667 | 0.66667 | +0.00000 | met |
| ss_cold | 1 | 400 | 50.0 | 0.77778 | 0.77765 | -0.00012 | met |
| ss_cold | 4 | 175 | 275.0 | -0.88889 | -0.88876 | +0.00012 | met |
| ss_cold | 4 | 200 | 250.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ss_cold | 4 | 210 | 240.0 | -0.26667 | -0.26674 | -0.00007 | met |
| ss_cold | 4 | 215 | 235.0 | -0.17778 | -0.17783 | -0.00005 | met |
| ss_cold | 4 | 220 | 230.0 | -0.08889 | -0.08891 | -0.00002 | met |
| ss_cold | 4 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| ss_cold | 4 | 230 | 220.0 | 0.08889 | 0.08891 | +0.00002 | met |
| ss_cold | 4 | 235 | 215.0 | 0.17778 | 0.17770 | -0.00007 | met |
| ss_cold | 4 | 240 | 210.0 | 0.26667 | 0.26662 | -0.00005 | met |
| ss_cold | 4 | 250 | 200.0 | 0.44444 | 0.44444 | +0.00000 | met |
| ss_cold | 4 | 275 | 175.0 | 0.88889 | 0.88876 | -0.00012 | met |
| ff_hot | 1 | 50 | 400.0 | -0.77778 | -0.77765 | +0.00012 | met |
| ff_hot | 1 | 75 | 375.0 | -0.66667 | -0.66654 | +0.00012 | met |
| ff_hot | 1 | 100 | 350.0 | -0.55556 | -0.55556 | +0.00000 | met |
| ff_hot | 1 | 125 | 325.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ff_hot | 1 | 150 | 300.0 | -0.33333 | -0.33321 | +0.00012 | met |
| ff_hot | 1 | 175 | 275.0 | -0.22222 | -0.22210 | +0.00012 | met |
| ff_hot | 1 | 200 | 250.0 | -0.11111 | -0.11099 | +0.00012 | met |
| ff_hot | 1 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| ff_hot | 1 | 250 | 200.0 | 0.11111 | 0.11111 | +0.00000 | met |
| ff_hot | 1 | 275 | 175.0 | 0.22222 | 0.22222 | +0.00000 | met |
| ff_hot | 1 | 300 | 150.0 | 0.33333 | 0.33321 | -0.00012 | met |
| ff_hot | 1 | 325 | 125.0 | 0.44444 | 0.44432 | -0.00012 | met |
| ff_hot | 1 | 350 | 100.0 | 0.55556 | 0.55543 | -0.00012 | met |
| ff_hot | 1 | 375 | 75.0 | 0.66667 | 0.66654 | -0.00012 | met |
| ff_hot | 1 | 400 | 50.0 | 0.77778 | 0.77765 | -0.00012 | met |
| ff_hot | 4 | 175 | 275.0 | -0.88889 | -0.88876 | +0.00012 | met |
| ff_hot | 4 | 200 | 250.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ff_hot | 4 | 210 | 240.0 | -0.26667 | -0.26674 | -0.00007 | met |
| ff_hot | 4 | 215 | 235.0 | -0.17778 | -0.17770 | +0.00007 | met |
| ff_hot | 4 | 220 | 230.0 | -0.08889 | -0.08891 | -0.00002 | met |
| ff_hot | 4 | 225 | 225.0 | 0.00000 | -0.00012 | -0.00012 | met |
| ff_hot | 4 | 230 | 220.0 | 0.08889 | 0.08891 | +0.00002 | met |
| ff_hot | 4 | 235 | 215.0 | 0.17778 | 0.17770 | -0.00007 | met |
| ff_hot | 4 | 240 | 210.0 | 0.26667 | 0.26662 | -0.00005 | met |
| ff_hot | 4 | 250 | 200.0 | 0.44444 | 0.44432 | -0.00012 | met |
| ff_hot | 4 | 275 | 175.0 | 0.88889 | 0.88876 | -0.00012 | met |

## SNDR against level (gain one, 1 kHz band, 131072 periods a record)

The last column is the in-band noise and distortion referred to X - Y (X + Y = 450 mV):
the sine's rms X - Y divided by its SNDR.

| corner | level (dBFS) | SNDR (dB) | noise referred to X - Y (uV rms) |
|---|---|---|---|
| tt | -80 | 18.8 | 3.67 |
| tt | -60 | 26.9 | 14.43 |
| tt | -40 | 57.0 | 4.51 |
| tt | -30 | 67.8 | 4.11 |
| tt | -20 | 75.4 | 5.42 |
| tt | -12 | 85.3 | 4.32 |
| tt | -9 | 87.3 | 4.87 |
| tt | -6 | 91.8 | 4.08 |
| tt | -4 | 91.8 | 5.13 |
| tt | -3 | 93.7 | 4.64 |
| tt | -2 | 94.6 | 4.72 |
| tt | -1 | 94.5 | 5.33 |
| ss_cold | -80 | 19.6 | 3.34 |
| ss_cold | -60 | 28.5 | 11.90 |
| ss_cold | -40 | 54.4 | 6.05 |
| ss_cold | -30 | 67.0 | 4.50 |
| ss_cold | -20 | 71.1 | 8.84 |
| ss_cold | -12 | 82.0 | 6.31 |
| ss_cold | -9 | 86.5 | 5.33 |
| ss_cold | -6 | 87.9 | 6.44 |
| ss_cold | -4 | 89.3 | 6.89 |
| ss_cold | -3 | 92.5 | 5.32 |
| ss_cold | -2 | 91.0 | 7.13 |
| ss_cold | -1 | 94.9 | 5.11 |
| ff_hot | -80 | 16.7 | 4.67 |
| ff_hot | -60 | 35.1 | 5.62 |
| ff_hot | -40 | 57.6 | 4.19 |
| ff_hot | -30 | 67.0 | 4.49 |
| ff_hot | -20 | 77.2 | 4.39 |
| ff_hot | -12 | 85.1 | 4.43 |
| ff_hot | -9 | 88.1 | 4.44 |
| ff_hot | -6 | 90.9 | 4.53 |
| ff_hot | -4 | 93.0 | 4.48 |
| ff_hot | -3 | 93.5 | 4.75 |
| ff_hot | -2 | 95.0 | 4.50 |
| ff_hot | -1 | 95.7 | 4.66 |

## Gain four (131072 periods a record)

A sine at -6 dBFS of gain four's full scale (-18.04 dBFS of gain one's), X + Y = 450 mV.

| corner | SNDR (dB) | noise referred to X - Y (uV rms) |
|---|---|---|
| tt | 84.8 | 2.29 |
| ss_cold | 84.9 | 2.27 |
| ff_hot | 84.3 | 2.44 |

## Two-tap feedback (131072 periods a record)

One tap is the circuit as built; two taps feed half of each feedback unit from the bit
four periods earlier, with the direct path into the second integrator (model/loop.sv,
+twotap=1). The ripple rise is the in-band floor with the 10 mV ripple on X over the
floor without it; the peaks are of the differential integrator outputs after the first
1024 periods. Each OTA's gain falls with its swing as in the table below.

| corner | taps | level (dBFS) | SNDR (dB) | ripple rise (dB) | peak v1 (V) | peak v2 (V) |
|---|---|---|---|---|---|---|
| tt | 1 | -6 | 91.8 | 33.4 | 0.57 | 0.39 |
| tt | 1 | -1 | 94.5 |  | 0.57 | 0.69 |
| tt | 2 | -6 | 90.4 | 1.2 | 0.69 | 0.66 |
| tt | 2 | -1 | 95.7 |  | 1.15 | 1.06 |
| ss_cold | 1 | -6 | 87.9 | 26.5 | 0.45 | 0.27 |
| ss_cold | 1 | -1 | 94.9 |  | 0.44 | 0.47 |
| ss_cold | 2 | -6 | 87.9 | -1.7 | 0.56 | 0.44 |
| ss_cold | 2 | -1 | 95.0 |  | 0.87 | 0.68 |
| ff_hot | 1 | -6 | 90.9 | 33.1 | 0.80 | 0.61 |
| ff_hot | 1 | -1 | 95.7 |  | 0.79 | 1.06 |
| ff_hot | 2 | -6 | 90.5 | 0.7 | 0.93 | 1.02 |
| ff_hot | 2 | -1 | 95.0 |  | 1.48 | 1.57 |

## OTA gains against swing

DC gain in dB at each differential output swing, from the model bench's ota1_swing and
ota2_swing runs in each parameter file. 0 dB marks a swing that the bench could not hold,
which the model takes as saturated.

| corner | OTA | 0 V | 0.4 V | 0.7 V | 1 V | 1.2 V | 1.4 V | 1.6 V |
|---|---|---|---|---|---|---|---|---|
| tt | OTA1 | 101.8 | 101.6 | 101.3 | 100.3 | 97.6 | 83.3 | 12.4 |
| tt | OTA2 | 44.3 | 43.9 | 42.5 | 39.1 | 33.9 | 22.8 | 0.0 |
| ss_cold | OTA1 | 105.1 | 105.0 | 104.5 | 102.4 | 91.6 | 58.0 | 0.0 |
| ss_cold | OTA2 | 45.4 | 45.1 | 43.4 | 37.7 | 27.4 | 0.0 | 0.0 |
| ff_hot | OTA1 | 91.6 | 91.4 | 91.1 | 90.3 | 89.0 | 83.5 | 63.6 |
| ff_hot | OTA2 | 42.7 | 42.3 | 41.1 | 38.7 | 36.1 | 28.7 | 0.0 |

## Budget at -6 dBFS (131072 periods a record)

SNDR at gain one with one term of the parameter file removed at a time (one tap).

| corner | term removed | SNDR (dB) |
|---|---|---|
| tt | nothing | 91.8 |
| ss_cold | nothing | 87.9 |
| ff_hot | nothing | 90.9 |
| tt | resistor thermal noise | 90.6 |
| tt | OTA1 thermal noise | 91.2 |
| tt | OTA1 unchopped 1/f noise | 91.2 |
| tt | chop charge that follows the current | 92.4 |
| tt | chop charge per toggle at fixed v1 | 90.8 |
| tt | OTA gains falling with swing | 90.4 |
| ss_cold | resistor thermal noise | 89.2 |
| ss_cold | OTA1 thermal noise | 86.8 |
| ss_cold | OTA1 unchopped 1/f noise | 88.6 |
| ss_cold | chop charge that follows the current | 93.3 |
| ss_cold | chop charge per toggle at fixed v1 | 85.3 |
| ss_cold | OTA gains falling with swing | 87.9 |
| ff_hot | resistor thermal noise | 92.4 |
| ff_hot | OTA1 thermal noise | 91.7 |
| ff_hot | OTA1 unchopped 1/f noise | 92.0 |
| ff_hot | chop charge that follows the current | 91.2 |
| ff_hot | chop charge per toggle at fixed v1 | 91.2 |
| ff_hot | OTA gains falling with swing | 91.0 |

## Edge charge of the worst mismatch sample (-6 dBFS, gain one, 131072 periods a record)

The mismatch samples of fbsw_edge run at typical only (fbsw_edge_sample, 20 samples at tt).
The sample with the largest |e| (tt_sample_5, e = -2.052e-04) stands in for every corner:
its e replaces each corner's e_edge, and e_chop moves with it, so the chop charge that
follows the current stays the corner's own. Chop toggles in the loop and the part of e
that ota1's input offset brings flips with it, so this is the loop with that part unchopped.

| corner | e_edge of the corner | SNDR (dB) | e of the worst sample | SNDR (dB) |
|---|---|---|---|---|
| tt | 6.64e-09 | 91.8 | -2.05e-04 | 89.5 |
| ss_cold | -3.76e-08 | 87.9 | -2.05e-04 | 85.9 |
| ff_hot | 3.62e-07 | 90.9 | -2.05e-04 | 90.1 |

## Spread over the noise seeds (-6 dBFS, gain one, 131072 periods a record)

The model bench and the tables above use seed 1.

| corner | seed 1 | 2 | 3 | 4 | 5 | 6 | lowest | highest |
|---|---|---|---|---|---|---|---|---|
| tt | 91.8 | 92.0 | 91.6 | 92.3 | 90.7 | 91.4 | 90.7 | 92.3 |
| ss_cold | 87.9 | 90.4 | 87.7 | 88.1 | 88.3 | 89.8 | 87.7 | 90.4 |
| ff_hot | 90.9 | 93.8 | 91.7 | 92.2 | 91.4 | 92.5 | 90.9 | 93.8 |
