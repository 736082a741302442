# Timed-path accuracy

Made by `bihold sample` at 6b90a02639+changes, 2026-12-20 08:04 UTC.

Two bh_dff_tg_1 flops are placed back to back, r1/Q driving r2/D, both clocked from the port clk and r1/D driven from the port d. OpenSTA reads the library and reports the arrival at r2/D with an ideal clock whose edge is at 0, the clock slew set on the port and on the clock, and r2's D pin capacitance from the library as the only load. ngspice runs the same two netlists under a straight clock ramp of the same slew, with r1 storing the opposite level so that Q switches, and measures from the clock's input threshold to r2/D's output threshold. OpenSTA must be within 10% of ngspice for each clock slew and Q edge.

Library build/lib/cisample_tt_025C_1v80_candidates.lib, corner tt_025C_1v80.

| Clock slew (ns) | Q edge | Load (pF) | OpenSTA (ns) | ngspice (ns) | Error (%) | Verdict |
|---|---|---|---|---|---|---|
| 0.01 | rise | 0.001552 | 0.28605 | 0.28459 | +0.51 | pass |
| 0.01 | fall | 0.001550 | 0.28376 | 0.28257 | +0.42 | pass |
| 0.0165253 | rise | 0.001552 | 0.28843 | 0.28697 | +0.51 | pass |
| 0.0165253 | fall | 0.001550 | 0.28613 | 0.28494 | +0.42 | pass |
| 1.07537 | rise | 0.001552 | 0.45144 | 0.45691 | -1.20 | pass |
| 1.07537 | fall | 0.001550 | 0.44654 | 0.45243 | -1.30 | pass |
| 1.5 | rise | 0.001552 | 0.48018 | 0.47871 | +0.31 | pass |
| 1.5 | fall | 0.001550 | 0.47330 | 0.47211 | +0.25 | pass |

The worst case is -1.30% at clock slew 1.07537 ns, Q fall, so the gate passes.
