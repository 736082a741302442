# Second look at one point

Made by `bihold lib --libraries kitflops --from-raw` at c417641fb2, 2026-12-22 01:39 UTC.

Library build/librun/lib/kitflops_tt_025C_1v80_candidates.lib at tt_025C_1v80. For each setup and hold table in the list below, the inner grid point of the table nearest the middle of each axis range was read, and the constrained pin was placed by a plain transient with fixed sources 1 ps on the safe side and 1 ps on the unsafe side of the written value, with a relaxed run for the nominal clock-to-Q. Each run is its own ngspice deck with the project's simulator settings, measured from the written waveforms.

A table searched in several sensitising states is written with the largest of the states' values, so every state was run at that value. Each state must capture within the limit on the safe side, and the state that set the value must exceed the limit or fail to capture on the unsafe side. That state is the one that does (the largest safe-side figure among several), because a flop that must keep its value flips rather than glitches and its safe-side excursion does not tell the states apart. The Set by column names that state.

The pin capacitance is set against a hand value from the gate areas of the transistors whose gate is the pin, W L Cox plus W times the source and drain overlaps, with toxe, epsrox, cgso and cgdo read from the kit's model cards at run time, plus the capacitors on the pin in the simulated netlist (the pre-layout estimate's wire). The ratio bound of 0.7 to 1.4 is our own.

| Figure | Where | Written | Set by | Second look | Limit | Verdict |
|---|---|---|---|---|---|---|
| setup | sky130_fd_sc_hd__edfxtp_1 DE setup_rising rise_constraint at D 0.75 ns, CLK 0.75 ns | 0.26136 ns | D0_Q1 | set by D0_Q1; D1_Q0: nominal clock-to-Q 429.82 ps; push-out -1.54% at +1 ps, push-out -1.52% at -1 ps; D0_Q1: nominal clock-to-Q 495.24 ps; push-out 9.76% at +1 ps, push-out 10.23% at -1 ps | every state's push-out at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| setup | sky130_fd_sc_hd__edfxtp_1 DE setup_rising fall_constraint at D 0.75 ns, CLK 0.75 ns | 0.35345 ns | D1_Q0 | set by D1_Q0; D1_Q0: excursion 0.12% at +1 ps, no capture at -1 ps; D0_Q1: excursion 0.16% at +1 ps, excursion 0.18% at -1 ps | every state's excursion at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| hold | sky130_fd_sc_hd__edfxtp_1 DE hold_rising rise_constraint at D 0.75 ns, CLK 0.75 ns | -0.20071 ns | D1_Q0 | set by D1_Q0; D1_Q0: excursion 0.02% at +1 ps, no capture at -1 ps; D0_Q1: excursion 0.14% at +1 ps, excursion 0.14% at -1 ps | every state's excursion at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |
| hold | sky130_fd_sc_hd__edfxtp_1 DE hold_rising fall_constraint at D 0.75 ns, CLK 0.75 ns | -0.33641 ns | D0_Q1 | set by D0_Q1; D1_Q0: nominal clock-to-Q 429.85 ps; push-out 3.19% at +1 ps, push-out 3.72% at -1 ps; D0_Q1: nominal clock-to-Q 495.27 ps; push-out 7.75% at +1 ps, push-out 13.01% at -1 ps | every state's push-out at most 10% at +1 ps; the state that set the value over it or no capture at -1 ps | pass |

Notes:

- setup: D1_Q0: unsafe run: Q crosses its middle 1 times while it must hold 0 V
- hold: D1_Q0: unsafe run: Q crosses its middle 1 times while it must hold 0 V
