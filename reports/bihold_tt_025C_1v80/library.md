# bihold_tt_025C_1v80

Made by `bihold lib` at 3c9a7a8872, 2026-12-21 21:50 UTC.

Characterisation at tt_025C_1v80: 3428 constraint slew pairs and 82 pulse-width CLK slews (grid and added points, every state), 44628 transients in their searches, 12.7 transients a search point, 110 ngspice jobs, 9522 CPU seconds and 1793 s of wall time. The whole run, gates included, took 2024 s of wall time.

| Cell | Kit median of constraints (%) | On the kit's own points (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|---|
| bh_dff_tg_1 | no kit table | no kit table | no kit table | yes |
| bh_sdff_tg_1 | no kit table | no kit table | no kit table | yes |

Refinement, points added a table and axis:

| Cell | Table | Probes | Added data slews | Added clock slews |
|---|---|---|---|---|
| bh_dff_tg_1 | CLK_min_pulse_width_fall | 8 | none | 0.15 |
| bh_dff_tg_1 | CLK_min_pulse_width_rise | 8 | none | 0.15 |
| bh_dff_tg_1 | D_hold_rising_fall | 41 | 1.25 | none |
| bh_dff_tg_1 | D_hold_rising_rise | 46 | none | 0.35 |
| bh_dff_tg_1 | D_setup_rising_fall | 44 | 0.105, 1.25 | 0.03, 1.25 |
| bh_dff_tg_1 | D_setup_rising_rise | 45 | none | 0.15 |
| bh_sdff_tg_1 | CLK_min_pulse_width_fall | 8 | none | 0.15, 0.275 |
| bh_sdff_tg_1 | CLK_min_pulse_width_rise | 8 | none | 0.15 |
| bh_sdff_tg_1 | D_hold_rising_fall | 41 | 0.055, 1.25 | 0.055 |
| bh_sdff_tg_1 | D_hold_rising_rise | 46 | none | 0.35 |
| bh_sdff_tg_1 | D_setup_rising_fall | 44 | 0.105, 1.25 | 0.03, 0.075 |
| bh_sdff_tg_1 | D_setup_rising_rise | 45 | none | none |
| bh_sdff_tg_1 | SE_hold_rising_fall | 41 | 0.055, 1.25 | 0.055, 1.25 |
| bh_sdff_tg_1 | SE_hold_rising_rise | 46 | 0.275, 0.625 | 0.075 |
| bh_sdff_tg_1 | SE_setup_rising_fall | 44 | 0.105, 1.25 | 0.03, 1.25 |
| bh_sdff_tg_1 | SE_setup_rising_rise | 45 | 0.275, 1.25 | 1.25 |
| bh_sdff_tg_1 | SI_hold_rising_fall | 41 | 0.055, 1.25 | 0.055 |
| bh_sdff_tg_1 | SI_hold_rising_rise | 46 | none | 0.35 |
| bh_sdff_tg_1 | SI_setup_rising_fall | 44 | 0.105, 1.25 | 0.03, 0.075 |
| bh_sdff_tg_1 | SI_setup_rising_rise | 45 | none | none |

Tables on the index recorded in their cell description, with no refinement: sky130_fd_sc_hd__dfxtp_1 D_hold_rising_fall, sky130_fd_sc_hd__dfxtp_1 D_hold_rising_rise, sky130_fd_sc_hd__dfxtp_1 D_setup_rising_fall, sky130_fd_sc_hd__dfxtp_1 D_setup_rising_rise, sky130_fd_sc_hd__edfxtp_1 DE_hold_rising_fall_D0_Q1, sky130_fd_sc_hd__edfxtp_1 DE_hold_rising_fall_D1_Q0, sky130_fd_sc_hd__edfxtp_1 DE_hold_rising_rise_D0_Q1, sky130_fd_sc_hd__edfxtp_1 DE_hold_rising_rise_D1_Q0, sky130_fd_sc_hd__edfxtp_1 DE_setup_rising_fall_D0_Q1, sky130_fd_sc_hd__edfxtp_1 DE_setup_rising_fall_D1_Q0, sky130_fd_sc_hd__edfxtp_1 DE_setup_rising_rise_D0_Q1, sky130_fd_sc_hd__edfxtp_1 DE_setup_rising_rise_D1_Q0, sky130_fd_sc_hd__edfxtp_1 D_hold_rising_fall, sky130_fd_sc_hd__edfxtp_1 D_hold_rising_rise, sky130_fd_sc_hd__edfxtp_1 D_setup_rising_fall, sky130_fd_sc_hd__edfxtp_1 D_setup_rising_rise.

Failures: none.
