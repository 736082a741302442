# One session against one process a step

Made by `make bench` at 8bf00562bb+changes, 2026-12-19 23:36 UTC.

We ran the setup search of bh_dff_tg_1 D_setup_rising_rise at tt_025C_1v80 for one slew pair (D 0.1 ns, CLK 0.1 ns) two ways with the project's simulator settings (method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15, 20 ps maximum step). In the first, the control script of decks/constraint.sp ran the whole search in one ngspice session, and the models were loaded once. In the second, a Python driver ran the same push-out search with one `ngspice -b` process and run folder a transient (decks/step.sp), and every step loaded the models again. The driver places the edges, classifies Q and chooses the next offset as the control script does, and both close the push-out bracket to 0.05 ps. Their setup values must agree within 0.1 ps, or the benchmark fails.

The two values agree within 0.1 ps. The processes took 8.02 times the CPU seconds of the session.

| Figure | One session | One process a step |
|---|---|---|
| Setup value (ps) | 43.529 | 43.529 |
| Transients | 16 | 9 |
| CPU (s) | 11.0 | 88.3 |
| CPU a transient (s) | 0.69 | 9.82 |

CPU seconds are the user and system time of the ngspice processes, and the CPU a transient is the total over the transient count, model loads included. 9 of the session's 16 transients belong to its push-out search. The others search for the capture bound, which the process driver does not run, and their time is in the session's total.

The push-out steps of both ways, in order:

| Step | Session offset (ps) | Session status | Process offset (ps) | Process status | Process CPU (s) |
|---|---|---|---|---|---|
| 0 | 666.667 | PASS | 666.667 | PASS | 10.1 |
| 1 | -333.333 | FAIL | -333.333 | FAIL | 9.5 |
| 2 | 166.667 | PASS | 166.667 | PASS | 9.6 |
| 3 | -83.333 | FAIL | -83.333 | FAIL | 10.1 |
| 4 | 41.667 | PUSH | 41.667 | PUSH | 10.3 |
| 5 | 45.046 | PASS | 45.046 | PASS | 10.7 |
| 6 | 43.731 | PASS | 43.731 | PASS | 9.9 |
| 7 | 43.509 | PUSH | 43.509 | PUSH | 9.8 |
| 8 | 43.529 | PASS | 43.529 | PASS | 8.3 |
