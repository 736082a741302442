# Unseen constraint and pulse-width points

Made by `bihold lib` at a784576a6b+changes, 2026-12-21 21:49 UTC.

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
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | 10 | +2.08 | -, 0.225 | 3.00 | D0 | pass |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | 9 | +1.95 | -, 0.0666667 | 3.00 | D1 | pass |
| bh_sdff_tg_1 | D_hold_rising_fall | 17 | +2.65 | 0.583333, 0.133333 | 3.00 | - | pass |
| bh_sdff_tg_1 | D_hold_rising_rise | 16 | -0.90 | 0.0233333, 1.16667 | 2.00 | - | pass |
| bh_sdff_tg_1 | D_setup_rising_fall | 20 | +2.39 | 0.0416667, 1.16667 | 3.00 | - | pass |
| bh_sdff_tg_1 | D_setup_rising_rise | 15 | -2.10 | 1.16667, 0.0233333 | 3.00 | - | pass |
| bh_sdff_tg_1 | SE_hold_rising_fall | 17 | -0.70 | 0.025, 1.33333 | 2.00 | D0_SI1 | pass |
| bh_sdff_tg_1 | SE_hold_rising_rise | 20 | -1.97 | 0.3, 0.3 | 3.00 | D0_SI1 | pass |
| bh_sdff_tg_1 | SE_setup_rising_fall | 20 | +1.47 | 0.4, 0.25 | 3.00 | D0_SI1 | pass |
| bh_sdff_tg_1 | SE_setup_rising_rise | 17 | +1.39 | 0.225, 0.133333 | 3.00 | D1_SI0 | pass |
| bh_sdff_tg_1 | SI_hold_rising_fall | 17 | +2.72 | 0.583333, 0.133333 | 3.00 | - | pass |
| bh_sdff_tg_1 | SI_hold_rising_rise | 16 | -0.93 | 0.0233333, 1.16667 | 2.00 | - | pass |
| bh_sdff_tg_1 | SI_setup_rising_fall | 20 | +2.40 | 0.0416667, 1.16667 | 3.00 | - | pass |
| bh_sdff_tg_1 | SI_setup_rising_rise | 15 | -2.10 | 1.16667, 0.0233333 | 3.00 | - | pass |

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
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.0233333 | 320.52 | D1 220.77, D0 320.37 | D0 | +0.15 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.0666667 | 322.57 | D1 224.22, D0 322.12 | D0 | +0.45 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.116667 | 328.55 | D1 246.70, D0 327.75 | D0 | +0.79 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.166667 | 341.41 | D1 282.43, D0 340.22 | D0 | +1.19 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.225 | 369.60 | D1 330.00, D0 367.52 | D0 | +2.08 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.3 | 420.17 | D1 394.62, D0 419.54 | D0 | +0.63 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.4 | 499.75 | D1 482.18, D0 499.11 | D0 | +0.64 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.583333 | 652.86 | D1 642.22, D0 652.26 | D0 | +0.60 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 0.833333 | 866.82 | D1 860.16, D0 866.35 | D0 | +0.47 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | -, 1.16667 | 1159.28 | D1 1153.86, D0 1158.36 | D0 | +0.92 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.0233333 | 160.83 | D1 160.50, D0 129.89 | D1 | +0.32 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.0666667 | 162.74 | D1 160.79, D0 135.82 | D1 | +1.95 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.116667 | 178.08 | D1 176.23, D0 164.14 | D1 | +1.85 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.166667 | 211.20 | D1 210.48, D0 202.95 | D1 | +0.72 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.25 | 284.40 | D1 282.58, D0 278.40 | D1 | +1.81 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.4 | 424.48 | D1 425.01, D0 420.55 | D1 | -0.52 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.583333 | 593.56 | D1 594.43, D0 588.37 | D1 | -0.87 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 0.833333 | 817.94 | D1 818.46, D0 810.20 | D1 | -0.53 | 3.00 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | -, 1.16667 | 1108.26 | D1 1109.61, D0 1098.11 | D1 | -1.35 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.025, 0.025 | -114.92 | D0_SI1 -113.59, D1_SI0 -141.32 | D0_SI1 | -1.33 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.025, 1.33333 | -22.03 | D0_SI1 -21.33, D1_SI0 -84.13 | D0_SI1 | -0.70 | 2.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.07, 0.07 | -123.82 | D0_SI1 -123.47, D1_SI0 -150.29 | D0_SI1 | -0.35 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.07, 1.08333 | -47.61 | D0_SI1 -47.16, D1_SI0 -103.10 | D0_SI1 | -0.45 | 2.36 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.133333, 0.133333 | -143.27 | D0_SI1 -143.18, D1_SI0 -169.80 | D0_SI1 | -0.09 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.133333, 0.833333 | -85.65 | D0_SI1 -85.30, D1_SI0 -134.61 | D0_SI1 | -0.34 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.25, 0.25 | -179.99 | D0_SI1 -180.36, D1_SI0 -211.07 | D0_SI1 | +0.36 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.25, 0.583333 | -150.40 | D0_SI1 -150.46, D1_SI0 -193.52 | D0_SI1 | +0.06 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.4, 0.4 | -225.55 | D0_SI1 -225.38, D1_SI0 -259.12 | D0_SI1 | -0.17 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.583333, 0.25 | -307.40 | D0_SI1 -308.95, D1_SI0 -328.88 | D0_SI1 | +1.55 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.583333, 0.583333 | -279.87 | D0_SI1 -280.84, D1_SI0 -311.03 | D0_SI1 | +0.96 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.833333, 0.133333 | -393.98 | D0_SI1 -395.42, D1_SI0 -411.44 | D0_SI1 | +1.45 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 0.833333, 0.833333 | -351.97 | D0_SI1 -352.57, D1_SI0 -375.57 | D0_SI1 | +0.60 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.08333, 0.07 | -460.57 | D0_SI1 -460.61, D1_SI0 -484.17 | D0_SI1 | +0.04 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.08333, 1.08333 | -419.97 | D0_SI1 -420.40, D1_SI0 -435.76 | D0_SI1 | +0.43 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.33333, 0.025 | -524.53 | D0_SI1 -523.93, D1_SI0 -552.26 | D0_SI1 | -0.60 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_fall | 1.33333, 1.33333 | -484.43 | D0_SI1 -485.55, D1_SI0 -493.26 | D0_SI1 | +1.12 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0233333, 0.0233333 | -70.13 | D0_SI1 -76.01, D1_SI0 -69.82 | D1_SI0 | -0.31 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0233333, 1.16667 | 8.56 | D0_SI1 -18.90, D1_SI0 9.39 | D1_SI0 | -0.83 | 2.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0666667, 0.0233333 | -85.76 | D0_SI1 -91.18, D1_SI0 -84.72 | D1_SI0 | -1.04 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.0666667, 0.833333 | -17.56 | D0_SI1 -34.05, D1_SI0 -17.01 | D1_SI0 | -0.55 | 2.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.133333, 0.0583333 | -101.70 | D0_SI1 -104.32, D1_SI0 -103.19 | D1_SI0 | +1.48 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.133333, 0.583333 | -53.56 | D0_SI1 -60.72, D1_SI0 -53.04 | D1_SI0 | -0.52 | 2.65 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.225, 0.0833333 | -125.56 | D0_SI1 -125.91, D1_SI0 -135.78 | D0_SI1 | +0.35 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.225, 0.3 | -101.98 | D0_SI1 -100.51, D1_SI0 -108.84 | D0_SI1 | -1.46 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.3, 0.133333 | -135.53 | D0_SI1 -134.94, D1_SI0 -152.00 | D0_SI1 | -0.59 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.3, 0.3 | -119.69 | D0_SI1 -117.72, D1_SI0 -130.75 | D0_SI1 | -1.97 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.4, 0.133333 | -154.57 | D0_SI1 -154.45, D1_SI0 -172.18 | D0_SI1 | -0.12 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.4, 0.3 | -138.34 | D0_SI1 -136.77, D1_SI0 -150.19 | D0_SI1 | -1.57 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.541667, 0.0833333 | -185.64 | D0_SI1 -185.93, D1_SI0 -195.15 | D0_SI1 | +0.30 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.541667, 0.3 | -160.03 | D0_SI1 -158.71, D1_SI0 -166.22 | D0_SI1 | -1.31 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.666667, 0.0583333 | -205.55 | D0_SI1 -207.76, D1_SI0 -206.94 | D1_SI0 | +1.39 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.666667, 0.583333 | -147.02 | D0_SI1 -159.65, D1_SI0 -146.64 | D1_SI0 | -0.38 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.833333, 0.0233333 | -220.47 | D0_SI1 -235.06, D1_SI0 -220.64 | D1_SI0 | +0.17 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 0.833333, 0.833333 | -136.03 | D0_SI1 -171.14, D1_SI0 -136.28 | D1_SI0 | +0.24 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 1.16667, 0.0233333 | -224.59 | D0_SI1 -259.13, D1_SI0 -225.53 | D1_SI0 | +0.94 | 3.00 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 1.16667, 1.16667 | -125.41 | D0_SI1 -194.84, D1_SI0 -125.69 | D1_SI0 | +0.28 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.0416667, 0.0166667 | 303.03 | D0_SI1 302.03, D1_SI0 211.46 | D0_SI1 | +1.00 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.0416667, 0.0366667 | 294.82 | D0_SI1 293.81, D1_SI0 202.91 | D0_SI1 | +1.01 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.0416667, 1.33333 | 127.88 | D0_SI1 126.44, D1_SI0 109.70 | D0_SI1 | +1.44 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.136667, 0.0666667 | 322.82 | D0_SI1 322.74, D1_SI0 235.30 | D0_SI1 | +0.08 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.136667, 1.08333 | 179.22 | D0_SI1 178.78, D1_SI0 154.78 | D0_SI1 | +0.44 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.25, 0.133333 | 347.67 | D0_SI1 346.66, D1_SI0 264.01 | D0_SI1 | +1.01 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.25, 0.833333 | 243.93 | D0_SI1 243.85, D1_SI0 209.82 | D0_SI1 | +0.08 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.4, 0.25 | 378.32 | D0_SI1 376.85, D1_SI0 299.18 | D0_SI1 | +1.47 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.4, 0.4 | 351.31 | D0_SI1 350.70, D1_SI0 284.69 | D0_SI1 | +0.61 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.4, 0.583333 | 328.54 | D0_SI1 327.48, D1_SI0 275.00 | D0_SI1 | +1.05 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.583333, 0.25 | 450.42 | D0_SI1 449.74, D1_SI0 358.86 | D0_SI1 | +0.67 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.583333, 0.4 | 423.33 | D0_SI1 423.44, D1_SI0 344.31 | D0_SI1 | -0.11 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.583333, 0.583333 | 400.42 | D0_SI1 400.08, D1_SI0 334.52 | D0_SI1 | +0.34 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.833333, 0.133333 | 575.22 | D0_SI1 574.85, D1_SI0 452.44 | D0_SI1 | +0.36 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 0.833333, 0.833333 | 470.34 | D0_SI1 470.69, D1_SI0 397.19 | D0_SI1 | -0.35 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.08333, 0.0666667 | 684.00 | D0_SI1 684.69, D1_SI0 538.35 | D0_SI1 | -0.69 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.08333, 1.08333 | 538.98 | D0_SI1 539.22, D1_SI0 455.90 | D0_SI1 | -0.24 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.33333, 0.0166667 | 781.35 | D0_SI1 781.97, D1_SI0 616.43 | D0_SI1 | -0.62 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.33333, 0.0366667 | 773.34 | D0_SI1 773.95, D1_SI0 607.90 | D0_SI1 | -0.61 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 1.33333, 1.33333 | 605.53 | D0_SI1 605.73, D1_SI0 512.16 | D0_SI1 | -0.20 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.04, 0.0233333 | 263.49 | D0_SI1 140.72, D1_SI0 264.59 | D1_SI0 | -1.10 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.04, 1.33333 | 90.11 | D0_SI1 43.69, D1_SI0 90.60 | D1_SI0 | -0.49 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.133333, 0.0666667 | 275.98 | D0_SI1 154.06, D1_SI0 275.37 | D1_SI0 | +0.61 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.133333, 1.08333 | 131.89 | D0_SI1 74.18, D1_SI0 131.03 | D1_SI0 | +0.86 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.225, 0.133333 | 282.22 | D0_SI1 158.31, D1_SI0 280.84 | D1_SI0 | +1.39 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.225, 0.833333 | 178.40 | D0_SI1 102.97, D1_SI0 178.06 | D1_SI0 | +0.34 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.3, 0.25 | 274.65 | D0_SI1 153.88, D1_SI0 274.13 | D1_SI0 | +0.51 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.3, 0.583333 | 224.76 | D0_SI1 128.31, D1_SI0 224.69 | D1_SI0 | +0.07 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.4, 0.4 | 267.21 | D0_SI1 159.18, D1_SI0 268.34 | D1_SI0 | -1.13 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.583333, 0.25 | 312.90 | D0_SI1 207.14, D1_SI0 312.91 | D1_SI0 | -0.00 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.583333, 0.583333 | 262.58 | D0_SI1 178.07, D1_SI0 262.98 | D1_SI0 | -0.39 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.833333, 0.133333 | 356.40 | D0_SI1 268.39, D1_SI0 355.59 | D1_SI0 | +0.81 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 0.833333, 0.833333 | 251.46 | D0_SI1 199.57, D1_SI0 251.58 | D1_SI0 | -0.12 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.08333, 0.0666667 | 385.18 | D0_SI1 319.79, D1_SI0 385.46 | D1_SI0 | -0.28 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.08333, 1.08333 | 239.20 | D0_SI1 217.55, D1_SI0 239.17 | D1_SI0 | +0.02 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.33333, 0.0233333 | 403.40 | D0_SI1 358.44, D1_SI0 403.77 | D1_SI0 | -0.38 | 3.00 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 1.33333, 1.33333 | 234.30 | D0_SI1 233.17, D1_SI0 227.03 | D0_SI1 | +1.13 | 3.00 |
