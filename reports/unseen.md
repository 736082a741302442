# Unseen constraint and pulse-width points

Made by `bihold sample` at 8f2a5b1283+changes, 2026-12-21 21:32 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). A min_pulse_width table has a CLK-slew index alone, and each of its intervals is visited one third in, the last included. The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

A table searched in several sensitising states is searched in each of them at every point, and the largest direct value is the reference, because the writer takes the largest. The state that gave it at the worst point is named in the table, and every point of such a table is listed below it.

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Set by | Verdict |
|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | CLK_min_pulse_width_fall | 9 | +1.64 | -, 0.116667 | 3.00 | D0 | pass |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | 9 | +1.91 | -, 0.0666667 | 3.00 | D1 | pass |
| bh_dff_tg_1 | D_hold_rising_fall | 16 | -1.55 | 0.04, 0.04 | 2.26 | - | pass |
| bh_dff_tg_1 | D_hold_rising_rise | 16 | -0.92 | 0.0233333, 1.16667 | 2.00 | - | pass |
| bh_dff_tg_1 | D_setup_rising_fall | 20 | +0.92 | 0.0416667, 1.33333 | 2.00 | - | pass |
| bh_dff_tg_1 | D_setup_rising_rise | 16 | -1.85 | 1.16667, 0.0233333 | 3.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 17 | -1.10 | 0.025, 0.04 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 16 | -0.94 | 0.0233333, 1.16667 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 20 | +0.91 | 0.0416667, 1.33333 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 15 | -1.93 | 1.16667, 0.0233333 | 3.00 | - | pass |

## Tables searched in several states

| Cell | Table | D, CLK slew (ns) | Written (ps) | Direct in each state (ps) | Set by | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.0233333 | 236.49 | D1 192.67, D0 235.95 | D0 | +0.55 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.0666667 | 242.48 | D1 201.62, D0 241.28 | D0 | +1.20 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.116667 | 259.01 | D1 231.49, D0 257.38 | D0 | +1.64 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.166667 | 288.10 | D1 270.38, D0 287.33 | D0 | +0.77 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.25 | 354.20 | D1 342.22, D0 352.64 | D0 | +1.56 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.4 | 482.06 | D1 474.96, D0 482.04 | D0 | +0.02 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.583333 | 641.71 | D1 635.63, D0 641.66 | D0 | +0.05 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.833333 | 859.86 | D1 854.40, D0 859.60 | D0 | +0.26 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 1.16667 | 1154.22 | D1 1148.97, D0 1153.47 | D0 | +0.75 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.0233333 | 160.81 | D1 160.52, D0 128.72 | D1 | +0.29 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.0666667 | 162.61 | D1 160.69, D0 134.73 | D1 | +1.91 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.116667 | 177.65 | D1 175.78, D0 163.29 | D1 | +1.88 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.166667 | 210.59 | D1 209.84, D0 202.19 | D1 | +0.75 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.25 | 283.70 | D1 281.93, D0 277.82 | D1 | +1.77 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.4 | 423.71 | D1 424.25, D0 419.92 | D1 | -0.54 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.583333 | 592.62 | D1 593.49, D0 587.54 | D1 | -0.87 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.833333 | 816.83 | D1 817.33, D0 809.07 | D1 | -0.51 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 1.16667 | 1106.94 | D1 1108.30, D0 1096.72 | D1 | -1.36 | 3.00 |
