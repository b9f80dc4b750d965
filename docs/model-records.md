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
| tt | 1 | 200 | 250.0 | -0.11111 | -0.11111 | +0.00000 | met |
| tt | 1 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| tt | 1 | 250 | 200.0 | 0.11111 | 0.11111 | +0.00000 | met |
| tt | 1 | 275 | 175.0 | 0.22222 | 0.22222 | +0.00000 | met |
| tt | 1 | 300 | 150.0 | 0.33333 | 0.33321 | -0.00012 | met |
| tt | 1 | 325 | 125.0 | 0.44444 | 0.44444 | +0.00000 | met |
| tt | 1 | 350 | 100.0 | 0.55556 | 0.55556 | +0.00000 | met |
| tt | 1 | 375 | 75.0 | 0.66667 | 0.66667 | +0.00000 | met |
| tt | 1 | 400 | 50.0 | 0.77778 | 0.77765 | -0.00012 | met |
| tt | 4 | 175 | 275.0 | -0.88889 | -0.88876 | +0.00012 | met |
| tt | 4 | 200 | 250.0 | -0.44444 | -0.44444 | +0.00000 | met |
| tt | 4 | 210 | 240.0 | -0.26667 | -0.26662 | +0.00005 | met |
| tt | 4 | 215 | 235.0 | -0.17778 | -0.17770 | +0.00007 | met |
| tt | 4 | 220 | 230.0 | -0.08889 | -0.08904 | -0.00015 | met |
| tt | 4 | 225 | 225.0 | 0.00000 | -0.00012 | -0.00012 | met |
| tt | 4 | 230 | 220.0 | 0.08889 | 0.08879 | -0.00010 | met |
| tt | 4 | 235 | 215.0 | 0.17778 | 0.17770 | -0.00007 | met |
| tt | 4 | 240 | 210.0 | 0.26667 | 0.26662 | -0.00005 | met |
| tt | 4 | 250 | 200.0 | 0.44444 | 0.44444 | +0.00000 | met |
| tt | 4 | 275 | 175.0 | 0.88889 | 0.88876 | -0.00012 | met |
| ss_cold | 1 | 50 | 400.0 | -0.77778 | -0.77765 | +0.00012 | met |
| ss_cold | 1 | 75 | 375.0 | -0.66667 | -0.66667 | +0.00000 | met |
| ss_cold | 1 | 100 | 350.0 | -0.55556 | -0.55556 | +0.00000 | met |
| ss_cold | 1 | 125 | 325.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ss_cold | 1 | 150 | 300.0 | -0.33333 | -0.33333 | +0.00000 | met |
| ss_cold | 1 | 175 | 275.0 | -0.22222 | -0.22235 | -0.00012 | met |
| ss_cold | 1 | 200 | 250.0 | -0.11111 | -0.11111 | +0.00000 | met |
| ss_cold | 1 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| ss_cold | 1 | 250 | 200.0 | 0.11111 | 0.11111 | +0.00000 | met |
| ss_cold | 1 | 275 | 175.0 | 0.22222 | 0.22210 | -0.00012 | met |
| ss_cold | 1 | 300 | 150.0 | 0.33333 | 0.33333 | +0.00000 | met |
| ss_cold | 1 | 325 | 125.0 | 0.44444 | 0.44444 | +0.00000 | met |
| ss_cold | 1 | 350 | 100.0 | 0.55556 | 0.55556 | +0.00000 | met |
| ss_cold | 1 | 375 | 75.0 | 0.66667 | 0.66667 | +0.00000 | met |
| ss_cold | 1 | 400 | 50.0 | 0.77778 | 0.77778 | +0.00000 | met |
| ss_cold | 4 | 175 | 275.0 | -0.88889 | -0.88876 | +0.00012 | met |
| ss_cold | 4 | 200 | 250.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ss_cold | 4 | 210 | 240.0 | -0.26667 | -0.26674 | -0.00007 | met |
| ss_cold | 4 | 215 | 235.0 | -0.17778 | -0.17783 | -0.00005 | met |
| ss_cold | 4 | 220 | 230.0 | -0.08889 | -0.08891 | -0.00002 | met |
| ss_cold | 4 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| ss_cold | 4 | 230 | 220.0 | 0.08889 | 0.08879 | -0.00010 | met |
| ss_cold | 4 | 235 | 215.0 | 0.17778 | 0.17770 | -0.00007 | met |
| ss_cold | 4 | 240 | 210.0 | 0.26667 | 0.26662 | -0.00005 | met |
| ss_cold | 4 | 250 | 200.0 | 0.44444 | 0.44444 | +0.00000 | met |
| ss_cold | 4 | 275 | 175.0 | 0.88889 | 0.88864 | -0.00025 | met |
| ff_hot | 1 | 50 | 400.0 | -0.77778 | -0.77778 | +0.00000 | met |
| ff_hot | 1 | 75 | 375.0 | -0.66667 | -0.66667 | +0.00000 | met |
| ff_hot | 1 | 100 | 350.0 | -0.55556 | -0.55556 | +0.00000 | met |
| ff_hot | 1 | 125 | 325.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ff_hot | 1 | 150 | 300.0 | -0.33333 | -0.33333 | +0.00000 | met |
| ff_hot | 1 | 175 | 275.0 | -0.22222 | -0.22210 | +0.00012 | met |
| ff_hot | 1 | 200 | 250.0 | -0.11111 | -0.11111 | +0.00000 | met |
| ff_hot | 1 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| ff_hot | 1 | 250 | 200.0 | 0.11111 | 0.11111 | +0.00000 | met |
| ff_hot | 1 | 275 | 175.0 | 0.22222 | 0.22222 | +0.00000 | met |
| ff_hot | 1 | 300 | 150.0 | 0.33333 | 0.33321 | -0.00012 | met |
| ff_hot | 1 | 325 | 125.0 | 0.44444 | 0.44444 | +0.00000 | met |
| ff_hot | 1 | 350 | 100.0 | 0.55556 | 0.55543 | -0.00012 | met |
| ff_hot | 1 | 375 | 75.0 | 0.66667 | 0.66654 | -0.00012 | met |
| ff_hot | 1 | 400 | 50.0 | 0.77778 | 0.77765 | -0.00012 | met |
| ff_hot | 4 | 175 | 275.0 | -0.88889 | -0.88876 | +0.00012 | met |
| ff_hot | 4 | 200 | 250.0 | -0.44444 | -0.44444 | +0.00000 | met |
| ff_hot | 4 | 210 | 240.0 | -0.26667 | -0.26674 | -0.00007 | met |
| ff_hot | 4 | 215 | 235.0 | -0.17778 | -0.17783 | -0.00005 | met |
| ff_hot | 4 | 220 | 230.0 | -0.08889 | -0.08891 | -0.00002 | met |
| ff_hot | 4 | 225 | 225.0 | 0.00000 | 0.00000 | +0.00000 | met |
| ff_hot | 4 | 230 | 220.0 | 0.08889 | 0.08879 | -0.00010 | met |
| ff_hot | 4 | 235 | 215.0 | 0.17778 | 0.17770 | -0.00007 | met |
| ff_hot | 4 | 240 | 210.0 | 0.26667 | 0.26662 | -0.00005 | met |
| ff_hot | 4 | 250 | 200.0 | 0.44444 | 0.44432 | -0.00012 | met |
| ff_hot | 4 | 275 | 175.0 | 0.88889 | 0.88876 | -0.00012 | met |

## SNDR against level (gain one, 1 kHz band, 131072 periods a record)

| corner | level (dBFS) | SNDR (dB) |
|---|---|---|
| tt | -80 | 18.7 |
| tt | -60 | 26.1 |
| tt | -40 | 57.4 |
| tt | -30 | 66.9 |
| tt | -20 | 75.6 |
| tt | -12 | 83.9 |
| tt | -9 | 88.5 |
| tt | -6 | 91.6 |
| tt | -4 | 92.9 |
| tt | -3 | 94.4 |
| tt | -2 | 94.6 |
| tt | -1 | 95.5 |
| ss_cold | -80 | 19.6 |
| ss_cold | -60 | 27.9 |
| ss_cold | -40 | 53.7 |
| ss_cold | -30 | 66.0 |
| ss_cold | -20 | 71.2 |
| ss_cold | -12 | 82.6 |
| ss_cold | -9 | 87.1 |
| ss_cold | -6 | 88.4 |
| ss_cold | -4 | 90.4 |
| ss_cold | -3 | 92.6 |
| ss_cold | -2 | 92.7 |
| ss_cold | -1 | 93.4 |
| ff_hot | -80 | 16.6 |
| ff_hot | -60 | 35.7 |
| ff_hot | -40 | 56.9 |
| ff_hot | -30 | 66.9 |
| ff_hot | -20 | 77.0 |
| ff_hot | -12 | 85.0 |
| ff_hot | -9 | 88.3 |
| ff_hot | -6 | 91.2 |
| ff_hot | -4 | 92.9 |
| ff_hot | -3 | 93.9 |
| ff_hot | -2 | 94.7 |
| ff_hot | -1 | 95.1 |

## Two-tap feedback (131072 periods a record)

One tap is the circuit as built; two taps feed half of each feedback unit from the bit
four periods earlier, with the direct path into the second integrator (model/loop.sv,
+twotap=1). The ripple rise is the in-band floor with the 10 mV ripple on X over the
floor without it; the peaks are of the differential integrator outputs after the first
1024 periods. Each OTA's gain falls with its swing as in the table below.

| corner | taps | level (dBFS) | SNDR (dB) | ripple rise (dB) | peak v1 (V) | peak v2 (V) |
|---|---|---|---|---|---|---|
| tt | 1 | -6 | 91.6 | 32.6 | 0.57 | 0.39 |
| tt | 1 | -1 | 95.5 |  | 0.57 | 0.67 |
| tt | 2 | -6 | 90.3 | -0.4 | 0.70 | 0.65 |
| tt | 2 | -1 | 96.7 |  | 1.14 | 0.91 |
| ss_cold | 1 | -6 | 88.4 | 24.9 | 0.45 | 0.27 |
| ss_cold | 1 | -1 | 93.4 |  | 0.44 | 0.46 |
| ss_cold | 2 | -6 | 89.4 | 0.8 | 0.56 | 0.43 |
| ss_cold | 2 | -1 | 95.7 |  | 0.91 | 0.72 |
| ff_hot | 1 | -6 | 91.2 | 33.4 | 0.76 | 0.57 |
| ff_hot | 1 | -1 | 95.1 |  | 0.77 | 0.72 |
| ff_hot | 2 | -6 | 91.1 | 2.3 | 0.90 | 0.81 |
| ff_hot | 2 | -1 | 92.7 |  | 1.48 | 1.00 |

## OTA gains against swing

DC gain in dB at each differential output swing, from the model bench's ota1_swing and
ota2_swing runs in each parameter file. 0 dB marks a swing that the bench could not hold,
which the model takes as saturated.

| corner | OTA | 0 V | 0.4 V | 0.7 V | 1 V | 1.2 V | 1.4 V | 1.6 V |
|---|---|---|---|---|---|---|---|---|
| tt | OTA1 | 101.8 | 101.7 | 101.3 | 100.3 | 97.6 | 83.3 | 12.4 |
| tt | OTA2 | 44.3 | 43.9 | 35.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| ss_cold | OTA1 | 105.3 | 105.1 | 104.6 | 102.6 | 91.7 | 57.9 | 0.0 |
| ss_cold | OTA2 | 45.4 | 45.1 | 43.3 | 0.0 | 0.0 | 0.0 | 0.0 |
| ff_hot | OTA1 | 91.6 | 91.4 | 91.1 | 90.3 | 89.0 | 83.5 | 63.6 |
| ff_hot | OTA2 | 42.7 | 41.8 | 7.6 | 0.0 | 0.0 | 0.0 | 0.0 |

## Budget at -6 dBFS (131072 periods a record)

SNDR at gain one with one term of the parameter file removed at a time (one tap).

| corner | term removed | SNDR (dB) |
|---|---|---|
| tt | nothing | 91.6 |
| ss_cold | nothing | 88.4 |
| ff_hot | nothing | 91.2 |
| tt | resistor thermal noise | 90.9 |
| tt | OTA1 thermal noise | 91.5 |
| tt | OTA1 unchopped 1/f noise | 91.5 |
| tt | chop charge that follows the current | 92.5 |
| tt | chop charge per toggle at fixed v1 | 90.3 |
| tt | OTA gains falling with swing | 90.4 |
| ss_cold | resistor thermal noise | 89.0 |
| ss_cold | OTA1 thermal noise | 89.6 |
| ss_cold | OTA1 unchopped 1/f noise | 88.5 |
| ss_cold | chop charge that follows the current | 93.0 |
| ss_cold | chop charge per toggle at fixed v1 | 86.1 |
| ss_cold | OTA gains falling with swing | 88.9 |
| ff_hot | resistor thermal noise | 92.5 |
| ff_hot | OTA1 thermal noise | 91.9 |
| ff_hot | OTA1 unchopped 1/f noise | 92.4 |
| ff_hot | chop charge that follows the current | 91.2 |
| ff_hot | chop charge per toggle at fixed v1 | 91.0 |
| ff_hot | OTA gains falling with swing | 91.2 |

## Spread over the noise seeds (-6 dBFS, gain one, 131072 periods a record)

The model bench and the tables above use seed 1.

| corner | seed 1 | 2 | 3 | 4 | 5 | 6 | lowest | highest |
|---|---|---|---|---|---|---|---|---|
| tt | 91.6 | 92.7 | 90.9 | 92.2 | 90.8 | 91.7 | 90.8 | 92.7 |
| ss_cold | 88.4 | 90.6 | 88.9 | 88.4 | 89.6 | 88.7 | 88.4 | 90.6 |
| ff_hot | 91.2 | 93.5 | 91.5 | 91.6 | 91.7 | 93.0 | 91.2 | 93.5 |
