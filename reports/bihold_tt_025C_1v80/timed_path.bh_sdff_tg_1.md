# Timed-path accuracy

Made by `make lib` at 03d7913a66, 2026-12-21 02:26 UTC.

Two bh_sdff_tg_1 flops are placed back to back, r1/Q driving r2/D, both clocked from the port clk and r1/D driven from the port d. OpenSTA reads the library and reports the arrival at r2/D with an ideal clock whose edge is at 0, the clock slew set on the port and on the clock, and r2's D pin capacitance from the library as the only load. ngspice runs the same two netlists under a straight clock ramp of the same slew, with r1 storing the opposite level so that Q switches, and measures from the clock's input threshold to r2/D's output threshold. OpenSTA must be within 10% of ngspice for each clock slew and Q edge.

Library build/make_lib/lib/bihold_tt_025C_1v80_candidates.lib, corner tt_025C_1v80.

| Clock slew (ns) | Q edge | Load (pF) | OpenSTA (ns) | ngspice (ns) | Error (%) | Verdict |
|---|---|---|---|---|---|---|
| 0.01 | rise | 0.001673 | 0.29203 | 0.29082 | +0.42 | pass |
| 0.01 | fall | 0.001670 | 0.30778 | 0.30676 | +0.33 | pass |
| 0.0165253 | rise | 0.001673 | 0.29444 | 0.29322 | +0.41 | pass |
| 0.0165253 | fall | 0.001670 | 0.31019 | 0.30916 | +0.33 | pass |
| 1.07537 | rise | 0.001673 | 0.47704 | 0.48344 | -1.32 | pass |
| 1.07537 | fall | 0.001670 | 0.49117 | 0.49783 | -1.34 | pass |
| 1.5 | rise | 0.001673 | 0.51197 | 0.51076 | +0.24 | pass |
| 1.5 | fall | 0.001670 | 0.52474 | 0.52373 | +0.19 | pass |

The worst case is -1.34% at clock slew 1.07537 ns, Q fall, so the gate passes.
