# Push-out at the written constraint values

Made by `bihold lib` at 3c9a7a8872, 2026-12-21 21:49 UTC.

Library build/librun/lib/bihold_tt_025C_1v80_candidates.lib at tt_025C_1v80. Every setup and hold table was read at its four grid corners and at the inner grid point nearest the middle of each axis range. At each point one transient placed D's 50% crossing exactly at the written value from CLK's 50% crossing, and a relaxed one placed it 2 ramp lengths of each edge and 3 clock-to-Q guesses away on the safe side for the nominal clock-to-Q. Every run started in the clocked prior state of the benches: the operating point solved with CLK high and both latches at Q's old level, a pin whose starting level differs moved while CLK was high, then CLK fell and stayed low for its low phase before the tested edges. Each table ran in one ngspice session with the project's simulator settings, and clock-to-Q was measured from the written waveforms by linear interpolation of the 50% crossings after that low phase began.

A switching table passes when its push-out is within 2 points of the cell's push-out fraction. A flop that must keep its value flips rather than glitches, so its Q excursion jumps from a fraction of a percent to the whole swing within the search's resolution and no offset shows the window. A keep-value point therefore ran a third time, 1 ps less safe than the written value, and passes when the excursion at the value is at most the window's upper edge and Q's largest distance from its level 1 ps tighter is at least its lower edge. A glitch, a Q that does not settle, or D placed more than 0.01 ps off the value fails the point.

A table searched in several sensitising states was simulated in each state at the written value, which is the largest of the states' values. In a switching table the state with the largest push-out sets the entry and must be within the window; in a keep-value table the state with the largest distance at the tighter run sets it and must pass as above. Every other state must stay at or under the window's upper edge at the value, and a state that fails to capture or settle fails the point. The columns give the state that sets the entry and each state's figure at the value; the clock-to-Q columns are those of the state that sets it.

Every min_pulse_width table was read at its first and last CLK slew and at the inner one nearest the middle of its range, and each data level of the table was simulated at the written width, which is the largest of the levels' values. A pulse is two full ramps of the clock's ramp whose 50% points are the width apart, and a pulse narrower than the ramp is their sum, so it turns back before the rail. D moved to the new level in the prior state, while CLK was high. A high pulse rises after CLK's fall and low phase, and a low pulse is that fall. Clock-to-Q runs from the capturing edge's ideal 50% time (the leading edge of a high pulse, the trailing edge of a low one) to Q's 50% crossing, and its nominal value comes from a wide pulse of the full ramp and 2 clock-to-Q guesses, in the same session.

A pulse-width point is judged like a keep-value point. At slow clock slews the flop captures with about its nominal clock-to-Q down to the written width and stops capturing just below it, so no width shows the window. Each point therefore ran a third pulse, 1 ps narrower than the written width, and passes when Q captures at the written width with a push-out at most the window's upper edge and, 1 ps narrower, Q is not captured or pushes out at least the window's lower edge. Of the data levels, the one that fails soonest 1 ps narrower (no capture, else the larger push-out, a tie going to the larger push-out at the width) sets the entry and must pass as above. Every other level must capture within the upper edge at the written width. In the narrower pulse, Q that does not switch once to its new level counts as not captured. In the wide pulse and at the written width, Q that leaves its old level before the capturing edge, a glitch, or a Q that does not settle fails the point, and so do CLK or D off the pulse asked for by more than an edge moved 0.01 ps in any run, and runs that end less than 2 nominal clock-to-Q after the capture time.

92 of 92 points pass.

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
| bh_sdff_tg_1 | D setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.15667 | 281.52 | 309.67 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.05503 | 501.44 | 551.58 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.39463 | 281.51 | 309.65 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.27711 | 501.45 | 551.57 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.21323 | 443.47 | 487.79 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.30893 | 299.08 | 328.47 | 9.82 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | 0.12523 | 516.14 | 567.72 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.90923 | 299.17 | 329.07 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.72565 | 516.17 | 567.72 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | D setup_rising fall_constraint | inner (5,8) | 0.75 | 0.75 | 0.49760 | 460.56 | 506.61 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.09644 | 299.19 | 329.03 | 9.97 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.03815 | 516.15 | 567.32 | 9.91 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.30668 | 299.19 | 329.14 | 10.01 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.25512 | 516.15 | 567.53 | 9.96 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.18891 | 460.56 | 506.05 | 9.88 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.11805 | 281.51 | 309.67 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | -0.02861 | 501.45 | 551.56 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.62617 | 281.51 | 309.67 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.61007 | 501.45 | 551.59 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | D hold_rising fall_constraint | inner (6,6) | 0.75 | 0.75 | -0.38013 | 443.46 | 487.80 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.15277 | 281.52 | 309.66 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.05134 | 501.45 | 551.58 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising rise_constraint | corner (7,0) | 1.5 | 0.01 | 0.39424 | 281.52 | 309.65 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising rise_constraint | corner (7,8) | 1.5 | 1.5 | 0.27668 | 501.45 | 551.59 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising rise_constraint | inner (5,6) | 0.75 | 0.75 | 0.21257 | 443.47 | 487.78 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.31206 | 299.06 | 328.45 | 9.82 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | 0.12769 | 516.14 | 567.66 | 9.98 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.91057 | 299.19 | 329.07 | 9.99 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.72664 | 516.14 | 567.75 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI setup_rising fall_constraint | inner (5,8) | 0.75 | 0.75 | 0.49941 | 460.56 | 506.62 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.09280 | 299.17 | 329.00 | 9.97 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | -0.03454 | 516.14 | 567.66 | 9.98 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising rise_constraint | corner (8,0) | 1.5 | 0.01 | -0.30622 | 299.17 | 329.13 | 10.01 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising rise_constraint | corner (8,8) | 1.5 | 1.5 | -0.25472 | 516.14 | 567.67 | 9.98 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | -0.18831 | 460.56 | 506.48 | 9.97 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.12068 | 281.53 | 309.68 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising fall_constraint | corner (0,8) | 0.01 | 1.5 | -0.03080 | 501.45 | 551.58 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.62706 | 281.53 | 309.68 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising fall_constraint | corner (9,8) | 1.5 | 1.5 | -0.61101 | 501.45 | 551.59 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SI hold_rising fall_constraint | inner (6,6) | 0.75 | 0.75 | -0.38160 | 443.46 | 487.81 | 10.00 | - | - | pass |
| bh_sdff_tg_1 | SE setup_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | 0.25934 | 299.10 | 328.57 | 9.85 | D1_SI0 | D0_SI1 0.11, D1_SI0 9.85 | pass |
| bh_sdff_tg_1 | SE setup_rising rise_constraint | corner (0,9) | 0.01 | 1.5 | 0.07460 | 516.15 | 567.74 | 10.00 | D1_SI0 | D0_SI1 -1.30, D1_SI0 10.00 | pass |
| bh_sdff_tg_1 | SE setup_rising rise_constraint | corner (9,0) | 1.5 | 0.01 | 0.40780 | 299.19 | 329.06 | 9.98 | D1_SI0 | D0_SI1 3.99, D1_SI0 9.98 | pass |
| bh_sdff_tg_1 | SE setup_rising rise_constraint | corner (9,9) | 1.5 | 1.5 | 0.24258 | 501.45 | 551.58 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 3.25 | pass |
| bh_sdff_tg_1 | SE setup_rising rise_constraint | inner (6,6) | 0.75 | 0.75 | 0.25557 | 460.56 | 506.61 | 10.00 | D1_SI0 | D0_SI1 -0.86, D1_SI0 10.00 | pass |
| bh_sdff_tg_1 | SE setup_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | 0.29261 | 299.07 | 328.54 | 9.85 | D0_SI1 | D0_SI1 9.85, D1_SI0 0.46 | pass |
| bh_sdff_tg_1 | SE setup_rising fall_constraint | corner (0,10) | 0.01 | 1.5 | 0.10907 | 516.15 | 567.73 | 9.99 | D0_SI1 | D0_SI1 9.99, D1_SI0 4.75 | pass |
| bh_sdff_tg_1 | SE setup_rising fall_constraint | corner (8,0) | 1.5 | 0.01 | 0.83288 | 299.19 | 329.11 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 -0.01 | pass |
| bh_sdff_tg_1 | SE setup_rising fall_constraint | corner (8,10) | 1.5 | 1.5 | 0.64924 | 516.16 | 567.71 | 9.99 | D0_SI1 | D0_SI1 9.99, D1_SI0 -2.61 | pass |
| bh_sdff_tg_1 | SE setup_rising fall_constraint | inner (5,7) | 0.75 | 0.75 | 0.44718 | 460.56 | 506.61 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 -1.47 | pass |
| bh_sdff_tg_1 | SE hold_rising rise_constraint | corner (0,0) | 0.01 | 0.01 | -0.06851 | 281.51 | 309.66 | 10.00 | D1_SI0 | D0_SI1 2.36, D1_SI0 10.00 | pass |
| bh_sdff_tg_1 | SE hold_rising rise_constraint | corner (0,8) | 0.01 | 1.5 | 0.02157 | 501.45 | 551.57 | 9.99 | D1_SI0 | D0_SI1 -1.43, D1_SI0 9.99 | pass |
| bh_sdff_tg_1 | SE hold_rising rise_constraint | corner (10,0) | 1.5 | 0.01 | -0.22738 | 281.51 | 309.67 | 10.00 | D1_SI0 | D0_SI1 0.42, D1_SI0 10.00 | pass |
| bh_sdff_tg_1 | SE hold_rising rise_constraint | corner (10,8) | 1.5 | 1.5 | -0.11387 | 501.45 | 551.59 | 10.00 | D1_SI0 | D0_SI1 -1.42, D1_SI0 10.00 | pass |
| bh_sdff_tg_1 | SE hold_rising rise_constraint | inner (8,6) | 0.75 | 0.75 | -0.13845 | 443.46 | 487.79 | 10.00 | D1_SI0 | D0_SI1 -0.38, D1_SI0 10.00 | pass |
| bh_sdff_tg_1 | SE hold_rising fall_constraint | corner (0,0) | 0.01 | 0.01 | -0.11267 | 281.53 | 309.68 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 -0.15 | pass |
| bh_sdff_tg_1 | SE hold_rising fall_constraint | corner (0,9) | 0.01 | 1.5 | -0.01237 | 501.45 | 551.56 | 9.99 | D0_SI1 | D0_SI1 9.99, D1_SI0 -1.51 | pass |
| bh_sdff_tg_1 | SE hold_rising fall_constraint | corner (9,0) | 1.5 | 0.01 | -0.56384 | 281.53 | 309.68 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 -0.08 | pass |
| bh_sdff_tg_1 | SE hold_rising fall_constraint | corner (9,9) | 1.5 | 1.5 | -0.52784 | 501.45 | 551.59 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 4.17 | pass |
| bh_sdff_tg_1 | SE hold_rising fall_constraint | inner (6,6) | 0.75 | 0.75 | -0.32917 | 443.46 | 487.83 | 10.00 | D0_SI1 | D0_SI1 10.00, D1_SI0 -0.62 | pass |

## Pulse widths

| Cell | Table | Point | CLK slew (ns) | Width (ns) | Nominal clock-to-Q (ps) | Clock-to-Q at width (ps) | Push-out at width (%) | Push-out 1 ps narrower (%) | Set by | Each level, at width / 1 ps narrower (%) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | end (0) | 0.01 | 0.16121 | 281.15 | 309.25 | 10.00 | 11.22 | D1 | D1 10.00 / 11.22, D0 1.37 / 1.43 | pass |
| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | end (9) | 1.5 | 1.39348 | 499.32 | 549.24 | 10.00 | 10.16 | D1 | D1 10.00 / 10.16, D0 7.84 / 7.97 | pass |
| bh_dff_tg_1 | CLK min_pulse_width rise_constraint | inner (7) | 0.75 | 0.74341 | 442.10 | 486.28 | 9.99 | 10.22 | D1 | D1 9.99 / 10.22, D0 8.45 / 8.65 | pass |
| bh_dff_tg_1 | CLK min_pulse_width fall_constraint | end (0) | 0.01 | 0.23550 | 297.16 | 326.80 | 9.98 | 10.70 | D0 | D1 1.94 / 2.03, D0 9.98 / 10.70 | pass |
| bh_dff_tg_1 | CLK min_pulse_width fall_constraint | end (9) | 1.5 | 1.45054 | 512.56 | 554.04 | 8.09 | no capture | D0 | D1 -21.39 / -21.46, D0 8.09 / no capture | pass |
| bh_dff_tg_1 | CLK min_pulse_width fall_constraint | inner (7) | 0.75 | 0.78677 | 457.71 | 502.50 | 9.79 | no capture | D0 | D1 -12.71 / -11.98, D0 9.79 / no capture | pass |
| bh_sdff_tg_1 | CLK min_pulse_width rise_constraint | end (0) | 0.01 | 0.16122 | 281.51 | 309.57 | 9.96 | 11.17 | D1 | D1 9.96 / 11.17, D0 1.41 / 1.46 | pass |
| bh_sdff_tg_1 | CLK min_pulse_width rise_constraint | end (9) | 1.5 | 1.39499 | 501.45 | 551.59 | 10.00 | 10.16 | D1 | D1 10.00 / 10.16, D0 7.87 / 8.00 | pass |
| bh_sdff_tg_1 | CLK min_pulse_width rise_constraint | inner (7) | 0.75 | 0.74446 | 443.46 | 487.80 | 10.00 | 10.22 | D1 | D1 10.00 / 10.22, D0 8.46 / 8.65 | pass |
| bh_sdff_tg_1 | CLK min_pulse_width fall_constraint | end (0) | 0.01 | 0.32016 | 298.61 | 328.44 | 9.99 | 10.60 | D0 | D1 0.15 / 0.16, D0 9.99 / 10.60 | pass |
| bh_sdff_tg_1 | CLK min_pulse_width fall_constraint | end (10) | 1.5 | 1.45461 | 516.15 | 567.45 | 9.94 | no capture | D0 | D1 -18.04 / -17.55, D0 9.94 / no capture | pass |
| bh_sdff_tg_1 | CLK min_pulse_width fall_constraint | inner (8) | 0.75 | 0.79443 | 460.57 | 506.45 | 9.96 | no capture | D0 | D1 -11.62 / -10.52, D0 9.96 / no capture | pass |

Notes:

- bh_dff_tg_1 CLK min_pulse_width fall_constraint end (9): D0: no capture 1 ps narrower: Q crosses its middle 0 times
- bh_dff_tg_1 CLK min_pulse_width fall_constraint inner (7): D0: no capture 1 ps narrower: Q crosses its middle 0 times
- bh_sdff_tg_1 CLK min_pulse_width fall_constraint end (10): D0: no capture 1 ps narrower: Q crosses its middle 0 times
- bh_sdff_tg_1 CLK min_pulse_width fall_constraint inner (8): D0: no capture 1 ps narrower: Q crosses its middle 0 times
