# Unseen constraint and pulse-width points

Made by `bihold lib --libraries kitflops --from-raw` at c417641fb2, 2026-12-22 01:38 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). A min_pulse_width table has a CLK-slew index alone, and each of its intervals is visited one third in, the last included. The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

A table searched in several sensitising states is searched in each of them at every point, and the largest direct value is the reference, because the writer takes the largest. The state that gave it at the worst point is named in the table, and every point of such a table is listed below it.

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Set by | Verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 17 | -1.10 | 0.025, 0.04 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 16 | -0.94 | 0.0233333, 1.16667 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 20 | +0.91 | 0.0416667, 1.33333 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 15 | -1.93 | 1.16667, 0.0233333 | 3.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 17 | +2.05 | 0.4, 0.4 | 3.00 | D0_Q1 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 17 | +1.87 | 1.16667, 0.0233333 | 3.00 | D1_Q0 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 16 | +2.63 | 0.583333, 0.666667 | 3.00 | D1_Q0 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 28 | +1.45 | 1.29167, 0.133333 | 3.00 | D0_Q1 | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_hold_rising_fall | 17 | -1.68 | 0.025, 0.04 | 3.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_hold_rising_rise | 16 | -0.94 | 0.0233333, 1.16667 | 2.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_setup_rising_fall | 20 | +1.74 | 0.25, 0.133333 | 3.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_setup_rising_rise | 15 | -2.31 | 1.16667, 0.0233333 | 3.00 | - | pass |

## Tables searched in several states

| Cell | Table | D, CLK slew (ns) | Written (ps) | Direct in each state (ps) | Set by | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.025, 0.025 | -166.14 | D1_Q0 -204.69, D0_Q1 -165.11 | D0_Q1 | -1.04 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.025, 1.16667 | -64.78 | D1_Q0 -63.40, D0_Q1 -101.88 | D1_Q0 | -1.38 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.07, 0.07 | -173.35 | D1_Q0 -209.29, D0_Q1 -172.92 | D0_Q1 | -0.43 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.07, 0.833333 | -100.53 | D1_Q0 -99.98, D0_Q1 -123.35 | D1_Q0 | -0.55 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.133333, 0.133333 | -190.23 | D1_Q0 -215.19, D0_Q1 -190.23 | D0_Q1 | -0.00 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.133333, 0.666667 | -136.66 | D1_Q0 -136.47, D0_Q1 -155.47 | D1_Q0 | -0.19 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.25, 0.25 | -222.35 | D1_Q0 -232.15, D0_Q1 -222.97 | D0_Q1 | +0.62 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.25, 0.541667 | -191.63 | D1_Q0 -191.39, D0_Q1 -205.59 | D1_Q0 | -0.24 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.4, 0.4 | -258.13 | D1_Q0 -263.19, D0_Q1 -260.18 | D0_Q1 | +2.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.541667, 0.25 | -310.06 | D1_Q0 -337.46, D0_Q1 -309.61 | D0_Q1 | -0.44 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.541667, 0.541667 | -290.97 | D1_Q0 -296.37, D0_Q1 -292.26 | D0_Q1 | +1.29 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.666667, 0.133333 | -354.52 | D1_Q0 -405.28, D0_Q1 -353.87 | D0_Q1 | -0.65 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.666667, 0.666667 | -318.62 | D1_Q0 -326.49, D0_Q1 -319.06 | D0_Q1 | +0.44 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.833333, 0.07 | -402.79 | D1_Q0 -474.64, D0_Q1 -403.13 | D0_Q1 | +0.34 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.833333, 0.833333 | -352.28 | D1_Q0 -366.11, D0_Q1 -353.39 | D0_Q1 | +1.11 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 1.16667, 0.025 | -481.56 | D1_Q0 -582.03, D0_Q1 -482.51 | D0_Q1 | +0.95 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 1.16667, 1.16667 | -417.42 | D1_Q0 -443.63, D0_Q1 -418.88 | D0_Q1 | +1.46 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0233333, 0.0233333 | -111.16 | D1_Q0 -110.92, D0_Q1 -251.41 | D1_Q0 | -0.23 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0233333, 1.16667 | -51.11 | D1_Q0 -50.36, D0_Q1 -104.88 | D1_Q0 | -0.75 | 2.52 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0666667, 0.0666667 | -111.44 | D1_Q0 -110.93, D0_Q1 -252.63 | D1_Q0 | -0.52 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0666667, 0.916667 | -62.78 | D1_Q0 -62.73, D0_Q1 -133.66 | D1_Q0 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.133333, 0.133333 | -118.11 | D1_Q0 -117.40, D0_Q1 -250.44 | D1_Q0 | -0.70 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.133333, 0.791667 | -82.41 | D1_Q0 -82.50, D0_Q1 -159.29 | D1_Q0 | +0.09 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.25, 0.25 | -134.86 | D1_Q0 -135.00, D0_Q1 -242.62 | D1_Q0 | +0.14 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.25, 0.583333 | -117.11 | D1_Q0 -117.35, D0_Q1 -196.28 | D1_Q0 | +0.23 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.4, 0.4 | -156.99 | D1_Q0 -157.23, D0_Q1 -233.31 | D1_Q0 | +0.23 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.583333, 0.25 | -198.81 | D1_Q0 -199.13, D0_Q1 -269.31 | D1_Q0 | +0.33 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.583333, 0.583333 | -180.73 | D1_Q0 -181.20, D0_Q1 -222.96 | D1_Q0 | +0.47 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.791667, 0.133333 | -242.94 | D1_Q0 -242.10, D0_Q1 -303.64 | D1_Q0 | -0.84 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.791667, 0.791667 | -204.60 | D1_Q0 -205.31, D0_Q1 -212.52 | D1_Q0 | +0.70 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.916667, 0.0666667 | -271.51 | D1_Q0 -271.09, D0_Q1 -325.70 | D1_Q0 | -0.42 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.916667, 0.916667 | -206.83 | D1_Q0 -218.55, D0_Q1 -206.78 | D0_Q1 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 1.16667, 0.0233333 | -309.04 | D1_Q0 -310.91, D0_Q1 -342.64 | D1_Q0 | +1.87 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 1.16667, 1.16667 | -196.80 | D1_Q0 -243.01, D0_Q1 -196.33 | D0_Q1 | -0.47 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.0733333, 0.0233333 | 233.32 | D1_Q0 234.35, D0_Q1 193.05 | D1_Q0 | -1.03 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.0733333, 0.0666667 | 219.41 | D1_Q0 220.82, D0_Q1 180.37 | D1_Q0 | -1.41 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.0733333, 1.16667 | 128.43 | D1_Q0 89.00, D0_Q1 127.44 | D0_Q1 | +0.98 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.25, 0.133333 | 267.68 | D1_Q0 266.98, D0_Q1 241.34 | D1_Q0 | +0.70 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.25, 0.833333 | 201.81 | D1_Q0 173.17, D0_Q1 202.75 | D0_Q1 | -0.94 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.375, 0.25 | 287.27 | D1_Q0 286.15, D0_Q1 268.19 | D1_Q0 | +1.12 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.375, 0.666667 | 246.56 | D1_Q0 231.89, D0_Q1 246.66 | D0_Q1 | -0.09 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.45, 0.4 | 289.28 | D1_Q0 288.76, D0_Q1 278.83 | D1_Q0 | +0.52 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.45, 0.541667 | 273.69 | D1_Q0 271.30, D0_Q1 272.19 | D0_Q1 | +1.50 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.583333, 0.25 | 360.16 | D1_Q0 360.12, D0_Q1 324.77 | D1_Q0 | +0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.583333, 0.666667 | 308.22 | D1_Q0 305.60, D0_Q1 303.21 | D1_Q0 | +2.63 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.833333, 0.133333 | 467.09 | D1_Q0 467.14, D0_Q1 396.27 | D1_Q0 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.833333, 0.833333 | 373.31 | D1_Q0 373.17, D0_Q1 357.60 | D1_Q0 | +0.14 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 1.16667, 0.0233333 | 593.23 | D1_Q0 594.88, D0_Q1 488.94 | D1_Q0 | -1.64 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 1.16667, 0.0666667 | 579.33 | D1_Q0 581.35, D0_Q1 476.16 | D1_Q0 | -2.02 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 1.16667, 1.16667 | 450.52 | D1_Q0 450.66, D0_Q1 422.87 | D1_Q0 | -0.14 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.04, 0.0233333 | 316.15 | D1_Q0 121.77, D0_Q1 317.23 | D0_Q1 | -1.08 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.04, 0.0666667 | 297.88 | D1_Q0 108.06, D0_Q1 298.51 | D0_Q1 | -0.63 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.04, 1.41667 | 145.81 | D1_Q0 59.77, D0_Q1 146.72 | D0_Q1 | -0.91 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.133333, 0.133333 | 301.07 | D1_Q0 121.39, D0_Q1 300.70 | D0_Q1 | +0.37 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.133333, 1.29167 | 176.53 | D1_Q0 84.42, D0_Q1 177.56 | D0_Q1 | -1.03 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.25, 0.25 | 291.34 | D1_Q0 138.41, D0_Q1 291.09 | D0_Q1 | +0.25 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.25, 1.16667 | 200.82 | D1_Q0 113.89, D0_Q1 201.70 | D0_Q1 | -0.88 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.4, 0.4 | 281.46 | D1_Q0 160.38, D0_Q1 281.44 | D0_Q1 | +0.02 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.4, 1.08333 | 220.56 | D1_Q0 146.20, D0_Q1 221.03 | D0_Q1 | -0.47 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.583333, 0.541667 | 274.49 | D1_Q0 185.56, D0_Q1 275.05 | D0_Q1 | -0.56 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.583333, 1.02083 | 235.22 | D1_Q0 177.66, D0_Q1 236.03 | D0_Q1 | -0.82 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.791667, 0.666667 | 270.07 | D1_Q0 210.46, D0_Q1 269.99 | D0_Q1 | +0.08 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.791667, 0.791667 | 259.29 | D1_Q0 208.04, D0_Q1 259.28 | D0_Q1 | +0.01 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.791667, 0.916667 | 250.26 | D1_Q0 206.70, D0_Q1 250.25 | D0_Q1 | +0.01 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.916667, 0.666667 | 273.01 | D1_Q0 225.04, D0_Q1 272.86 | D0_Q1 | +0.15 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.916667, 0.791667 | 262.22 | D1_Q0 222.58, D0_Q1 262.16 | D0_Q1 | +0.06 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.916667, 0.916667 | 253.17 | D1_Q0 221.21, D0_Q1 253.13 | D0_Q1 | +0.04 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.02083, 0.541667 | 287.60 | D1_Q0 239.94, D0_Q1 287.34 | D0_Q1 | +0.26 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.02083, 1.02083 | 248.30 | D1_Q0 231.63, D0_Q1 248.31 | D0_Q1 | -0.01 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.08333, 0.4 | 306.41 | D1_Q0 252.89, D0_Q1 305.86 | D0_Q1 | +0.54 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.08333, 1.08333 | 245.54 | D1_Q0 237.67, D0_Q1 245.51 | D0_Q1 | +0.04 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.16667, 0.25 | 332.49 | D1_Q0 272.39, D0_Q1 331.32 | D0_Q1 | +1.17 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.16667, 1.16667 | 246.43 | D1_Q0 245.53, D0_Q1 241.97 | D1_Q0 | +0.90 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.29167, 0.133333 | 361.50 | D1_Q0 299.59, D0_Q1 360.05 | D0_Q1 | +1.45 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.29167, 1.29167 | 256.83 | D1_Q0 256.87, D0_Q1 236.92 | D1_Q0 | -0.04 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.41667, 0.0233333 | 402.60 | D1_Q0 341.33, D0_Q1 402.70 | D0_Q1 | -0.09 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.41667, 0.0666667 | 384.30 | D1_Q0 326.34, D0_Q1 383.93 | D0_Q1 | +0.37 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.41667, 1.41667 | 267.73 | D1_Q0 267.77, D0_Q1 232.23 | D1_Q0 | -0.04 | 3.00 |
