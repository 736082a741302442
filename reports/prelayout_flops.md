# Every variant of the estimate on the gated kit flops

Made by `make prelayout-flops` at 5397f4d70e+changes, 2026-12-20 08:20 UTC.

A diagnosis, made after the choice. Each variant of reports/prelayout.md (refitted here from the same extractions) estimates the gated kit flop's plain netlist, which then runs through the constraint and clock-to-Q benches on the index recorded in its cell description. The figures are the kit medians of reports/kit_median.md (the specification's 25% on constraints and 10% on delays and slews for the estimated netlist). They were not used to choose the variant, and the report is written after the coefficients are.

| Cell | Variant | Chosen | Constraint median (%) | On the kit's points (%) | Delay and slew median (%) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | drive1_counts |  | 32.05 | 35.79 | 5.95 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_stages |  | 30.34 | 34.36 | 6.27 |
| sky130_fd_sc_hd__dfxtp_1 | drive1_stages_squared |  | 32.05 | 35.66 | 6.43 |
| sky130_fd_sc_hd__dfxtp_1 | all_counts |  | 34.11 | 37.48 | 7.47 |
| sky130_fd_sc_hd__dfxtp_1 | all_stages | yes | 24.95 | 27.69 | 6.50 |
| sky130_fd_sc_hd__dfxtp_1 | all_stages_squared |  | 27.68 | 30.06 | 7.15 |
