# Simulator step and tolerances

Made by `bihold study` at 4a88cb953c, 2026-12-19 23:19 UTC.

Table bh_dff_tg_1 D_setup_rising_rise on the kit's 9 slew pairs, and the clock-to-Q rise table on 9 of the 7 by 7 delay points, each run once a setting in one ngspice session. The reference is a 1 ps maximum step with reltol 1e-4. Errors are the largest differences from the reference. A setting may take at most 0.25 ps of constraint error, its share of the unseen-point bound, and the one with the least CPU time is chosen.

| Setting | Options | Max step (ps) | CPU (s) | Transients | Constraint error (ps) | Delay error (ps) | Slew error (ps) |
|---|---|---|---|---|---|---|---|
| reference | method=gear reltol=1e-4 | 1 | 93.2 | 133 | 0.000 | 0.000 | 0.000 |
| gear, reltol 1e-4, 2 ps | method=gear reltol=1e-4 | 2 | 52.3 | 132 | 0.160 | 0.060 | 0.148 |
| gear, reltol 1e-4, 5 ps | method=gear reltol=1e-4 | 5 | 28.6 | 133 | 1.137 | 0.339 | 1.237 |
| gear, reltol 1e-4, trtol 1, 10 ps | method=gear reltol=1e-4 trtol=1 | 10 | 21.1 | 135 | 1.304 | 0.440 | 1.119 |
| gear, reltol 1e-4, trtol 1, 20 ps | method=gear reltol=1e-4 trtol=1 | 20 | 18.0 | 131 | 1.492 | 0.526 | 1.154 |
| gear, reltol 1e-4, trtol 0.15, 20 ps | method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 | 20 | 38.6 | 133 | 0.083 | 0.034 | 0.080 |
| gear, reltol 1e-4, trtol 0.15, 50 ps | method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 | 50 | 42.5 | 132 | 0.065 | 0.110 | 0.540 |
| gear, reltol 1e-3, trtol 0.15, 20 ps (chosen) | method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 | 20 | 29.6 | 133 | 0.217 | 0.081 | 0.196 |

CPU time includes one model load a job (about 10 s).
