# CI sample

Made by `bihold sample` at 6b90a02639+changes, 2026-12-20 08:04 UTC.

Characterisation at tt_025C_1v80: 674 constraint slew pairs (grid and added points), 8108 transients in their searches, 12.0 transients a pair, 22 ngspice jobs, 1590 CPU seconds and 416 s of wall time. The whole sample, gates included, took 530 s of wall time.

| Cell | Kit median of constraints (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|
| bh_dff_tg_1 | no kit table | no kit table | yes |
| sky130_fd_sc_hd__dfxtp_1 | 24.95 | 6.50 | yes |

Refinement, points added a table and axis:

| Cell | Table | Probes | Added data slews | Added clock slews |
|---|---|---|---|---|
| bh_dff_tg_1 | D_hold_rising_fall | 41 | 1.25 | none |
| bh_dff_tg_1 | D_hold_rising_rise | 46 | none | 0.35 |
| bh_dff_tg_1 | D_setup_rising_fall | 44 | 0.105, 1.25 | 0.03, 1.25 |
| bh_dff_tg_1 | D_setup_rising_rise | 45 | none | 0.15 |

Tables on the index recorded in their cell description, with no refinement: sky130_fd_sc_hd__dfxtp_1 D_hold_rising_fall, sky130_fd_sc_hd__dfxtp_1 D_hold_rising_rise, sky130_fd_sc_hd__dfxtp_1 D_setup_rising_fall, sky130_fd_sc_hd__dfxtp_1 D_setup_rising_rise.

Failures: none.
