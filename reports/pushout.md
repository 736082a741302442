# Push-out at the written constraint values

Made by `bihold sample` at 6b90a02639+changes, 2026-12-20 08:03 UTC.

Library build/lib/cisample_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A keep-value table passes when the largest Q excursion, as a share of the swing, is within the same window. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

40 of 40 points pass.

| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at value (ps) | Push-out or excursion (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.07832 | 276.54 | 304.20 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,9) | 0.01 | 1.5 | 0.00392 | 470.66 | 517.74 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.26061 | 276.54 | 304.19 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,9) | 1.5 | 1.5 | 0.14833 | 470.66 | 517.69 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | inner (5,7) | 0.75 | 0.75 | 0.11815 | 423.30 | 465.59 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.14855 | 275.88 | 303.39 | 9.97 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.01457 | 465.41 | 511.95 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.69527 | 275.89 | 303.46 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.52276 | 465.44 | 511.93 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.33060 | 421.62 | 463.70 | 9.98 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03654 | 275.89 | 303.46 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.00526 | 465.41 | 511.72 | 9.95 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18007 | 275.89 | 303.44 | 9.99 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.12865 | 465.41 | 511.79 | 9.97 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.09617 | 421.60 | 463.61 | 9.96 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.05514 | 276.54 | 304.18 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,7) | 0.01 | 1.5 | 0.08040 | 470.66 | 517.71 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.52741 | 276.54 | 304.19 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,7) | 1.5 | 1.5 | -0.42682 | 470.66 | 517.72 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | inner (5,5) | 0.75 | 0.75 | -0.24438 | 423.30 | 465.62 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.06321 | 271.61 | 298.77 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.00303 | 463.70 | 510.04 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.25252 | 271.53 | 298.69 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.15181 | 463.75 | 509.95 | 9.96 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.11844 | 417.47 | 459.22 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.12541 | 247.01 | 271.61 | 9.96 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.02100 | 433.24 | 476.51 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.66999 | 247.01 | 271.67 | 9.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.51181 | 433.26 | 476.56 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.31776 | 390.86 | 429.95 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03644 | 247.02 | 271.68 | 9.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.00683 | 433.34 | 476.38 | 9.93 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18238 | 247.02 | 271.71 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.13093 | 433.34 | 476.62 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.09659 | 390.89 | 429.89 | 9.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.05975 | 271.01 | 298.11 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.06981 | 463.65 | 509.98 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.54214 | 271.01 | 298.11 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.44000 | 463.65 | 510.01 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | inner (6,5) | 0.75 | 0.75 | -0.25289 | 417.10 | 458.79 | 10.00 | pass |
