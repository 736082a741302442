# kitflops_tt_025C_1v80

Made by `bihold lib --libraries kitflops --from-raw` at c417641fb2, 2026-12-22 01:39 UTC.

The raw results at tt_025C_1v80 came from an earlier characterisation run in the same build folder; this run wrote and gated the library from them. The whole run took 163 s of wall time.

| Cell | Kit median of constraints (%) | On the kit's own points (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 14.97 | 15.97 | 3.98 | yes |
| sky130_fd_sc_hd__edfxtp_1 | 9.56 | 8.84 | 5.31 | yes |

Failures: none.
