# Timed-path accuracy

Made by `bihold sample` at a8022326b4, 2026-12-20 00:11 UTC.

Two bh_dff_tg_1 flops are placed back to back, r1/Q driving r2/D, both clocked from the port clk and r1/D driven from the port d. OpenSTA reads the library and reports the arrival at r2/D with an ideal clock whose edge is at 0, the clock slew set on the port and on the clock, and r2's D pin capacitance from the library as the only load. ngspice runs the same two netlists under a straight clock ramp of the same slew, with r1 storing the opposite level so that Q switches, and measures from the clock's input threshold to r2/D's output threshold. OpenSTA must be within 10% of ngspice for each clock slew and Q edge.

Library build/lib/cisample_tt_025C_1v80_candidates.lib, corner tt_025C_1v80.

| Clock slew (ns) | Q edge | Load (pF) | OpenSTA (ns) | ngspice (ns) | Error (%) | Verdict |
|---|---|---|---|---|---|---|
| 0.01 | rise | 0.001090 | 0.17062 | 0.16843 | +1.30 | pass |
| 0.01 | fall | 0.001090 | 0.17263 | 0.17106 | +0.91 | pass |
| 0.0165253 | rise | 0.001090 | 0.17293 | 0.17074 | +1.29 | pass |
| 0.0165253 | fall | 0.001090 | 0.17494 | 0.17336 | +0.91 | pass |
| 1.07537 | rise | 0.001090 | 0.28024 | 0.28339 | -1.11 | pass |
| 1.07537 | fall | 0.001090 | 0.27369 | 0.27765 | -1.43 | pass |
| 1.5 | rise | 0.001090 | 0.29243 | 0.29021 | +0.76 | pass |
| 1.5 | fall | 0.001090 | 0.28169 | 0.28015 | +0.55 | pass |

The worst case is -1.43% at clock slew 1.07537 ns, Q fall, so the gate passes.
