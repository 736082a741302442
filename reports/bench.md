# One session against one process a step

Made by `make bench` at e0297d1ee1, 2026-12-21 21:40 UTC.

We ran the setup search of bh_dff_tg_1 D_setup_rising_rise at tt_025C_1v80 for one slew pair (D 0.1 ns, CLK 0.1 ns) two ways with the project's simulator settings (method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15, 20 ps maximum step). In the first, the control script of decks/constraint.sp ran the whole search in one ngspice session, and the models were loaded once. In the second, a Python driver ran the same push-out search with one `ngspice -b` process and run folder a transient (decks/step.sp), and every step loaded the models again. The driver places the edges, classifies Q and chooses the next offset as the control script does, and both close the push-out bracket to 0.05 ps. Their setup values must agree within 0.1 ps, or the benchmark fails.

The two values agree within 0.1 ps. The processes took 8.69 times the CPU seconds of the session.

| Figure | One session | One process a step |
|---|---|---|
| Setup value (ps) | 75.863 | 75.863 |
| Transients | 17 | 11 |
| CPU (s) | 3.9 | 33.6 |
| CPU a transient (s) | 0.23 | 3.06 |

CPU seconds are the user and system time of the ngspice processes, and the CPU a transient is the total over the transient count, model loads included. 11 of the session's 17 transients belong to its push-out search. The others search for the capture bound, which the process driver does not run, and their time is in the session's total.

The push-out steps of both ways, in order:

| Step | Session offset (ps) | Session status | Process offset (ps) | Process status | Process CPU (s) |
|---|---|---|---|---|---|
| 0 | 666.667 | PASS | 666.667 | PASS | 2.8 |
| 1 | -333.333 | FAIL | -333.333 | FAIL | 2.8 |
| 2 | 166.667 | PASS | 166.667 | PASS | 2.9 |
| 3 | -83.333 | FAIL | -83.333 | FAIL | 2.8 |
| 4 | 41.667 | FAIL | 41.667 | FAIL | 3.0 |
| 5 | 104.167 | PASS | 104.167 | PASS | 3.4 |
| 6 | 87.975 | PASS | 87.975 | PASS | 3.1 |
| 7 | 75.374 | PUSH | 75.374 | PUSH | 3.1 |
| 8 | 75.910 | PASS | 75.910 | PASS | 3.1 |
| 9 | 75.863 | PASS | 75.863 | PASS | 3.2 |
| 10 | 75.843 | PUSH | 75.843 | PUSH | 3.4 |
