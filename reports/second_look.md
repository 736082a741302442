# Second look at one point

Made by `bihold sample` at ea198ab952+changes, 2026-12-20 17:31 UTC.

Library build/lib/cisample_tt_025C_1v80_candidates.lib at tt_025C_1v80, cell bh_dff_tg_1, pin D. For the setup and hold values, the inner grid point of the table nearest the middle of each axis range was read, and D was placed by a plain transient with fixed sources 1 ps on the safe side and 1 ps on the unsafe side of the written value, with a relaxed run for the nominal clock-to-Q. Each run is its own ngspice deck with the project's simulator settings, measured from the written waveforms.

The pin capacitance is set against a hand value from the gate areas of the transistors whose gate is the pin, W L Cox plus W times the source and drain overlaps, with toxe, epsrox, cgso and cgdo read from the kit's model cards at run time, plus the capacitors on the pin in the simulated netlist (the pre-layout estimate's wire). The ratio bound of 0.7 to 1.4 is our own.

| Figure | Where | Written | Second look | Limit | Verdict |
|---|---|---|---|---|---|
| setup | bh_dff_tg_1 D setup_rising rise_constraint at D 0.75 ns, CLK 0.75 ns | 0.10828 ns | nominal clock-to-Q 442.11 ps; push-out 9.48% at +1 ps, push-out 10.52% at -1 ps | push-out at most 10% at +1 ps, over it or no capture at -1 ps | pass |
| hold | bh_dff_tg_1 D hold_rising fall_constraint at D 0.75 ns, CLK 0.75 ns | -0.21413 ns | nominal clock-to-Q 442.11 ps; push-out 9.77% at +1 ps, push-out 10.22% at -1 ps | push-out at most 10% at +1 ps, over it or no capture at -1 ps | pass |
| capacitance | bh_dff_tg_1 D capacitance | 1.5950 fF | hand 1.7996 fF (wire 0.5052 fF), ratio 0.886 | ratio 0.7 to 1.4 (our own bound) | pass |

Gates on D in the hand value:

| Transistor | Model | W (um) | L (um) | Model card | toxe (nm) | epsrox | cgso (F/m) | cgdo (F/m) | C (fF) |
|---|---|---|---|---|---|---|---|---|---|
| Xdn_p | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | phighvt_model.48 ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:27131) | 4.23 | 3.9 | 5.93202e-11 | 5.93202e-11 | 0.5641 |
| Xdn_n | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 | nshort_model.48 ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice:15247) | 4.148 | 3.9 | 2.44907e-10 | 2.44907e-10 | 0.7302 |
