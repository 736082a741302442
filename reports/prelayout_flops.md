# Every variant of the estimate on the gated kit flops

Made by `make prelayout-flops` at e3a4256779, 2026-12-20 17:48 UTC.

A diagnosis, made after the choice. Each variant of reports/prelayout.md (refitted here from the same extractions) estimates the gated kit flop's plain netlist, which then runs through the constraint and clock-to-Q benches on the index recorded in its cell description. The figures are the kit medians of reports/kit_median.md (the specification's 25% on constraints and 10% on delays and slews for the estimated netlist). They were not used to choose the variant, and the report is written after the coefficients are.

| Cell | Variant | Chosen | Constraint median (%) | On the kit's points (%) | Delay and slew median (%) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | drive1_stages |  | 20.89 | 25.29 | 5.15 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_reach |  | 18.37 | 21.88 | 5.15 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_marks |  | 14.95 | 16.90 | 4.40 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_marks_reach |  | 16.50 | 18.50 | 4.34 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_reach_marks | yes | 14.46 | 16.46 | 3.95 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_reach_marks_reach |  | 15.42 | 16.99 | 4.12 |
| sky130_fd_sc_hd__dfxtp_1 | all_stages |  | 17.83 | 20.32 | 6.00 |
| sky130_fd_sc_hd__dfxtp_1 | all_reach |  | 16.58 | 19.41 | 5.08 |
| sky130_fd_sc_hd__dfxtp_1 | all_marks |  | 12.80 | 13.75 | 4.34 |
| sky130_fd_sc_hd__dfxtp_1 | all_marks_reach |  | 14.02 | 14.80 | 4.33 |
| sky130_fd_sc_hd__dfxtp_1 | all_reach_marks |  | 13.10 | 13.82 | 4.46 |
| sky130_fd_sc_hd__dfxtp_1 | all_reach_marks_reach |  | 13.08 | 13.77 | 4.46 |
