# Push-out at the written constraint values

Made by `bihold sample` at ea198ab952+changes, 2026-12-20 17:30 UTC.

Library build/lib/cisample_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A keep-value table passes when the largest Q excursion, as a share of the swing, is within the same window. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

40 of 40 points pass.

| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at value (ps) | Push-out or excursion (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.07993 | 281.14 | 309.24 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,9) | 0.01 | 1.5 | -0.01786 | 499.33 | 549.25 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.26461 | 281.15 | 309.25 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,9) | 1.5 | 1.5 | 0.13211 | 499.32 | 549.26 | 10.00 | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | inner (5,7) | 0.75 | 0.75 | 0.10828 | 442.11 | 486.29 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.13442 | 297.25 | 326.92 | 9.98 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.05125 | 512.55 | 563.75 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.68437 | 297.28 | 326.98 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.48641 | 512.56 | 563.79 | 9.99 | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.30454 | 457.71 | 503.43 | 9.99 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03584 | 297.25 | 326.84 | 9.95 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.03122 | 512.57 | 563.72 | 9.98 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18491 | 297.25 | 326.95 | 9.99 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.10628 | 512.57 | 563.09 | 9.86 | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.08191 | 457.73 | 503.34 | 9.96 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.04269 | 281.14 | 309.24 | 9.99 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,7) | 0.01 | 1.5 | 0.11885 | 499.32 | 549.23 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.50728 | 281.14 | 309.25 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,7) | 1.5 | 1.5 | -0.38453 | 499.32 | 549.25 | 10.00 | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | inner (5,5) | 0.75 | 0.75 | -0.21413 | 442.11 | 486.31 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.07299 | 278.03 | 305.83 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.01948 | 494.12 | 543.50 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.26621 | 277.94 | 305.71 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.13471 | 494.16 | 543.55 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.10961 | 437.88 | 481.65 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.11267 | 269.60 | 296.50 | 9.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.05882 | 481.99 | 530.14 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.65903 | 269.60 | 296.53 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.47367 | 482.00 | 530.18 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.29043 | 428.44 | 471.29 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03567 | 269.62 | 296.51 | 9.97 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.03267 | 482.09 | 530.24 | 9.99 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18709 | 269.62 | 296.51 | 9.97 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.10879 | 482.09 | 529.88 | 9.91 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.08232 | 428.48 | 471.23 | 9.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.04257 | 277.29 | 305.00 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.11272 | 493.96 | 543.35 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.50387 | 277.29 | 305.01 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.38976 | 493.96 | 543.35 | 10.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | inner (6,5) | 0.75 | 0.75 | -0.21664 | 437.41 | 481.15 | 10.00 | pass |
