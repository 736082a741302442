# Push-out at the written constraint values

Made by `bihold sample` at a8022326b4, 2026-12-20 00:10 UTC.

Library build/lib/cisample_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A keep-value table passes when the largest Q excursion, as a share of the swing, is within the same window. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

40 of 40 points pass.

| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at value (ps) | Push-out or excursion (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.03920 | 164.89 | 181.37 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.03707 | 286.68 | 315.25 | 9.97 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.13894 | 164.89 | 181.38 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.09666 | 286.68 | 315.27 | 9.98 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.07690 | 267.77 | 294.47 | 9.97 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.08499 | 167.61 | 184.31 | 9.96 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | -0.00846 | 276.67 | 304.32 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (6,0) | 1.5 | 0.01 | 0.54701 | 167.61 | 184.34 | 9.98 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (6,8) | 1.5 | 1.5 | 0.45343 | 276.68 | 304.34 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | inner (4,6) | 0.75 | 0.75 | 0.27401 | 265.24 | 291.76 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.02024 | 167.61 | 184.36 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,7) | 0.01 | 1.5 | -0.04005 | 276.67 | 304.42 | 10.03 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.08428 | 167.61 | 184.35 | 9.99 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,7) | 1.5 | 1.5 | -0.09233 | 276.67 | 304.24 | 9.96 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | inner (6,5) | 0.75 | 0.75 | -0.06986 | 265.22 | 291.76 | 10.01 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.03406 | 164.89 | 181.37 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.04786 | 286.68 | 315.33 | 9.99 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.43283 | 164.89 | 181.38 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,8) | 1.5 | 1.5 | -0.38654 | 286.68 | 315.34 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | inner (6,6) | 0.75 | 0.75 | -0.21766 | 267.77 | 294.53 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.03516 | 168.05 | 184.86 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.04297 | 286.64 | 314.91 | 9.86 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.14473 | 167.98 | 184.81 | 10.02 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.11402 | 286.71 | 315.19 | 9.93 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.08787 | 269.61 | 296.30 | 9.90 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.08153 | 150.19 | 165.20 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.00389 | 253.92 | 279.21 | 9.96 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (6,0) | 1.5 | 0.01 | 0.54456 | 150.22 | 165.19 | 9.97 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (6,8) | 1.5 | 1.5 | 0.46728 | 253.95 | 279.23 | 9.96 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | inner (4,6) | 0.75 | 0.75 | 0.28163 | 244.58 | 268.95 | 9.97 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.02117 | 150.23 | 165.22 | 9.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,7) | 0.01 | 1.5 | -0.04384 | 254.15 | 279.40 | 9.93 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.09195 | 150.23 | 165.24 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,7) | 1.5 | 1.5 | -0.10572 | 254.15 | 279.47 | 9.96 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | inner (6,5) | 0.75 | 0.75 | -0.07764 | 244.66 | 269.09 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.04007 | 167.74 | 184.51 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.03142 | 287.01 | 315.71 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.45514 | 167.74 | 184.50 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (8,8) | 1.5 | 1.5 | -0.41272 | 287.01 | 315.70 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | inner (6,6) | 0.75 | 0.75 | -0.23412 | 269.62 | 296.58 | 10.00 | pass |
