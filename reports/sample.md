# CI sample

Made by `bihold sample` at a8022326b4, 2026-12-20 00:11 UTC.

Characterisation at tt_025C_1v80: 576 constraint slew pairs (grid and added points), 6816 transients in their searches, 11.8 transients a pair, 24 ngspice jobs, 1571 CPU seconds and 805 s of wall time. The whole sample, gates included, took 1064 s of wall time.

| Cell | Kit median of constraints (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|
| bh_dff_tg_1 | no kit table | no kit table | yes |
| sky130_fd_sc_hd__dfxtp_1 | 27.82 | 24.55 | left out (signoff/pending) |

Refinement, points added a table and axis:

| Cell | Table | Probes | Added data slews | Added clock slews |
|---|---|---|---|---|
| bh_dff_tg_1 | D_hold_rising_fall | 41 | 0.055 | 0.055 |
| bh_dff_tg_1 | D_hold_rising_rise | 46 | none | none |
| bh_dff_tg_1 | D_setup_rising_fall | 44 | none | none |
| bh_dff_tg_1 | D_setup_rising_rise | 45 | none | none |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 41 | 0.055 | 0.055 |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 46 | none | none |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 44 | none | none |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 45 | none | none |

Failures: none.
