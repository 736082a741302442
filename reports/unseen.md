# Unseen constraint points

Made by `bihold sample` at a8022326b4, 2026-12-20 00:10 UTC.

Each point lies one third into an interval of the written index (the diagonal and anti-diagonal of those thirds, so every interval of both axes is visited). The direct value is a fresh push-out search there; the written value is the table lookup. The bound is the specification's: min(3 ps, max(2 ps, 5% of the direct value)).

| Cell | Table | Points | Worst error (ps) | At D, CLK slew (ns) | Bound there (ps) | Verdict |
|---|---|---|---|---|---|---|
| bh_dff_tg_1 | D_hold_rising_fall | 16 | -1.51 | 0.025, 1.16667 | 2.16 | pass |
| bh_dff_tg_1 | D_hold_rising_rise | 16 | -0.86 | 0.25, 0.3 | 2.21 | pass |
| bh_dff_tg_1 | D_setup_rising_fall | 16 | +1.11 | 0.0733333, 1.16667 | 2.00 | pass |
| bh_dff_tg_1 | D_setup_rising_rise | 15 | -0.76 | 0.04, 1.16667 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_fall | 16 | -1.45 | 0.025, 1.16667 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_hold_rising_rise | 16 | +0.51 | 0.133333, 0.583333 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_fall | 16 | +1.11 | 0.0733333, 1.16667 | 2.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | D_setup_rising_rise | 15 | -0.87 | 0.04, 0.0666667 | 2.00 | pass |
