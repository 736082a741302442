# Timed-path accuracy

Made by `bihold sample` at 8f2a5b1283+changes, 2026-12-21 21:33 UTC.

Two bh_dff_tg_1 flops are placed with sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 between them: r1/Q drives u1/A, u1/Y drives u2/A and u2/X drives r2/D. Both flops are clocked from the port clk, r1/D is driven from the port d and r2/Q goes to a port. The clock has a 50% duty cycle in both tools. OpenSTA reads a subset of the library that holds the flop alone, with the kit's Liberty for the gates, and reports the arrival at r2/D, the delay of each stage, r2's library setup time and r2's min_pulse_width requirements from its own pulse-width report. Its shortest period is the larger of the arrival plus the setup time and twice the larger pulse-width requirement.

ngspice simulates the same circuit with every plain netlist through the pre-layout estimate, the kit gates included. Both flops start as the benches do, from an operating point with the clock high and both latches of each set, r1/D moving to its new level while the clock is high; the clock then falls and, after its low phase, is a sum of straight ramps of the clock slew, so a half period shorter than the ramp gives a partial swing. The arrival and the stage delays are measured at the library's thresholds at a long period of 10 ns, where r2's clock-to-Q is the nominal one. The shortest period is the one at which r2's clock-to-Q from the capture edge pushes out past 10% of the nominal, or at which r2 no longer captures at that edge, found by bracket and bisection, with regula falsi while the short end still captures, to 1 ps. Each figure must be within 10% of ngspice.

Note that sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__buf_1 are in the training list of the pre-layout estimate (cells/prelayout.toml), so their estimated netlists are not independent of the fit.

Library build/lib/cisample_tt_025C_1v80_candidates.lib, corner tt_025C_1v80.

## Figures

| Clock slew (ns) | r1 Q edge | Figure | OpenSTA (ns) | ngspice (ns) | Error (%) | Error (ps) | Verdict |
|---|---|---|---|---|---|---|---|
| 0.1 | rise | arrival | 0.43087 | 0.43679 | -1.36 | -5.9 | pass |
| 0.1 | rise | period | 0.53643 | 0.55564 | -3.46 | -19.2 | pass |
| 0.1 | fall | arrival | 0.44690 | 0.46104 | -3.07 | -14.1 | pass |
| 0.1 | fall | period | 0.50091 | 0.53171 | -5.79 | -30.8 | pass |
| 1.5 | rise | arrival | 0.61620 | 0.62204 | -0.94 | -5.8 | pass |
| 1.5 | rise | period | 2.90108 | 2.90121 | -0.00 | -0.1 | pass |
| 1.5 | fall | arrival | 0.62885 | 0.64287 | -2.18 | -14.0 | pass |
| 1.5 | fall | period | 2.90108 | 2.89290 | +0.28 | +8.2 | pass |

## Stages

Each stage's delay in both tools, and the difference of OpenSTA from ngspice.

| Clock slew (ns) | r1 Q edge | Stage | OpenSTA (ns) | ngspice (ns) | Difference |
|---|---|---|---|---|---|
| 0.1 | rise | r1 CLK to Q | 0.33045 | 0.32985 | +0.2% (+0.6 ps) |
| 0.1 | rise | u1 inv_1 A to Y | 0.03124 | 0.02982 | +4.8% (+1.4 ps) |
| 0.1 | rise | u2 buf_1 A to X | 0.06918 | 0.07712 | -10.3% (-7.9 ps) |
| 0.1 | fall | r1 CLK to Q | 0.34260 | 0.34205 | +0.2% (+0.5 ps) |
| 0.1 | fall | u1 inv_1 A to Y | 0.03912 | 0.04536 | -13.8% (-6.2 ps) |
| 0.1 | fall | u2 buf_1 A to X | 0.06518 | 0.07363 | -11.5% (-8.4 ps) |
| 1.5 | rise | r1 CLK to Q | 0.51578 | 0.51510 | +0.1% (+0.7 ps) |
| 1.5 | rise | u1 inv_1 A to Y | 0.03124 | 0.02982 | +4.8% (+1.4 ps) |
| 1.5 | rise | u2 buf_1 A to X | 0.06918 | 0.07712 | -10.3% (-7.9 ps) |
| 1.5 | fall | r1 CLK to Q | 0.52454 | 0.52389 | +0.1% (+0.7 ps) |
| 1.5 | fall | u1 inv_1 A to Y | 0.03913 | 0.04536 | -13.7% (-6.2 ps) |
| 1.5 | fall | u2 buf_1 A to X | 0.06518 | 0.07363 | -11.5% (-8.4 ps) |

## Shortest period

OpenSTA's terms and the bound that set its period, beside ngspice's search. The pulse-width requirements are those of OpenSTA's report on r2/CLK at the clock slew. Just below says what r2 did at the short end of ngspice's final bracket, a push-out past the limit or a failed capture.

| Clock slew (ns) | r1 Q edge | Arrival + setup (ns) | Setup (ns) | High (ns) | Low (ns) | 2 x larger (ns) | Set by | ngspice period (ns) | Just below | r2 nominal clock-to-Q (ns) | Transients |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | rise | 0.53643 | 0.10556 | 0.16781 | 0.25046 | 0.50091 | arrival plus setup | 0.55564 | push-out | 0.32606 | 15 |
| 0.1 | fall | 0.49929 | 0.05239 | 0.16781 | 0.25046 | 0.50091 | pulse width | 0.53171 | push-out | 0.30885 | 16 |
| 1.5 | rise | 0.56987 | -0.04634 | 1.39348 | 1.45054 | 2.90108 | pulse width | 2.90121 | failed capture | 0.50791 | 16 |
| 1.5 | fall | 0.61800 | -0.01085 | 1.39348 | 1.45054 | 2.90108 | pulse width | 2.89290 | failed capture | 0.49409 | 16 |

The worst figure is the period at -5.79%, clock slew 0.1 ns, Q fall, so the gate passes.
