# Unseen constraint points

Made by `make lib` at 03d7913a66, 2026-12-21 02:30 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

A table searched in several sensitising states is searched in each of them at every point, and the largest direct value is the reference, because the writer takes the largest. The state that gave it at the worst point is named in the table, and every point of such a table is listed below it.

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Set by | Verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 17 | -1.15 | 0.025, 0.04 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 16 | -0.94 | 0.0233333, 1.16667 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 20 | +0.89 | 0.0416667, 1.33333 | 2.00 | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 15 | -1.89 | 1.16667, 0.0233333 | 3.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 16 | +2.16 | 0.25, 0.4 | 3.00 | D0_Q1 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 17 | +1.88 | 1.16667, 0.0233333 | 3.00 | D1_Q0 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 16 | -2.06 | 1.16667, 0.0666667 | 3.00 | D1_Q0 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 28 | +1.28 | 1.29167, 0.133333 | 3.00 | D0_Q1 | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_hold_rising_fall | 16 | -2.51 | 0.04, 0.04 | 3.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_hold_rising_rise | 16 | -0.97 | 0.0233333, 1.16667 | 2.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_setup_rising_fall | 20 | +1.51 | 0.25, 0.133333 | 3.00 | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D_setup_rising_rise | 15 | -2.30 | 1.16667, 0.0233333 | 3.00 | - | pass |

## Tables searched in several states

| Cell | Table | D, CLK slew (ns) | Written (ps) | Direct in each state (ps) | Set by | Error (ps) | Bound (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.025, 0.025 | -167.50 | D1_Q0 -211.46, D0_Q1 -166.48 | D0_Q1 | -1.01 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.025, 1.16667 | -72.21 | D1_Q0 -70.76, D0_Q1 -103.17 | D1_Q0 | -1.44 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.07, 0.07 | -174.69 | D1_Q0 -216.42, D0_Q1 -174.30 | D0_Q1 | -0.39 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.07, 0.833333 | -108.14 | D1_Q0 -107.62, D0_Q1 -124.67 | D1_Q0 | -0.52 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.133333, 0.133333 | -191.58 | D1_Q0 -222.67, D0_Q1 -191.57 | D0_Q1 | -0.02 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.133333, 0.583333 | -152.40 | D1_Q0 -151.97, D0_Q1 -159.19 | D1_Q0 | -0.43 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.25, 0.25 | -223.76 | D1_Q0 -239.87, D0_Q1 -224.40 | D0_Q1 | +0.63 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.25, 0.4 | -211.43 | D1_Q0 -216.22, D0_Q1 -213.59 | D0_Q1 | +2.16 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.4, 0.25 | -272.53 | D1_Q0 -294.89, D0_Q1 -272.52 | D0_Q1 | -0.01 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.4, 0.4 | -261.10 | D1_Q0 -271.12, D0_Q1 -261.71 | D0_Q1 | +0.62 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.583333, 0.133333 | -335.10 | D1_Q0 -385.46, D0_Q1 -335.39 | D0_Q1 | +0.29 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.583333, 0.583333 | -301.09 | D1_Q0 -314.63, D0_Q1 -303.00 | D0_Q1 | +1.92 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.833333, 0.07 | -404.62 | D1_Q0 -482.82, D0_Q1 -404.97 | D0_Q1 | +0.35 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 0.833333, 0.833333 | -354.93 | D1_Q0 -374.84, D0_Q1 -355.18 | D0_Q1 | +0.25 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 1.16667, 0.025 | -483.57 | D1_Q0 -590.84, D0_Q1 -484.55 | D0_Q1 | +0.98 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_fall | 1.16667, 1.16667 | -420.32 | D1_Q0 -452.76, D0_Q1 -420.85 | D0_Q1 | +0.52 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0233333, 0.0233333 | -110.81 | D1_Q0 -110.57, D0_Q1 -247.54 | D1_Q0 | -0.23 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0233333, 1.16667 | -50.68 | D1_Q0 -49.98, D0_Q1 -100.46 | D1_Q0 | -0.70 | 2.50 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0666667, 0.0666667 | -111.25 | D1_Q0 -110.78, D0_Q1 -249.02 | D1_Q0 | -0.47 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.0666667, 0.916667 | -62.49 | D1_Q0 -62.44, D0_Q1 -129.38 | D1_Q0 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.133333, 0.133333 | -117.98 | D1_Q0 -117.33, D0_Q1 -246.89 | D1_Q0 | -0.66 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.133333, 0.791667 | -82.17 | D1_Q0 -82.22, D0_Q1 -155.15 | D1_Q0 | +0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.25, 0.25 | -134.76 | D1_Q0 -134.94, D0_Q1 -239.00 | D1_Q0 | +0.19 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.25, 0.583333 | -116.94 | D1_Q0 -117.18, D0_Q1 -192.41 | D1_Q0 | +0.23 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.4, 0.4 | -156.94 | D1_Q0 -157.18, D0_Q1 -229.69 | D1_Q0 | +0.23 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.583333, 0.25 | -198.79 | D1_Q0 -199.12, D0_Q1 -265.92 | D1_Q0 | +0.33 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.583333, 0.583333 | -180.65 | D1_Q0 -181.16, D0_Q1 -219.32 | D1_Q0 | +0.52 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.791667, 0.133333 | -242.81 | D1_Q0 -242.01, D0_Q1 -300.56 | D1_Q0 | -0.80 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.791667, 0.791667 | -203.78 | D1_Q0 -205.19, D0_Q1 -208.89 | D1_Q0 | +1.41 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.916667, 0.0666667 | -271.18 | D1_Q0 -270.76, D0_Q1 -322.65 | D1_Q0 | -0.42 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 0.916667, 0.916667 | -203.21 | D1_Q0 -218.40, D0_Q1 -203.17 | D0_Q1 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 1.16667, 0.0233333 | -308.45 | D1_Q0 -310.32, D0_Q1 -339.43 | D1_Q0 | +1.88 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_hold_rising_rise | 1.16667, 1.16667 | -193.09 | D1_Q0 -242.87, D0_Q1 -192.67 | D0_Q1 | -0.42 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.0733333, 0.0233333 | 240.34 | D1_Q0 241.56, D0_Q1 194.73 | D1_Q0 | -1.22 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.0733333, 0.0666667 | 226.24 | D1_Q0 227.83, D0_Q1 181.94 | D1_Q0 | -1.59 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.0733333, 1.16667 | 129.86 | D1_Q0 96.77, D0_Q1 128.83 | D0_Q1 | +1.03 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.25, 0.133333 | 275.09 | D1_Q0 274.34, D0_Q1 242.98 | D1_Q0 | +0.75 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.25, 0.833333 | 203.34 | D1_Q0 181.08, D0_Q1 204.28 | D0_Q1 | -0.94 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.375, 0.25 | 294.92 | D1_Q0 293.84, D0_Q1 269.89 | D1_Q0 | +1.08 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.375, 0.666667 | 248.24 | D1_Q0 239.89, D0_Q1 248.28 | D0_Q1 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.45, 0.4 | 297.17 | D1_Q0 296.61, D0_Q1 280.58 | D1_Q0 | +0.56 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.45, 0.541667 | 280.01 | D1_Q0 279.25, D0_Q1 273.91 | D1_Q0 | +0.75 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.583333, 0.25 | 368.04 | D1_Q0 367.99, D0_Q1 326.65 | D1_Q0 | +0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.583333, 0.666667 | 313.93 | D1_Q0 313.74, D0_Q1 305.02 | D1_Q0 | +0.19 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.833333, 0.133333 | 475.08 | D1_Q0 475.13, D0_Q1 398.25 | D1_Q0 | -0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 0.833333, 0.833333 | 381.66 | D1_Q0 381.81, D0_Q1 359.54 | D1_Q0 | -0.14 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 1.16667, 0.0233333 | 601.82 | D1_Q0 603.51, D0_Q1 491.25 | D1_Q0 | -1.69 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 1.16667, 0.0666667 | 587.63 | D1_Q0 589.69, D0_Q1 478.41 | D1_Q0 | -2.06 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_fall | 1.16667, 1.16667 | 459.19 | D1_Q0 459.70, D0_Q1 424.97 | D1_Q0 | -0.52 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.04, 0.0233333 | 306.28 | D1_Q0 120.89, D0_Q1 307.20 | D0_Q1 | -0.92 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.04, 0.0666667 | 288.43 | D1_Q0 107.43, D0_Q1 288.96 | D0_Q1 | -0.53 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.04, 1.41667 | 136.02 | D1_Q0 59.32, D0_Q1 136.90 | D0_Q1 | -0.88 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.133333, 0.133333 | 292.73 | D1_Q0 121.03, D0_Q1 292.52 | D0_Q1 | +0.21 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.133333, 1.29167 | 167.04 | D1_Q0 84.01, D0_Q1 168.02 | D0_Q1 | -0.98 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.25, 0.25 | 283.72 | D1_Q0 138.13, D0_Q1 283.58 | D0_Q1 | +0.14 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.25, 1.16667 | 191.68 | D1_Q0 113.54, D0_Q1 192.59 | D0_Q1 | -0.90 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.4, 0.4 | 273.81 | D1_Q0 160.14, D0_Q1 273.80 | D0_Q1 | +0.01 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.4, 1.08333 | 211.70 | D1_Q0 145.90, D0_Q1 212.21 | D0_Q1 | -0.51 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.583333, 0.541667 | 266.66 | D1_Q0 185.34, D0_Q1 267.21 | D0_Q1 | -0.54 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.583333, 1.02083 | 226.59 | D1_Q0 177.41, D0_Q1 227.41 | D0_Q1 | -0.82 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.791667, 0.666667 | 262.16 | D1_Q0 210.26, D0_Q1 262.04 | D0_Q1 | +0.13 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.791667, 0.791667 | 251.15 | D1_Q0 207.82, D0_Q1 251.12 | D0_Q1 | +0.03 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.791667, 0.916667 | 241.93 | D1_Q0 206.46, D0_Q1 241.92 | D0_Q1 | +0.00 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.916667, 0.666667 | 265.12 | D1_Q0 224.83, D0_Q1 264.96 | D0_Q1 | +0.16 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.916667, 0.791667 | 254.12 | D1_Q0 222.40, D0_Q1 254.06 | D0_Q1 | +0.06 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 0.916667, 0.916667 | 244.88 | D1_Q0 220.99, D0_Q1 244.83 | D0_Q1 | +0.05 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.02083, 0.541667 | 279.95 | D1_Q0 239.68, D0_Q1 279.70 | D0_Q1 | +0.25 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.02083, 1.02083 | 239.94 | D1_Q0 231.42, D0_Q1 239.90 | D0_Q1 | +0.04 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.08333, 0.4 | 299.11 | D1_Q0 252.61, D0_Q1 298.56 | D0_Q1 | +0.55 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.08333, 1.08333 | 238.59 | D1_Q0 237.47, D0_Q1 237.06 | D1_Q0 | +1.12 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.16667, 0.25 | 325.37 | D1_Q0 272.00, D0_Q1 324.31 | D0_Q1 | +1.06 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.16667, 1.16667 | 245.24 | D1_Q0 245.31, D0_Q1 233.39 | D1_Q0 | -0.06 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.29167, 0.133333 | 353.82 | D1_Q0 298.80, D0_Q1 352.54 | D0_Q1 | +1.28 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.29167, 1.29167 | 256.58 | D1_Q0 256.64, D0_Q1 228.21 | D1_Q0 | -0.06 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.41667, 0.0233333 | 393.47 | D1_Q0 339.94, D0_Q1 393.45 | D0_Q1 | +0.02 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.41667, 0.0666667 | 375.60 | D1_Q0 325.12, D0_Q1 375.19 | D0_Q1 | +0.41 | 3.00 |
| sky130_fd_sc_hd__edfxtp_1 | DE_setup_rising_rise | 1.41667, 1.41667 | 267.48 | D1_Q0 267.54, D0_Q1 223.33 | D1_Q0 | -0.06 | 3.00 |
