# Push-out at the written constraint values

Made by `bihold lib --libraries kitflops --from-raw` at c417641fb2, 2026-12-22 01:38 UTC.

Library build/librun/lib/kitflops_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Every run started in the clocked prior state of the benches: the operating point solved with CLK high and both latches at Q's old level, a pin whose starting level differs moved while CLK was high, then CLK fell and stayed low for its low phase before the tested edges. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings after that low phase began.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A flop that must keep its value flips rather than glitches, so its Q excursion jumps from a fraction of a percent to the whole swing within the search's resolution and no offset shows the window. A keep-value point therefore ran a third time, 1 ps less safe than the written value, and passes when the excursion at the value is at most the window's upper edge and Q's largest distance from its level 1 ps tighter is at least its lower edge. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

A table searched in several sensitising states was simulated in each state at the written value, which is the largest of the states' values. In a switching table the state with the largest push-out sets the entry and must be within the window; in a keep-value table the state with the largest distance at the tighter run sets it and must pass as above. Every other state must stay at or under the window's upper edge at the value, and a state that fails to capture or settle fails the point. The columns give the state that sets the entry and each state's figure at the value; the clock-to-Q columns are those of the state that sets it.

Every min_pulse_width table was read at its first and last CLK slew and at the inner one nearest the middle of its range, and each data level of the table was simulated at the written width, which is the largest of the levels' values. A pulse is two full ramps of the clock's ramp whose 50% points are the width apart, and a pulse narrower than the ramp is their sum, so it turns back before the rail. D moved to the new level in the prior state, while CLK was high. A high pulse rises after CLK's fall and low phase, and a low pulse is that fall. Clock-to-Q runs from the capturing edge's ideal 50% time (the leading edge of a high pulse, the trailing edge of a low one) to Q's 50% crossing, and its nominal value comes from a wide pulse of the full ramp and 2 clock-to-Q guesses, in the same session.

A pulse-width point is judged like a keep-value point. At slow clock slews the flop captures with about its nominal clock-to-Q down to the written width and stops capturing just below it, so no width shows the window. Each point therefore ran a third pulse, 1 ps narrower than the written width, and passes when Q captures at the written width with a push-out at most the window's upper edge and, 1 ps narrower, Q is not captured or pushes out at least the window's lower edge. Of the data levels, the one that fails soonest 1 ps narrower (no capture, else the larger push-out, a tie going to the larger push-out at the width) sets the entry and must pass as above. Every other level must capture within the upper edge at the written width. In the narrower pulse, Q that does not switch once to its new level counts as not captured. In the wide pulse and at the written width, Q that leaves its old level before the capturing edge, a glitch, or a Q that does not settle fails the point, and so do CLK or D off the pulse asked for by more than an edge moved 0.01 ps in any run, and runs that end less than 2 nominal clock-to-Q after the capture time.

60 of 60 points pass.

| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at value (ps) | Push-out or excursion (%) | Set by | Each state (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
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
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.11493 | 268.93 | 295.70 | 9.96 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.04915 | 484.40 | 532.57 | 9.94 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.38071 | 268.87 | 295.69 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.29232 | 484.40 | 532.53 | 9.94 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.22106 | 429.83 | 472.49 | 9.93 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.27550 | 339.64 | 373.77 | 10.05 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | 0.09618 | 550.50 | 605.48 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.80989 | 339.51 | 373.32 | 9.96 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.62871 | 550.30 | 605.26 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.43388 | 495.17 | 544.63 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.09612 | 339.61 | 373.40 | 9.95 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.03447 | 550.60 | 605.50 | 9.97 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.33387 | 339.61 | 373.50 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.27059 | 550.60 | 605.69 | 10.01 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.20097 | 495.27 | 544.69 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.17862 | 268.94 | 295.82 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | -0.03107 | 484.40 | 532.83 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.68356 | 268.94 | 295.74 | 9.97 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.55020 | 484.40 | 532.73 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | inner (6,5) | 0.75 | 0.75 | -0.35867 | 429.85 | 472.76 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.31209 | 339.62 | 373.81 | 10.07 | D0_Q1 | D1_Q0 -0.04, D0_Q1 10.07 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (0,14) | 0.01 | 1.5 | 0.13328 | 550.49 | 605.51 | 10.00 | D0_Q1 | D1_Q0 -2.52, D0_Q1 10.00 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (12,0) | 1.5 | 0.01 | 0.40800 | 339.67 | 373.58 | 9.98 | D0_Q1 | D1_Q0 0.58, D0_Q1 9.98 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (12,14) | 1.5 | 1.5 | 0.27482 | 484.40 | 532.52 | 9.93 | D1_Q0 | D1_Q0 9.93, D0_Q1 4.90 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | inner (5,7) | 0.75 | 0.75 | 0.26136 | 495.24 | 544.73 | 9.99 | D0_Q1 | D1_Q0 -1.53, D0_Q1 9.99 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.21370 | - | - | 0.12 | D1_Q0 | D1_Q0 0.12, D0_Q1 0.24 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (0,9) | 0.01 | 1.5 | 0.10266 | - | - | 0.42 | D0_Q1 | D1_Q0 0.02, D0_Q1 0.42 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (7,0) | 1.5 | 0.01 | 0.68635 | - | - | 0.10 | D1_Q0 | D1_Q0 0.10, D0_Q1 0.24 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (7,9) | 1.5 | 1.5 | 0.52616 | - | - | 0.11 | D1_Q0 | D1_Q0 0.11, D0_Q1 0.10 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.35345 | - | - | 0.12 | D1_Q0 | D1_Q0 0.12, D0_Q1 0.17 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.11154 | - | - | 0.05 | D1_Q0 | D1_Q0 0.05, D0_Q1 0.23 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (0,9) | 0.01 | 1.5 | -0.04987 | - | - | 0.04 | D1_Q0 | D1_Q0 0.04, D0_Q1 0.11 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (9,0) | 1.5 | 0.01 | -0.34290 | - | - | 0.05 | D1_Q0 | D1_Q0 0.05, D0_Q1 0.23 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (9,9) | 1.5 | 1.5 | -0.18407 | - | - | 0.18 | D0_Q1 | D1_Q0 0.01, D0_Q1 0.18 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.20071 | - | - | 0.04 | D1_Q0 | D1_Q0 0.04, D0_Q1 0.14 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.16437 | 339.61 | 373.49 | 9.97 | D0_Q1 | D1_Q0 0.39, D0_Q1 9.97 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (0,9) | 0.01 | 1.5 | -0.04511 | 484.40 | 532.77 | 9.99 | D1_Q0 | D1_Q0 9.99, D0_Q1 -1.28 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.54799 | 339.61 | 373.49 | 9.97 | D0_Q1 | D1_Q0 -0.04, D0_Q1 9.97 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (9,9) | 1.5 | 1.5 | -0.48194 | 550.60 | 605.40 | 9.95 | D0_Q1 | D1_Q0 1.20, D0_Q1 9.95 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | inner (7,7) | 0.75 | 0.75 | -0.33641 | 495.27 | 544.62 | 9.97 | D0_Q1 | D1_Q0 3.44, D0_Q1 9.97 | pass |

Notes:

- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (0,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.24%, 0.24% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (0,9): D1_Q0: relaxed excursion 0.02%, 0.02% at 1 ps tighter; D0_Q1: relaxed excursion 0.11%, 100.00% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (7,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.24%, 0.24% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (7,9): D1_Q0: relaxed excursion 0.02%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.11%, 0.10% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint inner (5,7): D1_Q0: relaxed excursion 0.02%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.14%, 0.18% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (0,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.23%, 0.23% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (0,9): D1_Q0: relaxed excursion 0.01%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.11%, 0.11% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (9,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.23%, 0.23% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (9,9): D1_Q0: relaxed excursion 0.01%, 0.01% at 1 ps tighter; D0_Q1: relaxed excursion 0.11%, 100.00% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint inner (6,6): D1_Q0: relaxed excursion 0.02%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.15%, 0.14% at 1 ps tighter
