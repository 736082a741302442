# Unseen constraint and pulse-width points

Made by `bihold lib --libraries bihold --from-raw` at 280b06ba2c, 2026-12-21 07:10 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). A min_pulse_width table has a CLK-slew index alone, and each of its intervals is visited one third in, the last included. The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

A table searched in several sensitising states is searched in each of them at every point, and the largest direct value is the reference, because the writer takes the largest. The state that gave it at the worst point is named in the table, and every point of such a table is listed below it.

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Set by | Verdict |
|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | CLK_min_pulse_width_fall | 9 | +1.62 | -, 0.116667 | 3.00 | D0 | pass |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | 9 | +1.93 | -, 0.0666667 | 3.00 | D1 | pass |
| bh_dff_tg_1 | D_hold_rising_fall | 16 | -1.53 | 0.04, 0.04 | 2.26 | - | pass |
| bh_dff_tg_1 | D_hold_rising_rise | 16 | -0.92 | 0.0233333, 1.16667 | 2.00 | - | pass |
| bh_dff_tg_1 | D_setup_rising_fall | 20 | +0.93 | 0.0416667, 1.33333 | 2.00 | - | pass |
| bh_dff_tg_1 | D_setup_rising_rise | 16 | -1.83 | 1.16667, 0.0233333 | 3.00 | - | pass |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | 10 | +2.06 | -, 0.225 | 3.00 | D0 | pass |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | 9 | +1.96 | -, 0.0666667 | 3.00 | D1 | pass |
| bh_sdff_tg_1 | D_hold_rising_fall | 17 | +2.68 | 0.583333, 0.133333 | 3.00 | - | pass |
| bh_sdff_tg_1 | D_hold_rising_rise | 16 | -0.90 | 0.0233333, 1.16667 | 2.00 | - | pass |
| bh_sdff_tg_1 | D_setup_rising_fall | 20 | +2.39 | 0.0416667, 1.16667 | 3.00 | - | pass |
| bh_sdff_tg_1 | D_setup_rising_rise | 15 | -2.10 | 1.16667, 0.0233333 | 3.00 | - | pass |
| bh_sdff_tg_1 | SE_hold_rising_fall | 17 | -0.70 | 0.025, 1.33333 | 2.00 | D0_SI1 | pass |
| bh_sdff_tg_1 | SE_hold_rising_rise | 20 | -1.92 | 0.3, 0.3 | 3.00 | D0_SI1 | pass |
| bh_sdff_tg_1 | SE_setup_rising_fall | 20 | +1.45 | 0.4, 0.25 | 3.00 | D0_SI1 | pass |
| bh_sdff_tg_1 | SE_setup_rising_rise | 17 | +1.38 | 0.225, 0.133333 | 3.00 | D1_SI0 | pass |
| bh_sdff_tg_1 | SI_hold_rising_fall | 17 | +2.75 | 0.583333, 0.133333 | 3.00 | - | pass |
| bh_sdff_tg_1 | SI_hold_rising_rise | 16 | -0.93 | 0.0233333, 1.16667 | 2.00 | - | pass |
| bh_sdff_tg_1 | SI_setup_rising_fall | 20 | +2.38 | 0.0416667, 1.16667 | 3.00 | - | pass |
| bh_sdff_tg_1 | SI_setup_rising_rise | 15 | -2.11 | 1.16667, 0.0233333 | 3.00 | - | pass |

## Tables searched in several states

| Cell | Table | D, CLK slew (ns) | Written (ps) | Direct in each state (ps) | Set by | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.0233333 | 236.48 | D1 192.67, D0 235.94 | D0 | +0.54 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.0666667 | 242.46 | D1 201.64, D0 241.28 | D0 | +1.18 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.116667 | 259.00 | D1 231.51, D0 257.38 | D0 | +1.62 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.166667 | 288.09 | D1 270.40, D0 287.33 | D0 | +0.76 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.25 | 354.20 | D1 342.20, D0 352.65 | D0 | +1.55 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.4 | 482.05 | D1 474.96, D0 482.03 | D0 | +0.02 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.583333 | 641.71 | D1 635.64, D0 641.65 | D0 | +0.06 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 0.833333 | 859.88 | D1 854.38, D0 859.62 | D0 | +0.26 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_fall | -, 1.16667 | 1154.22 | D1 1148.97, D0 1153.47 | D0 | +0.75 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.0233333 | 160.81 | D1 160.51, D0 128.69 | D1 | +0.30 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.0666667 | 162.63 | D1 160.70, D0 134.71 | D1 | +1.93 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.116667 | 177.66 | D1 175.78, D0 163.30 | D1 | +1.88 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.166667 | 210.59 | D1 209.84, D0 202.21 | D1 | +0.75 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.25 | 283.69 | D1 281.90, D0 277.82 | D1 | +1.79 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.4 | 423.70 | D1 424.24, D0 419.91 | D1 | -0.54 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.583333 | 592.62 | D1 593.48, D0 587.53 | D1 | -0.86 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 0.833333 | 816.81 | D1 817.36, D0 809.09 | D1 | -0.54 | 3.00 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | -, 1.16667 | 1106.93 | D1 1108.28, D0 1096.72 | D1 | -1.35 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.0233333 | 320.99 | D1 220.81, D0 320.84 | D0 | +0.15 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.0666667 | 322.79 | D1 224.25, D0 322.31 | D0 | +0.48 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.116667 | 328.63 | D1 246.68, D0 327.81 | D0 | +0.82 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.166667 | 341.45 | D1 282.43, D0 340.24 | D0 | +1.21 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.225 | 369.60 | D1 330.00, D0 367.54 | D0 | +2.06 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.3 | 420.16 | D1 394.62, D0 419.52 | D0 | +0.64 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.4 | 499.76 | D1 482.18, D0 499.11 | D0 | +0.65 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.583333 | 652.86 | D1 642.23, D0 652.25 | D0 | +0.61 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.833333 | 866.83 | D1 860.16, D0 866.35 | D0 | +0.48 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 1.16667 | 1159.28 | D1 1153.85, D0 1158.36 | D0 | +0.92 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.0233333 | 160.81 | D1 160.50, D0 129.86 | D1 | +0.30 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.0666667 | 162.74 | D1 160.78, D0 135.82 | D1 | +1.96 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.116667 | 178.09 | D1 176.25, D0 164.15 | D1 | +1.84 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.166667 | 211.21 | D1 210.49, D0 202.93 | D1 | +0.72 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.25 | 284.38 | D1 282.58, D0 278.39 | D1 | +1.80 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.4 | 424.47 | D1 425.03, D0 420.55 | D1 | -0.56 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.583333 | 593.57 | D1 594.41, D0 588.39 | D1 | -0.84 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.833333 | 817.95 | D1 818.47, D0 810.16 | D1 | -0.52 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 1.16667 | 1108.27 | D1 1109.61, D0 1098.06 | D1 | -1.34 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.025, 0.025 | -114.89 | D0_SI1 -113.60, D1_SI0 -141.32 | D0_SI1 | -1.29 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.025, 1.33333 | -22.02 | D0_SI1 -21.33, D1_SI0 -84.13 | D0_SI1 | -0.70 | 2.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.07, 0.07 | -123.82 | D0_SI1 -123.48, D1_SI0 -150.28 | D0_SI1 | -0.33 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.07, 1.08333 | -47.62 | D0_SI1 -47.19, D1_SI0 -103.10 | D0_SI1 | -0.43 | 2.36 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.133333, 0.133333 | -143.23 | D0_SI1 -143.16, D1_SI0 -169.80 | D0_SI1 | -0.07 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.133333, 0.833333 | -85.66 | D0_SI1 -85.31, D1_SI0 -134.61 | D0_SI1 | -0.35 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.25, 0.25 | -180.00 | D0_SI1 -180.38, D1_SI0 -211.10 | D0_SI1 | +0.39 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.25, 0.583333 | -150.40 | D0_SI1 -150.50, D1_SI0 -193.52 | D0_SI1 | +0.10 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.4, 0.4 | -225.54 | D0_SI1 -225.46, D1_SI0 -259.12 | D0_SI1 | -0.08 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.583333, 0.25 | -307.39 | D0_SI1 -308.96, D1_SI0 -328.90 | D0_SI1 | +1.57 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.583333, 0.583333 | -279.89 | D0_SI1 -280.83, D1_SI0 -311.04 | D0_SI1 | +0.95 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.833333, 0.133333 | -393.93 | D0_SI1 -395.43, D1_SI0 -411.44 | D0_SI1 | +1.50 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.833333, 0.833333 | -351.95 | D0_SI1 -352.56, D1_SI0 -375.57 | D0_SI1 | +0.62 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.08333, 0.07 | -460.58 | D0_SI1 -460.69, D1_SI0 -484.14 | D0_SI1 | +0.11 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.08333, 1.08333 | -419.99 | D0_SI1 -420.36, D1_SI0 -435.76 | D0_SI1 | +0.37 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.33333, 0.025 | -524.49 | D0_SI1 -523.94, D1_SI0 -552.27 | D0_SI1 | -0.54 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.33333, 1.33333 | -484.44 | D0_SI1 -485.56, D1_SI0 -493.30 | D0_SI1 | +1.12 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0233333, 0.0233333 | -70.11 | D0_SI1 -76.04, D1_SI0 -69.88 | D1_SI0 | -0.23 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0233333, 1.16667 | 8.57 | D0_SI1 -18.89, D1_SI0 9.36 | D1_SI0 | -0.79 | 2.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0666667, 0.0233333 | -85.74 | D0_SI1 -91.17, D1_SI0 -84.72 | D1_SI0 | -1.02 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0666667, 0.833333 | -17.55 | D0_SI1 -34.05, D1_SI0 -16.99 | D1_SI0 | -0.56 | 2.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.133333, 0.0583333 | -101.72 | D0_SI1 -104.36, D1_SI0 -103.16 | D1_SI0 | +1.44 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.133333, 0.583333 | -53.57 | D0_SI1 -60.72, D1_SI0 -53.03 | D1_SI0 | -0.54 | 2.65 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.225, 0.0833333 | -125.56 | D0_SI1 -125.87, D1_SI0 -135.77 | D0_SI1 | +0.31 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.225, 0.3 | -101.99 | D0_SI1 -100.50, D1_SI0 -108.83 | D0_SI1 | -1.49 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.3, 0.133333 | -135.52 | D0_SI1 -134.94, D1_SI0 -152.00 | D0_SI1 | -0.58 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.3, 0.3 | -119.68 | D0_SI1 -117.76, D1_SI0 -130.72 | D0_SI1 | -1.92 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.4, 0.133333 | -154.57 | D0_SI1 -154.44, D1_SI0 -172.17 | D0_SI1 | -0.12 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.4, 0.3 | -138.34 | D0_SI1 -136.77, D1_SI0 -150.17 | D0_SI1 | -1.57 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.541667, 0.0833333 | -185.64 | D0_SI1 -185.90, D1_SI0 -195.12 | D0_SI1 | +0.26 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.541667, 0.3 | -160.03 | D0_SI1 -158.71, D1_SI0 -166.22 | D0_SI1 | -1.32 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.666667, 0.0583333 | -205.55 | D0_SI1 -207.78, D1_SI0 -206.97 | D1_SI0 | +1.42 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.666667, 0.583333 | -147.02 | D0_SI1 -159.66, D1_SI0 -146.67 | D1_SI0 | -0.35 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.833333, 0.0233333 | -220.43 | D0_SI1 -235.03, D1_SI0 -220.66 | D1_SI0 | +0.23 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.833333, 0.833333 | -136.04 | D0_SI1 -171.13, D1_SI0 -136.31 | D1_SI0 | +0.27 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 1.16667, 0.0233333 | -224.56 | D0_SI1 -259.12, D1_SI0 -225.54 | D1_SI0 | +0.99 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 1.16667, 1.16667 | -125.43 | D0_SI1 -194.85, D1_SI0 -125.64 | D1_SI0 | +0.21 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.0416667, 0.0166667 | 303.05 | D0_SI1 302.02, D1_SI0 211.46 | D0_SI1 | +1.03 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.0416667, 0.0366667 | 294.84 | D0_SI1 293.81, D1_SI0 202.91 | D0_SI1 | +1.03 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.0416667, 1.33333 | 127.87 | D0_SI1 126.46, D1_SI0 109.70 | D0_SI1 | +1.41 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.136667, 0.0666667 | 322.82 | D0_SI1 322.72, D1_SI0 235.30 | D0_SI1 | +0.10 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.136667, 1.08333 | 179.23 | D0_SI1 178.81, D1_SI0 154.78 | D0_SI1 | +0.42 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.25, 0.133333 | 347.67 | D0_SI1 346.65, D1_SI0 263.98 | D0_SI1 | +1.02 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.25, 0.833333 | 243.94 | D0_SI1 243.84, D1_SI0 209.83 | D0_SI1 | +0.09 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.4, 0.25 | 378.33 | D0_SI1 376.88, D1_SI0 299.18 | D0_SI1 | +1.45 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.4, 0.4 | 351.31 | D0_SI1 350.69, D1_SI0 284.73 | D0_SI1 | +0.62 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.4, 0.583333 | 328.54 | D0_SI1 327.49, D1_SI0 275.00 | D0_SI1 | +1.05 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.583333, 0.25 | 450.43 | D0_SI1 449.72, D1_SI0 358.84 | D0_SI1 | +0.71 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.583333, 0.4 | 423.32 | D0_SI1 423.44, D1_SI0 344.30 | D0_SI1 | -0.11 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.583333, 0.583333 | 400.41 | D0_SI1 400.08, D1_SI0 334.52 | D0_SI1 | +0.33 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.833333, 0.133333 | 575.22 | D0_SI1 574.87, D1_SI0 452.43 | D0_SI1 | +0.35 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.833333, 0.833333 | 470.36 | D0_SI1 470.71, D1_SI0 397.20 | D0_SI1 | -0.35 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.08333, 0.0666667 | 684.00 | D0_SI1 684.69, D1_SI0 538.32 | D0_SI1 | -0.69 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.08333, 1.08333 | 539.00 | D0_SI1 539.19, D1_SI0 455.90 | D0_SI1 | -0.20 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.33333, 0.0166667 | 781.34 | D0_SI1 781.97, D1_SI0 616.44 | D0_SI1 | -0.63 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.33333, 0.0366667 | 773.34 | D0_SI1 773.93, D1_SI0 607.91 | D0_SI1 | -0.60 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.33333, 1.33333 | 605.53 | D0_SI1 605.75, D1_SI0 512.17 | D0_SI1 | -0.21 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.04, 0.0233333 | 263.49 | D0_SI1 140.73, D1_SI0 264.58 | D1_SI0 | -1.09 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.04, 1.33333 | 90.10 | D0_SI1 43.66, D1_SI0 90.61 | D1_SI0 | -0.51 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.133333, 0.0666667 | 275.96 | D0_SI1 154.07, D1_SI0 275.39 | D1_SI0 | +0.57 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.133333, 1.08333 | 131.89 | D0_SI1 74.16, D1_SI0 131.03 | D1_SI0 | +0.86 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.225, 0.133333 | 282.23 | D0_SI1 158.33, D1_SI0 280.85 | D1_SI0 | +1.38 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.225, 0.833333 | 178.40 | D0_SI1 102.96, D1_SI0 178.06 | D1_SI0 | +0.33 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.3, 0.25 | 274.66 | D0_SI1 153.91, D1_SI0 274.12 | D1_SI0 | +0.54 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.3, 0.583333 | 224.76 | D0_SI1 128.31, D1_SI0 224.69 | D1_SI0 | +0.06 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.4, 0.4 | 267.20 | D0_SI1 159.17, D1_SI0 268.32 | D1_SI0 | -1.12 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.583333, 0.25 | 312.90 | D0_SI1 207.13, D1_SI0 312.90 | D1_SI0 | +0.00 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.583333, 0.583333 | 262.59 | D0_SI1 178.07, D1_SI0 262.97 | D1_SI0 | -0.38 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.833333, 0.133333 | 356.38 | D0_SI1 268.38, D1_SI0 355.59 | D1_SI0 | +0.79 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.833333, 0.833333 | 251.48 | D0_SI1 199.55, D1_SI0 251.54 | D1_SI0 | -0.06 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.08333, 0.0666667 | 385.18 | D0_SI1 319.80, D1_SI0 385.49 | D1_SI0 | -0.31 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.08333, 1.08333 | 239.20 | D0_SI1 217.55, D1_SI0 239.18 | D1_SI0 | +0.02 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.33333, 0.0233333 | 403.41 | D0_SI1 358.43, D1_SI0 403.77 | D1_SI0 | -0.36 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.33333, 1.33333 | 234.27 | D0_SI1 233.18, D1_SI0 227.02 | D0_SI1 | +1.09 | 3.00 |
