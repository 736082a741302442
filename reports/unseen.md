# Unseen constraint points

Made by `bihold sample` at ea198ab952+changes, 2026-12-20 17:30 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Verdict |
|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D_hold_rising_fall | 16 | -1.54 | 0.04, 0.04 | 2.26 | pass |
| bh_dff_tg_1 | D_hold_rising_rise | 16 | -0.92 | 0.0233333, 1.16667 | 2.00 | pass |
| bh_dff_tg_1 | D_setup_rising_fall | 20 | +0.93 | 0.0416667, 1.33333 | 2.00 | pass |
| bh_dff_tg_1 | D_setup_rising_rise | 16 | -1.83 | 1.16667, 0.0233333 | 3.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 17 | -1.14 | 0.025, 0.04 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 16 | -0.94 | 0.0233333, 1.16667 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 20 | +0.89 | 0.0416667, 1.33333 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 15 | -1.89 | 1.16667, 0.0233333 | 3.00 | pass |
