# kitflops_tt_025C_1v80

Made by `make lib` at 03d7913a66, 2026-12-21 02:32 UTC.

The raw results at tt_025C_1v80 came from an earlier characterisation run in the same build folder; this run wrote and gated the library from them. The whole run took 694 s of wall time.

| Cell | Kit median of constraints (%) | On the kit's own points (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 14.46 | 16.46 | 3.95 | yes |
| sky130_fd_sc_hd__edfxtp_1 | 8.86 | 8.46 | 4.88 | yes |

Failures: none.
