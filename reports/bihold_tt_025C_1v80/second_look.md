# Second look at one point

Made by `bihold lib` at 3c9a7a8872, 2026-12-21 21:49 UTC.

Library build/librun/lib/bihold_tt_025C_1v80_candidates.lib at tt_025C_1v80. For each setup and hold table in the list below, the inner grid point of the table nearest the middle of each axis range was read, and the constrained pin was placed by a plain transient with fixed sources 1 ps on the safe side and 1 ps on the unsafe side of the written value, with a relaxed run for the nominal clock-to-Q. Each run is its own ngspice deck with the project's simulator settings, measured from the written waveforms.

A table searched in several sensitising states is written with the largest of the states' values, so every state was run at that value. Each state must capture within the limit on the safe side, and the state that set the value must exceed the limit or fail to capture on the unsafe side. That state is the one that does (the largest safe-side figure among several), because a flop that must keep its value flips rather than glitches and its safe-side excursion does not tell the states apart. The Set by column names that state.

The pin capacitance is set against a hand value from the gate areas of the transistors whose gate is the pin, W L Cox plus W times the source and drain overlaps, with toxe, epsrox, cgso and cgdo read from the kit's model cards at run time, plus the capacitors on the pin in the simulated netlist (the pre-layout estimate's wire). The ratio bound of 0.7 to 1.4 is our own.

| Figure | Where | Written | Set by | Second look | Limit | Verdict |
|---|---|---|---|---|---|---|
| setup | bh_dff_tg_1 D setup_rising rise_constraint at D 0.75 ns, CLK 0.75 ns | 0.10830 ns | - | nominal clock-to-Q 442.11 ps; push-out 9.47% at +1 ps, push-out 10.51% at -1 ps | push-out at most 10% at +1 ps, over it or no capture at -1 ps | pass |
| hold | bh_dff_tg_1 D hold_rising fall_constraint at D 0.75 ns, CLK 0.75 ns | -0.21413 ns | - | nominal clock-to-Q 442.10 ps; push-out 9.77% at +1 ps, push-out 10.23% at -1 ps | push-out at most 10% at +1 ps, over it or no capture at -1 ps | pass |
| setup | bh_sdff_tg_1 SE setup_rising rise_constraint at D 0.75 ns, CLK 0.75 ns | 0.25557 ns | D1_SI0 | set by D1_SI0; D0_SI1: nominal clock-to-Q 443.47 ps; push-out -0.88% at +1 ps, push-out -0.82% at -1 ps; D1_SI0: nominal clock-to-Q 460.56 ps; push-out 9.44% at +1 ps, push-out 10.61% at -1 ps | every state's push-out at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| setup | bh_sdff_tg_1 SE setup_rising fall_constraint at D 0.75 ns, CLK 0.75 ns | 0.44718 ns | D0_SI1 | set by D0_SI1; D0_SI1: nominal clock-to-Q 460.56 ps; push-out 9.43% at +1 ps, push-out 10.61% at -1 ps; D1_SI0: nominal clock-to-Q 443.47 ps; push-out -1.49% at +1 ps, push-out -1.45% at -1 ps | every state's push-out at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| hold | bh_sdff_tg_1 SE hold_rising rise_constraint at D 0.75 ns, CLK 0.75 ns | -0.13845 ns | D1_SI0 | set by D1_SI0; D0_SI1: nominal clock-to-Q 460.56 ps; push-out -0.42% at +1 ps, push-out -0.34% at -1 ps; D1_SI0: nominal clock-to-Q 443.46 ps; push-out 9.83% at +1 ps, push-out 10.17% at -1 ps | every state's push-out at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| hold | bh_sdff_tg_1 SE hold_rising fall_constraint at D 0.75 ns, CLK 0.75 ns | -0.32917 ns | D0_SI1 | set by D0_SI1; D0_SI1: nominal clock-to-Q 443.46 ps; push-out 9.83% at +1 ps, push-out 10.18% at -1 ps; D1_SI0: nominal clock-to-Q 460.56 ps; push-out -0.65% at +1 ps, push-out -0.58% at -1 ps | every state's push-out at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| capacitance | bh_dff_tg_1 D capacitance | 1.5584 fF | - | hand 1.7996 fF (wire 0.5052 fF), ratio 0.866 | ratio 0.7 to 1.4 (our own bound) | pass |

Gates on bh_dff_tg_1 D in the hand value:

| Transistor | Model | W (um) | L (um) | Model card | toxe (nm) | epsrox | cgso (F/m) | cgdo (F/m) | C (fF) |
|---|---|---|---|---|---|---|---|---|---|
| Xdn_p | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | phighvt_model.48 ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:27131) | 4.23 | 3.9 | 5.93202e-11 | 5.93202e-11 | 0.5641 |
| Xdn_n | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | nshort_model.48 ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:15247) | 4.148 | 3.9 | 2.44907e-10 | 2.44907e-10 | 0.7302 |
