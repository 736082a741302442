# CI sample

Made by `bihold sample` at 8f2a5b1283+changes, 2026-12-21 21:33 UTC.

Characterisation at tt_025C_1v80: 674 constraint slew pairs and 40 pulse-width CLK slews (grid and added points, every state), 8769 transients in their searches, 12.3 transients a search point, 34 ngspice jobs, 1434 CPU seconds and 761 s of wall time. The whole run, gates included, took 1036 s of wall time.

| Cell | Kit median of constraints (%) | On the kit's own points (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|---|
| bh_dff_tg_1 | no kit table | no kit table | no kit table | yes |
| sky130_fd_sc_hd__dfxtp_1 | 14.97 | 15.97 | 3.98 | yes |

Refinement, points added a table and axis:

| Cell | Table | Probes | Added data slews | Added clock slews |
|---|---|---|---|---|
| bh_dff_tg_1 | CLK_min_pulse_width_fall | 8 | none | 0.15 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | 8 | none | 0.15 |
| bh_dff_tg_1 | D_hold_rising_fall | 41 | 1.25 | none |
| bh_dff_tg_1 | D_hold_rising_rise | 46 | none | 0.35 |
| bh_dff_tg_1 | D_setup_rising_fall | 44 | 0.105, 1.25 | 0.03, 1.25 |
| bh_dff_tg_1 | D_setup_rising_rise | 45 | none | 0.15 |

Tables on the index recorded in their cell description, with no refinement: sky130_fd_sc_hd__dfxtp_1 D_hold_rising_fall, sky130_fd_sc_hd__dfxtp_1 D_hold_rising_rise, sky130_fd_sc_hd__dfxtp_1 D_setup_rising_fall, sky130_fd_sc_hd__dfxtp_1 D_setup_rising_rise.

Failures: none.
