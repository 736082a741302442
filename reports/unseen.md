# Unseen constraint points

Made by `bihold sample` at 6b90a02639+changes, 2026-12-20 08:03 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Verdict |
|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D_hold_rising_fall | 16 | -1.93 | 0.04, 1.16667 | 2.94 | pass |
| bh_dff_tg_1 | D_hold_rising_rise | 16 | -0.78 | 0.0233333, 1.16667 | 2.00 | pass |
| bh_dff_tg_1 | D_setup_rising_fall | 20 | +0.91 | 0.0416667, 1.33333 | 2.00 | pass |
| bh_dff_tg_1 | D_setup_rising_rise | 16 | -1.75 | 1.16667, 0.0233333 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 17 | -1.34 | 0.025, 0.04 | 2.80 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 16 | -0.79 | 0.0233333, 1.16667 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 20 | +0.88 | 0.0416667, 1.33333 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 15 | -1.88 | 1.16667, 0.0233333 | 3.00 | pass |
