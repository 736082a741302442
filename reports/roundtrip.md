# Liberty round trip of the kit libraries

Made by `bihold liberty roundtrip --all` at a3b4a5208e, 2026-12-20 10:37 UTC, 8 workers, one file a worker, 74 s of wall time for the round trip.

Each kit file is read, split into one complete library a cell with a manifest of cell order, merged back from the cell files, and written. OpenSTA reads the written file (`read_liberty`, then a count of its cells), and the semantic diff compares it with the file as read. A file passes when every step ran, OpenSTA printed no warning or error and counted every cell, and the diff is empty. Times are wall seconds in one worker; merge includes reading the cell files, diff includes reading the written file.

| File | Size (MB) | Cells | Parse (s) | Split (s) | Merge (s) | Write (s) | Diff (s) | OpenSTA read_liberty | Diff | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ff_100C_1v65.lib | 12.8 | 428 | 4.3 | 0.5 | 7.5 | 0.3 | 4.7 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_100C_1v95.lib | 12.8 | 428 | 3.6 | 0.5 | 7.0 | 0.4 | 4.6 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | 12.8 | 428 | 2.8 | 0.4 | 5.9 | 0.4 | 5.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | 12.8 | 428 | 3.7 | 0.5 | 5.9 | 0.3 | 4.4 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | 12.8 | 428 | 3.8 | 0.6 | 6.4 | 0.5 | 5.3 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | 12.9 | 428 | 3.0 | 0.6 | 6.5 | 0.3 | 6.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71.3 | 428 | 19.9 | 2.3 | 23.1 | 1.9 | 22.3 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_100C_1v40.lib | 12.8 | 428 | 2.9 | 0.6 | 6.1 | 0.3 | 4.3 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_100C_1v60.lib | 12.8 | 428 | 3.4 | 0.7 | 6.7 | 0.6 | 5.3 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | 12.8 | 428 | 3.2 | 0.5 | 6.8 | 0.4 | 5.4 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | 12.8 | 428 | 4.5 | 0.5 | 5.9 | 0.5 | 5.4 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | 12.8 | 428 | 4.7 | 1.0 | 6.3 | 0.3 | 6.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | 12.8 | 428 | 3.1 | 0.4 | 6.2 | 0.4 | 5.9 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | 12.9 | 428 | 5.5 | 1.1 | 8.1 | 0.5 | 5.7 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 67.9 | 428 | 16.2 | 2.6 | 19.4 | 1.7 | 19.5 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | 12.8 | 428 | 2.9 | 0.5 | 7.8 | 0.3 | 5.8 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 428 | 4.3 | 1.1 | 8.1 | 0.5 | 5.6 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__tt_100C_1v80.lib | 12.8 | 428 | 3.1 | 0.7 | 6.3 | 0.3 | 6.6 | 0 warnings, 428 cells | empty | pass |
| sg13g2_stdcell_fast_1p32V_m40C.lib | 1.7 | 84 | 0.5 | 0.1 | 0.9 | 0.0 | 0.7 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_fast_1p65V_m40C.lib | 1.7 | 84 | 0.4 | 0.1 | 0.9 | 0.0 | 0.5 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_slow_1p08V_125C.lib | 1.7 | 84 | 0.6 | 0.1 | 1.2 | 0.0 | 0.5 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_slow_1p35V_125C.lib | 1.7 | 84 | 0.5 | 0.1 | 1.0 | 0.1 | 0.5 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_typ_1p20V_25C.lib | 1.7 | 84 | 0.5 | 0.1 | 1.2 | 0.0 | 0.6 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_typ_1p50V_25C.lib | 1.7 | 84 | 0.5 | 0.1 | 0.9 | 0.1 | 0.8 | 0 warnings, 84 cells | empty | pass |

All 24 files passed.

## Peer reader

liberty-parser and our reader read and wrote sky130_fd_sc_hd__tt_025C_1v80.lib in the same process, alternating, 3 times each; the medians are given. Our parse includes the strict check of every index and values string.

| Reader | Parse (s) | Write (s) |
|---|---|---|
| bihold.liberty | 3.13 | 0.44 |
| liberty-parser | 10.34 | 0.55 |

Parse speed ratio (liberty-parser time over ours): 3.31. Write: 1.26.

liberty-parser's own round trip of sg13g2_stdcell_typ_1p20V_25C.lib (its parse, then its text), read by OpenSTA and compared with the file by our semantic diff, beside ours:

| Writer | OpenSTA warnings | OpenSTA errors | Cells counted | Diff against the file |
|---|---|---|---|---|
| liberty-parser | 11 | 0 | 84 | 11 differences |
| bihold.liberty | 0 | 0 | 84 | empty |

- OpenSTA on liberty-parser's file: `Warning 1187: build/roundtrip/peer/peer.sg13g2_stdcell_typ_1p20V_25C.lib line 155, wireload 1.0k not found.`
- OpenSTA on liberty-parser's file: `Warning 1187: build/roundtrip/peer/peer.sg13g2_stdcell_typ_1p20V_25C.lib line 156, wireload 5.0k not found.`
- OpenSTA on liberty-parser's file: `Warning 1187: build/roundtrip/peer/peer.sg13g2_stdcell_typ_1p20V_25C.lib line 157, wireload 1.0k not found.`
- OpenSTA on liberty-parser's file: `Warning 1187: build/roundtrip/peer/peer.sg13g2_stdcell_typ_1p20V_25C.lib line 158, wireload 2.0k not found.`
- OpenSTA on liberty-parser's file: `Warning 1187: build/roundtrip/peer/peer.sg13g2_stdcell_typ_1p20V_25C.lib line 159, wireload 5.0k not found.`
- diff: `A:170 B:155 library (sg13g2_stdcell_typ_1p20V_25C)/wire_load_selection (4_metls_routing)/wire_load_from_area (0): value 3: 0_1k in A, 1.0k in B`
- diff: `A:171 B:156 library (sg13g2_stdcell_typ_1p20V_25C)/wire_load_selection (4_metls_routing)/wire_load_from_area (635): value 3: 0_5k in A, 5.0k in B`
- diff: `A:172 B:157 library (sg13g2_stdcell_typ_1p20V_25C)/wire_load_selection (4_metls_routing)/wire_load_from_area (3175): value 3: 1k in A, 1.0k in B`
