# Push-out at the written constraint values

Made by `bihold sample` at 8f2a5b1283+changes, 2026-12-21 21:33 UTC.

Library build/lib/cisample_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Every run started in the clocked prior state of the benches: the operating point solved with CLK high and both latches at Q's old level, a pin whose starting level differs moved while CLK was high, then CLK fell and stayed low for its low phase before the tested edges. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings after that low phase began.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A flop that must keep its value flips rather than glitches, so its Q excursion jumps from a fraction of a percent to the whole swing within the search's resolution and no offset shows the window. A keep-value point therefore ran a third time, 1 ps less safe than the written value, and passes when the excursion at the value is at most the window's upper edge and Q's largest distance from its level 1 ps tighter is at least its lower edge. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

A table searched in several sensitising states was simulated in each state at the written value, which is the largest of the states' values. In a switching table the state with the largest push-out sets the entry and must be within the window; in a keep-value table the state with the largest distance at the tighter run sets it and must pass as above. Every other state must stay at or under the window's upper edge at the value, and a state that fails to capture or settle fails the point. The columns give the state that sets the entry and each state's figure at the value; the clock-to-Q columns are those of the state that sets it.

Every min_pulse_width table was read at its first and last CLK slew and at the inner one nearest the middle of its range, and each data level of the table was simulated at the written width, which is the largest of the levels' values. A pulse is two full ramps of the clock's ramp whose 50% points are the width apart, and a pulse narrower than the ramp is their sum, so it turns back before the rail. D moved to the new level in the prior state, while CLK was high. A high pulse rises after CLK's fall and low phase, and a low pulse is that fall. Clock-to-Q runs from the capturing edge's ideal 50% time (the leading edge of a high pulse, the trailing edge of a low one) to Q's 50% crossing, and its nominal value comes from a wide pulse of the full ramp and 2 clock-to-Q guesses, in the same session.

A pulse-width point is judged like a keep-value point. At slow clock slews the flop captures with about its nominal clock-to-Q down to the written width and stops capturing just below it, so no width shows the window. Each point therefore ran a third pulse, 1 ps narrower than the written width, and passes when Q captures at the written width with a push-out at most the window's upper edge and, 1 ps narrower, Q is not captured or pushes out at least the window's lower edge. Of the data levels, the one that fails soonest 1 ps narrower (no capture, else the larger push-out, a tie going to the larger push-out at the width) sets the entry and must pass as above. Every other level must capture within the upper edge at the written width. In the narrower pulse, Q that does not switch once to its new level counts as not captured. In the wide pulse and at the written width, Q that leaves its old level before the capturing edge, a glitch, or a Q that does not settle fails the point, and so do CLK or D off the pulse asked for by more than an edge moved 0.01 ps in any run, and runs that end less than 2 nominal clock-to-Q after the capture time.

46 of 46 points pass.

| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at value (ps) | Push-out or excursion (%) | Set by | Each state (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.07990 | 281.14 | 309.26 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (0,9) | 0.01 | 1.5 | -0.01787 | 499.33 | 549.25 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.26461 | 281.14 | 309.25 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | corner (7,9) | 1.5 | 1.5 | 0.13211 | 499.33 | 549.25 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D setup_rising rise_constraint | inner (5,7) | 0.75 | 0.75 | 0.10830 | 442.11 | 486.29 | 9.99 | - | - | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.13441 | 297.26 | 326.95 | 9.99 | - | - | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.05127 | 512.56 | 563.82 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.68439 | 297.25 | 326.94 | 9.99 | - | - | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.48639 | 512.56 | 563.84 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.30455 | 457.71 | 503.45 | 9.99 | - | - | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03584 | 297.25 | 326.83 | 9.95 | - | - | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.03122 | 512.56 | 563.72 | 9.98 | - | - | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18492 | 297.25 | 327.00 | 10.01 | - | - | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.10633 | 512.56 | 563.82 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.08193 | 457.72 | 503.48 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.04270 | 281.15 | 309.24 | 9.99 | - | - | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (0,7) | 0.01 | 1.5 | 0.11886 | 499.32 | 549.21 | 9.99 | - | - | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.50732 | 281.15 | 309.26 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | corner (8,7) | 1.5 | 1.5 | -0.38453 | 499.32 | 549.25 | 10.00 | - | - | pass |
| bh_dff_tg_1 | D hold_rising fall_constraint | inner (5,5) | 0.75 | 0.75 | -0.21413 | 442.10 | 486.29 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.07457 | 277.84 | 305.59 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.01877 | 494.03 | 543.36 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.26760 | 277.83 | 305.57 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.13585 | 494.09 | 543.45 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.11052 | 437.78 | 481.51 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.11850 | 269.54 | 296.43 | 9.97 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.05333 | 481.98 | 530.14 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.66605 | 269.56 | 296.49 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.48085 | 481.99 | 530.11 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.29662 | 428.42 | 471.17 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03515 | 269.54 | 296.50 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.03334 | 481.98 | 529.99 | 9.96 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18559 | 269.54 | 296.48 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.10779 | 481.98 | 530.07 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.08140 | 428.42 | 471.18 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.03923 | 277.82 | 305.59 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.11720 | 493.96 | 543.34 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.49128 | 277.82 | 305.60 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.38020 | 493.96 | 543.36 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | inner (6,5) | 0.75 | 0.75 | -0.20996 | 437.72 | 481.47 | 9.99 | - | - | pass |

## Pulse widths

| Cell | Table | Point | CLK slew (ns) | Width (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at width (ps) | Push-out at width (%) | Push-out 1 ps narrower (%) | Set by | Each level, at width / 1 ps narrower (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | end (0) | 0.01 | 0.16121 | 281.15 | 309.25 | 10.00 | 11.22 | D1 | D1 10.00 / 11.22, D0 1.37 / 1.43 | pass |
| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | end (9) | 1.5 | 1.39348 | 499.32 | 549.24 | 10.00 | 10.16 | D1 | D1 10.00 / 10.16, D0 7.84 / 7.97 | pass |
| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | inner (7) | 0.75 | 0.74341 | 442.10 | 486.28 | 9.99 | 10.22 | D1 | D1 9.99 / 10.22, D0 8.45 / 8.65 | pass |
| bh_dff_tg_1 | CLK min_pulse_width fall_constraint | end (0) | 0.01 | 0.23550 | 297.16 | 326.80 | 9.98 | 10.70 | D0 | D1 1.94 / 2.03, D0 9.98 / 10.70 | pass |
| bh_dff_tg_1 | CLK min_pulse_width fall_constraint | end (9) | 1.5 | 1.45054 | 512.56 | 554.04 | 8.09 | no capture | D0 | D1 -21.39 / -21.46, D0 8.09 / no capture | pass |
| bh_dff_tg_1 | CLK min_pulse_width fall_constraint | inner (7) | 0.75 | 0.78677 | 457.71 | 502.50 | 9.79 | no capture | D0 | D1 -12.71 / -11.98, D0 9.79 / no capture | pass |

Notes:

- bh_dff_tg_1 CLK min_pulse_width fall_constraint end (9): D0: no capture 1 ps narrower: Q crosses its middle 0 times
- bh_dff_tg_1 CLK min_pulse_width fall_constraint inner (7): D0: no capture 1 ps narrower: Q crosses its middle 0 times
