# Timed-path accuracy

Made by `bihold lib` at 3c9a7a8872, 2026-12-21 21:50 UTC.

Two bh_sdff_tg_1 flops are placed with sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 between them: r1/Q drives u1/A, u1/Y drives u2/A and u2/X drives r2/D. Both flops are clocked from the port clk, r1/D is driven from the port d and r2/Q goes to a port. The clock has a 50% duty cycle in both tools. OpenSTA reads a subset of the library that holds the flop alone, with the kit's Liberty for the gates, and reports the arrival at r2/D, the delay of each stage, r2's library setup time and r2's min_pulse_width requirements from its own pulse-width report. Its shortest period is the larger of the arrival plus the setup time and twice the larger pulse-width requirement.

ngspice simulates the same circuit with every plain netlist through the pre-layout estimate, the kit gates included. Both flops start as the benches do, from an operating point with the clock high and both latches of each set, r1/D moving to its new level while the clock is high; the clock then falls and, after its low phase, is a sum of straight ramps of the clock slew, so a half period shorter than the ramp gives a partial swing. The arrival and the stage delays are measured at the library's thresholds at a long period of 10 ns, where r2's clock-to-Q is the nominal one. The shortest period is the one at which r2's clock-to-Q from the capture edge pushes out past 10% of the nominal, or at which r2 no longer captures at that edge, found by bracket and bisection, with regula falsi while the short end still captures, to 1 ps. Each figure must be within 10% of ngspice.

Note that sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 are in the training list of the pre-layout estimate (cells/prelayout.toml), so their estimated netlists are not independent of the fit.

Library build/librun/lib/bihold_tt_025C_1v80_candidates.lib, corner tt_025C_1v80.

## Figures

| Clock slew (ns) | r1 Q edge | Figure | OpenSTA (ns) | ngspice (ns) | Error (%) | Error (ps) | Verdict |
|---|---|---|---|---|---|---|---|
| 0.1 | rise | arrival | 0.43182 | 0.43767 | -1.34 | -5.9 | pass |
| 0.1 | rise | period | 0.70923 | 0.75573 | -6.15 | -46.5 | pass |
| 0.1 | fall | arrival | 0.44949 | 0.46398 | -3.12 | -14.5 | pass |
| 0.1 | fall | period | 0.65048 | 0.60418 | +7.66 | +46.3 | pass |
| 1.5 | rise | arrival | 0.61891 | 0.62469 | -0.92 | -5.8 | pass |
| 1.5 | rise | period | 2.90922 | 2.90928 | -0.00 | -0.1 | pass |
| 1.5 | fall | arrival | 0.63309 | 0.64747 | -2.22 | -14.4 | pass |
| 1.5 | fall | period | 2.90922 | 2.90167 | +0.26 | +7.5 | pass |

## Stages

Each stage's delay in both tools, and the difference of OpenSTA from ngspice.

| Clock slew (ns) | r1 Q edge | Stage | OpenSTA (ns) | ngspice (ns) | Difference |
|---|---|---|---|---|---|
| 0.1 | rise | r1 CLK to Q | 0.33082 | 0.33020 | +0.2% (+0.6 ps) |
| 0.1 | rise | u1 inv_1 A to Y | 0.03123 | 0.02982 | +4.7% (+1.4 ps) |
| 0.1 | rise | u2 buf_1 A to X | 0.06976 | 0.07764 | -10.2% (-7.9 ps) |
| 0.1 | fall | r1 CLK to Q | 0.34454 | 0.34399 | +0.2% (+0.6 ps) |
| 0.1 | fall | u1 inv_1 A to Y | 0.03912 | 0.04536 | -13.8% (-6.2 ps) |
| 0.1 | fall | u2 buf_1 A to X | 0.06582 | 0.07463 | -11.8% (-8.8 ps) |
| 1.5 | rise | r1 CLK to Q | 0.51791 | 0.51721 | +0.1% (+0.7 ps) |
| 1.5 | rise | u1 inv_1 A to Y | 0.03124 | 0.02983 | +4.8% (+1.4 ps) |
| 1.5 | rise | u2 buf_1 A to X | 0.06976 | 0.07765 | -10.2% (-7.9 ps) |
| 1.5 | fall | r1 CLK to Q | 0.52815 | 0.52748 | +0.1% (+0.7 ps) |
| 1.5 | fall | u1 inv_1 A to Y | 0.03912 | 0.04536 | -13.8% (-6.2 ps) |
| 1.5 | fall | u2 buf_1 A to X | 0.06582 | 0.07463 | -11.8% (-8.8 ps) |

## Shortest period

OpenSTA's terms and the bound that set its period, beside ngspice's search. The pulse-width requirements are those of OpenSTA's report on r2/CLK at the clock slew. Just below says what r2 did at the short end of ngspice's final bracket, a push-out past the limit or a failed capture.

| Clock slew (ns) | r1 Q edge | Arrival + setup (ns) | Setup (ns) | High (ns) | Low (ns) | 2 x larger (ns) | Set by | ngspice period (ns) | Just below | r2 nominal clock-to-Q (ns) | Transients |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | rise | 0.70923 | 0.27741 | 0.16816 | 0.32524 | 0.65048 | arrival plus setup | 0.75573 | push-out | 0.32797 | 13 |
| 0.1 | fall | 0.57648 | 0.12699 | 0.16816 | 0.32524 | 0.65048 | pulse width | 0.60418 | push-out | 0.30920 | 15 |
| 1.5 | rise | 0.74925 | 0.13034 | 1.39499 | 1.45461 | 2.90922 | pulse width | 2.90928 | failed capture | 0.51149 | 16 |
| 1.5 | fall | 0.69574 | 0.06265 | 1.39499 | 1.45461 | 2.90922 | pulse width | 2.90167 | failed capture | 0.49621 | 16 |

The worst figure is the period at +7.66%, clock slew 0.1 ns, Q fall, so the gate passes.
