# Full scale at the outer corners

The row ratio_fullscale is set at typical, where CI runs mod_fs. The −7/9 end of the input range
(X = 50 mV, Y = 400 mV, gain one) gives the loop its largest swings, so mod_fs was also run once at
the two outer corners, outside CI, with ota1 as its extracted layout and every other cell as its
schematic:

    signoff sim signoff/cascaderatio.toml mod_fs --corner ss_cold,ff_hot -j 2

The run was made on a built tree of commit 5060cbc on 2026-12-24 and took 5.9 minutes of wall time
for both corners. The tt figure is from run A, the whole run of .ci/run on a clean clone of the same
commit.

| corner | density | error against −7/9 | wrong decisions | close decisions | smallest \|v2\| at a sampling instant |
|---|---|---|---|---|---|
| tt (run A) | −0.77713 | +0.00065 | 0 | 0 | 3.12 mV |
| ss_cold | −0.77725 | +0.00053 | 0 | 0 | 1.86 mV |
| ff_hot | −0.77774 | +0.00004 | 0 | 0 | 2.32 mV |

Each density is the sinc2-weighted mean over the 256 periods after 32 (tools/density.py), and the
row's bar is ±0.01. A wrong decision is one against the sign of v2 where |v2| > 12 mV, and a close
decision one against its sign where |v2| is 12 mV or less, where the run's default tolerances do
not resolve the latch. Both corners meet the row's bar with at least the margin of tt.
