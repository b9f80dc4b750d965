# Crossings

Written by tools/crossings_table.py from the logs of `make crossings`, which runs each
block's shortest bench once at the corners below (benches/crossings.toml), and mod_g1 once
at the first. Each figure and verdict is signoff's own line for that row. Rows with mismatch
samples take two here. ota1 is its extracted layout; every other cell is its schematic.

| crossing | corner |
|---|---|
| ff_hot_lowv | ff, 105 °C, 1.62 V |
| ss_cold_rclow | ss, −40 °C, 1.62 V, res and cap low |
| ff_hot_rchigh | ff, 105 °C, 1.98 V, res and cap high |
| tt_lowv | tt, 27 °C, 1.62 V |
| tt_highv | tt, 27 °C, 1.98 V |

| row | crossing | figure | limit | verdict |
|---|---|---|---|---|
| comp_current | ff_hot_lowv | 29.7703 uA | at most 60 | met on the schematic |
| comp_current | ss_cold_rclow | 27.7134 uA | at most 60 | met on the schematic |
| comp_current | ff_hot_rchigh | 31.1438 uA | at most 60 | met on the schematic |
| comp_current | tt_lowv | 28.6233 uA | at most 60 | met on the schematic |
| comp_current | tt_highv | 29.7695 uA | at most 60 | met on the schematic |
| comp_delay | ff_hot_lowv | 0.644 ns | at most 25 | met on the schematic |
| comp_delay | ss_cold_rclow | 1.014 ns | at most 25 | met on the schematic |
| comp_delay | ff_hot_rchigh | 0.465 ns | at most 25 | met on the schematic |
| comp_delay | tt_lowv | 0.785 ns | at most 25 | met on the schematic |
| comp_delay | tt_highv | 0.524 ns | at most 25 | met on the schematic |
| comp_offset | ff_hot_lowv | 1.432864e-07 mV | at least -10, at most 10 | met on the schematic |
| comp_offset | ss_cold_rclow | -2.529486e-07 mV | at least -10, at most 10 | met on the schematic |
| comp_offset | ff_hot_rchigh | -4.839659e-07 mV | at least -10, at most 10 | met on the schematic |
| comp_offset | tt_lowv | 2.442153e-07 mV | at least -10, at most 10 | met on the schematic |
| comp_offset | tt_highv | -1.22692e-07 mV | at least -10, at most 10 | met on the schematic |
| fbsw_edge | ff_hot_lowv | 3.610696e-07 | at most 0.0001 | met on the schematic |
| fbsw_edge | ss_cold_rclow | 1.237151e-07 | at most 0.0001 | met on the schematic |
| fbsw_edge | ff_hot_rchigh | 2.393675e-07 | at most 0.0001 | met on the schematic |
| fbsw_edge | tt_lowv | 1.700588e-07 | at most 0.0001 | met on the schematic |
| fbsw_edge | tt_highv | 1.561938e-08 | at most 0.0001 | met on the schematic |
| mod_g1_decisions | ff_hot_lowv | 0 | at most 0 | met on the schematic |
| offset_mismatch | ff_hot_lowv | -0.0007001469 | at least -0.004, at most 0.004 | met on the schematic |
| offset_mismatch | ss_cold_rclow | -0.0005430878 | at least -0.004, at most 0.004 | met on the schematic |
| offset_mismatch | ff_hot_rchigh | -0.0007304124 | at least -0.004, at most 0.004 | met on the schematic |
| offset_mismatch | tt_lowv | -0.0006140106 | at least -0.004, at most 0.004 | met on the schematic |
| offset_mismatch | tt_highv | 0.0006653119 | at least -0.004, at most 0.004 | met on the schematic |
| ota1_cm_phase_margin | ff_hot_lowv | 78.97302 deg | at least 45 | met on the schematic |
| ota1_cm_phase_margin | ss_cold_rclow | 77.0585 deg | at least 45 | met on the schematic |
| ota1_cm_phase_margin | ff_hot_rchigh | 81.24908 deg | at least 45 | met on the schematic |
| ota1_cm_phase_margin | tt_lowv | 79.21718 deg | at least 45 | met on the schematic |
| ota1_cm_phase_margin | tt_highv | 80.1794 deg | at least 45 | met on the schematic |
| ota1_dc_gain | ff_hot_lowv | 92.36513 dB | at least 66 | met on the schematic |
| ota1_dc_gain | ss_cold_rclow | 103.8032 dB | at least 66 | met on the schematic |
| ota1_dc_gain | ff_hot_rchigh | 93.02531 dB | at least 66 | met on the schematic |
| ota1_dc_gain | tt_lowv | 101.3516 dB | at least 66 | met on the schematic |
| ota1_dc_gain | tt_highv | 102.0469 dB | at least 66 | met on the schematic |
| ota1_phase_margin | ff_hot_lowv | 89.98785 deg | at least 55 | met on the schematic |
| ota1_phase_margin | ss_cold_rclow | 88.8624 deg | at least 55 | met on the schematic |
| ota1_phase_margin | ff_hot_rchigh | 98.85904 deg | at least 55 | met on the schematic |
| ota1_phase_margin | tt_lowv | 93.82639 deg | at least 55 | met on the schematic |
| ota1_phase_margin | tt_highv | 94.97677 deg | at least 55 | met on the schematic |
| ota2_cm_phase_margin | ff_hot_lowv | 77.16987 deg | at least 45 | met on the schematic |
| ota2_cm_phase_margin | ss_cold_rclow | 75.06553 deg | at least 45 | met on the schematic |
| ota2_cm_phase_margin | ff_hot_rchigh | 77.64851 deg | at least 45 | met on the schematic |
| ota2_cm_phase_margin | tt_lowv | 76.40441 deg | at least 45 | met on the schematic |
| ota2_cm_phase_margin | tt_highv | 75.53554 deg | at least 45 | met on the schematic |
| ota2_phase_margin | ff_hot_lowv | 72.98682 deg | at least 55 | met on the schematic |
| ota2_phase_margin | ss_cold_rclow | 72.51765 deg | at least 55 | met on the schematic |
| ota2_phase_margin | ff_hot_rchigh | 71.73146 deg | at least 55 | met on the schematic |
| ota2_phase_margin | tt_lowv | 72.15749 deg | at least 55 | met on the schematic |
| ota2_phase_margin | tt_highv | 71.41058 deg | at least 55 | met on the schematic |
| power | ff_hot_lowv | 0.5622333 mW | at most 2 | met on the schematic |
| ratio_g1 | ff_hot_lowv | 0.332849 | at least 0.3233333, at most 0.3433333 | met on the schematic |
| reset_v1 | ff_hot_lowv | 0.352971 mV | at most 10 | met on the schematic |
| reset_v1 | ss_cold_rclow | 0.201896 mV | at most 10 | met on the schematic |
| reset_v1 | ff_hot_rchigh | 0.725458 mV | at most 10 | met on the schematic |
| reset_v1 | tt_lowv | 0.226154 mV | at most 10 | met on the schematic |
| reset_v1 | tt_highv | 0.399196 mV | at most 10 | met on the schematic |
| reset_v1_mismatch | ff_hot_lowv | 1.566028 mV | at most 10 | met on the schematic |
| reset_v1_mismatch | ss_cold_rclow | 1.356786 mV | at most 10 | met on the schematic |
| reset_v1_mismatch | ff_hot_rchigh | 1.929438 mV | at most 10 | met on the schematic |
| reset_v1_mismatch | tt_lowv | 1.448257 mV | at most 10 | met on the schematic |
| reset_v1_mismatch | tt_highv | 1.621436 mV | at most 10 | met on the schematic |
| reset_v2 | ff_hot_lowv | 0.2425715 mV | at most 6 | met on the schematic |
| reset_v2 | ss_cold_rclow | 0.5342564 mV | at most 6 | met on the schematic |
| reset_v2 | ff_hot_rchigh | 0.2098429 mV | at most 6 | met on the schematic |
| reset_v2 | tt_lowv | 0.3061614 mV | at most 6 | met on the schematic |
| reset_v2 | tt_highv | 0.4129706 mV | at most 6 | met on the schematic |
| reset_v2_mismatch | ff_hot_lowv | 0.945574 mV | at most 6 | met on the schematic |
| reset_v2_mismatch | ss_cold_rclow | 2.484352 mV | at most 6 | met on the schematic |
| reset_v2_mismatch | ff_hot_rchigh | 0.742542 mV | at most 6 | met on the schematic |
| reset_v2_mismatch | tt_lowv | 1.339897 mV | at most 6 | met on the schematic |
| reset_v2_mismatch | tt_highv | 1.368056 mV | at most 6 | met on the schematic |
| startup | ff_hot_lowv | 9.9 us | at most 20 | met on the schematic |
| startup | ss_cold_rclow | 9.1 us | at most 20 | met on the schematic |
| startup | ff_hot_rchigh | 9.9 us | at most 20 | met on the schematic |
| startup | tt_lowv | 9.9 us | at most 20 | met on the schematic |
| startup | tt_highv | 9.9 us | at most 20 | met on the schematic |

78 rows, 0 not met.

With two samples asked for, signoff also ran every bench of the list on two mismatch
samples. These gate no row, and these runs printed no figure:

| bench | crossing | runs |
|---|---|---|
| comp | ff_hot_lowv | 1 of 2 runs failed |
| comp | ss_cold_rclow | 1 of 2 runs failed |
| comp | ff_hot_rchigh | 1 of 2 runs failed |
| fbsw_edge | ff_hot_rchigh | 1 of 2 runs failed |
| comp | tt_lowv | 1 of 2 runs failed |
| comp | tt_highv | 1 of 2 runs failed |
