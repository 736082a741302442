# Push-out at the written constraint values

Made by `make lib` at 03d7913a66, 2026-12-21 02:31 UTC.

Library build/make_lib/lib/kitflops_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A flop that must keep its value flips rather than glitches, so its Q excursion jumps from a fraction of a percent to the whole swing within the search's resolution and no offset shows the window. A keep-value point therefore ran a third time, 1 ps less safe than the written value, and passes when the excursion at the value is at most the window's upper edge and Q's largest distance from its level 1 ps tighter is at least its lower edge. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

A table searched in several sensitising states was simulated in each state at the written value, which is the largest of the states' values. In a switching table the state with the largest push-out sets the entry and must be within the window; in a keep-value table the state with the largest distance at the tighter run sets it and must pass as above. Every other state must stay at or under the window's upper edge at the value, and a state that fails to capture or settle fails the point. The columns give the state that sets the entry and each state's figure at the value; the clock-to-Q columns are those of the state that sets it.

60 of 60 points pass.

| Cell | Table | Point | D slew (ns) | CLK slew (ns) | Value (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at value (ps) | Push-out or excursion (%) | Set by | Each state (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.07299 | 278.03 | 305.83 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.01948 | 494.12 | 543.50 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.26621 | 277.94 | 305.71 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.13471 | 494.16 | 543.55 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.10961 | 437.88 | 481.65 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.11267 | 269.60 | 296.50 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | -0.05882 | 481.99 | 530.14 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.65903 | 269.60 | 296.53 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.47367 | 482.00 | 530.18 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.29043 | 428.44 | 471.29 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.03567 | 269.62 | 296.48 | 9.96 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.03267 | 482.09 | 530.24 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.18711 | 269.62 | 296.59 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.10879 | 482.09 | 529.88 | 9.91 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.08232 | 428.48 | 471.23 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.04256 | 277.29 | 304.99 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | 0.11269 | 493.96 | 543.39 | 10.01 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.50387 | 277.29 | 305.01 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.38976 | 493.96 | 543.35 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__dfxtp_1 | D hold_rising fall_constraint | inner (6,5) | 0.75 | 0.75 | -0.21664 | 437.41 | 481.15 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.11338 | 268.92 | 295.81 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.04814 | 484.34 | 532.75 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.37800 | 268.87 | 295.75 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.29092 | 484.36 | 532.73 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.21983 | 429.79 | 472.57 | 9.96 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.26375 | 339.84 | 374.03 | 10.06 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | 0.08469 | 550.63 | 605.68 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.79796 | 339.58 | 373.52 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.61679 | 550.39 | 605.42 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.42328 | 495.34 | 544.84 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.09744 | 334.40 | 367.74 | 9.97 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.03571 | 545.29 | 599.48 | 9.94 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.33774 | 334.40 | 367.80 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.27378 | 545.29 | 599.68 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.20339 | 489.96 | 538.76 | 9.96 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.18614 | 268.02 | 294.82 | 10.00 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (0,7) | 0.01 | 1.5 | -0.04014 | 484.12 | 532.51 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.69460 | 268.02 | 294.80 | 9.99 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | corner (8,7) | 1.5 | 1.5 | -0.56370 | 484.12 | 532.44 | 9.98 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | D hold_rising fall_constraint | inner (5,5) | 0.75 | 0.75 | -0.36870 | 429.19 | 472.00 | 9.97 | - | - | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.30214 | 339.83 | 374.10 | 10.08 | D0_Q1 | D1_Q0 -0.05, D0_Q1 10.08 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (0,14) | 0.01 | 1.5 | 0.12337 | 550.61 | 605.64 | 9.99 | D0_Q1 | D1_Q0 -2.56, D0_Q1 9.99 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (12,0) | 1.5 | 0.01 | 0.39881 | 339.84 | 373.82 | 10.00 | D0_Q1 | D1_Q0 0.09, D0_Q1 10.00 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | corner (12,14) | 1.5 | 1.5 | 0.27455 | 484.35 | 532.55 | 9.95 | D1_Q0 | D1_Q0 9.95, D0_Q1 4.13 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising rise_constraint | inner (5,7) | 0.75 | 0.75 | 0.25328 | 495.41 | 544.92 | 9.99 | D0_Q1 | D1_Q0 -1.64, D0_Q1 9.99 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.22056 | - | - | 0.12 | D1_Q0 | D1_Q0 0.12, D0_Q1 0.24 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (0,9) | 0.01 | 1.5 | 0.10405 | - | - | 0.41 | D0_Q1 | D1_Q0 0.02, D0_Q1 0.41 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (7,0) | 1.5 | 0.01 | 0.69528 | - | - | 0.10 | D1_Q0 | D1_Q0 0.10, D0_Q1 0.24 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | corner (7,9) | 1.5 | 1.5 | 0.53542 | - | - | 0.11 | D1_Q0 | D1_Q0 0.11, D0_Q1 0.10 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.36197 | - | - | 0.13 | D1_Q0 | D1_Q0 0.13, D0_Q1 0.15 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.11113 | - | - | 0.05 | D1_Q0 | D1_Q0 0.05, D0_Q1 0.23 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (0,9) | 0.01 | 1.5 | -0.04935 | - | - | 0.04 | D1_Q0 | D1_Q0 0.04, D0_Q1 0.11 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (9,0) | 1.5 | 0.01 | -0.34209 | - | - | 0.05 | D1_Q0 | D1_Q0 0.05, D0_Q1 0.23 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | corner (9,9) | 1.5 | 1.5 | -0.18023 | - | - | 0.14 | D0_Q1 | D1_Q0 0.02, D0_Q1 0.14 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.20061 | - | - | 0.04 | D1_Q0 | D1_Q0 0.04, D0_Q1 0.14 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.16572 | 334.40 | 367.71 | 9.96 | D0_Q1 | D1_Q0 0.30, D0_Q1 9.96 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | -0.05250 | 484.12 | 532.41 | 9.97 | D1_Q0 | D1_Q0 9.97, D0_Q1 -1.29 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | -0.55016 | 334.40 | 367.71 | 9.96 | D0_Q1 | D1_Q0 -0.05, D0_Q1 9.96 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | corner (8,8) | 1.5 | 1.5 | -0.48405 | 545.29 | 599.82 | 10.00 | D0_Q1 | D1_Q0 1.06, D0_Q1 10.00 | pass |
| sky130_fd_sc_hd__edfxtp_1 | DE hold_rising fall_constraint | inner (6,6) | 0.75 | 0.75 | -0.33817 | 489.96 | 538.93 | 9.99 | D0_Q1 | D1_Q0 2.18, D0_Q1 9.99 | pass |

Notes:

- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (0,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.24%, 0.24% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (0,9): D1_Q0: relaxed excursion 0.02%, 0.02% at 1 ps tighter; D0_Q1: relaxed excursion 0.11%, 100.00% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (7,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.24%, 0.24% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint corner (7,9): D1_Q0: relaxed excursion 0.02%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.11%, 0.10% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint inner (5,7): D1_Q0: relaxed excursion 0.02%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.14%, 0.15% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (0,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.23%, 0.23% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (0,9): D1_Q0: relaxed excursion 0.02%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.12%, 0.11% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (9,0): D1_Q0: relaxed excursion 0.05%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.23%, 0.23% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint corner (9,9): D1_Q0: relaxed excursion 0.02%, 0.02% at 1 ps tighter; D0_Q1: relaxed excursion 0.12%, 100.00% at 1 ps tighter
- sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint inner (6,6): D1_Q0: relaxed excursion 0.03%, 100.00% at 1 ps tighter; D0_Q1: relaxed excursion 0.15%, 0.14% at 1 ps tighter
