# Model: density through X = Y

The chop toggles of OTA1 and the charge that each toggle moves can hold the loop in its alternating pattern near X = Y, where the density would then stick at zero over a range of nonzero ratios (a dead band). This table shows the model swept through X = Y at gain one with X + Y = 450 mV. Each point is its own run from reset, and its density is the sinc2-weighted mean of the bits after the first 256 periods. The last two columns come from the same parameters with q_toggle_pos, q_toggle_neg and e_chop set to zero.

The parameters are build/records/sim/spec/model/tt/model.params (corner tt, netlist ota1 extracted, the other cells schematic). Each run has 65536 periods (52 ms) and seed 1, and the table was written by `tools/model_deadband.py` at commit 5060cbc. The last point's command was:

    build/model/model_run +params=build/model/deadband/without_chop.params +gain=1 +x_mv=225.225000 +y_mv=224.775000 +periods=65536 +bits=build/model/deadband/nochop_+1.000e-03.txt +seed=1

You can repeat the sweep for another parameter file with `make model_deadband PARAMS=FILE`.

| X - Y over X + Y | density | density - ratio | density without chop charges | density - ratio |
|---|---|---|---|---|
| -1.0e-03 | -0.001021 | -0.000021 | -0.000999 | +0.000001 |
| -9.0e-04 | -0.000919 | -0.000019 | -0.000899 | +0.000001 |
| -8.0e-04 | -0.000820 | -0.000020 | -0.000799 | +0.000001 |
| -7.0e-04 | -0.000717 | -0.000017 | -0.000699 | +0.000001 |
| -6.0e-04 | -0.000616 | -0.000016 | -0.000599 | +0.000001 |
| -5.0e-04 | -0.000517 | -0.000017 | -0.000499 | +0.000001 |
| -4.0e-04 | -0.000413 | -0.000013 | -0.000399 | +0.000001 |
| -3.0e-04 | -0.000310 | -0.000010 | -0.000299 | +0.000001 |
| -2.0e-04 | -0.000203 | -0.000003 | -0.000199 | +0.000001 |
| -1.0e-04 | -0.000076 | +0.000024 | -0.000099 | +0.000001 |
| +0.0e+00 | -0.000009 | -0.000009 | +0.000001 | +0.000001 |
| +1.0e-04 | +0.000005 | -0.000095 | +0.000101 | +0.000001 |
| +2.0e-04 | +0.000143 | -0.000057 | +0.000201 | +0.000001 |
| +3.0e-04 | +0.000255 | -0.000045 | +0.000301 | +0.000001 |
| +4.0e-04 | +0.000360 | -0.000040 | +0.000401 | +0.000001 |
| +5.0e-04 | +0.000464 | -0.000036 | +0.000501 | +0.000001 |
| +6.0e-04 | +0.000566 | -0.000034 | +0.000601 | +0.000001 |
| +7.0e-04 | +0.000667 | -0.000033 | +0.000701 | +0.000001 |
| +8.0e-04 | +0.000767 | -0.000033 | +0.000801 | +0.000001 |
| +9.0e-04 | +0.000869 | -0.000031 | +0.000901 | +0.000001 |
| +1.0e-03 | +0.000970 | -0.000030 | +0.001001 | +0.000001 |

With the chop charges, the density stays within 2e-05 of zero from ratio +0.0e+00 to +1.0e-04: a dead band at least 1.0e-04 wide. Without them, the density moves with the ratio at every point: no dead band.
