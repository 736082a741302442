# Liberty round trip of the kit libraries

Made by `bihold liberty roundtrip --all` at d27520553e, 2026-12-20 22:02 UTC, 8 workers, one file a worker, 92 s of wall time for the round trip.

Each kit file is read, split into one complete library a cell with a manifest of cell order, merged back from the cell files, and written. OpenSTA reads the original and the written file (`read_liberty`, then a count of its cells), and the semantic diff compares the written file with the file as read. A file passes when every step ran, OpenSTA read both files with no error, gave no warning on the written file that it does not give on the original (same number and text, the file and line left out), and counted every cell, and the diff is empty. Times are wall seconds in one worker; merge includes reading the cell files, diff includes reading the written file.

| File | Size (MB) | Cells | Parse (s) | Split (s) | Merge (s) | Write (s) | Diff (s) | OpenSTA read_liberty | Diff | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ff_100C_1v65.lib | 12.8 | 428 | 4.3 | 0.7 | 10.0 | 0.5 | 6.1 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_100C_1v95.lib | 12.8 | 428 | 5.6 | 1.3 | 10.5 | 0.5 | 7.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | 12.8 | 428 | 4.5 | 1.2 | 9.8 | 0.6 | 5.9 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | 12.8 | 428 | 5.7 | 0.8 | 10.6 | 0.5 | 6.4 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | 12.8 | 428 | 5.1 | 1.0 | 9.1 | 0.5 | 6.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | 12.9 | 428 | 6.0 | 1.0 | 10.7 | 0.7 | 5.4 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71.3 | 428 | 24.9 | 3.4 | 32.5 | 2.3 | 21.1 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_100C_1v40.lib | 12.8 | 428 | 5.8 | 1.1 | 10.5 | 0.5 | 7.1 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_100C_1v60.lib | 12.8 | 428 | 5.2 | 1.2 | 10.2 | 0.7 | 6.5 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | 12.8 | 428 | 4.3 | 0.9 | 10.2 | 0.5 | 5.7 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | 12.8 | 428 | 4.1 | 0.9 | 12.3 | 0.5 | 7.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | 12.8 | 428 | 5.8 | 1.3 | 8.8 | 0.6 | 5.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | 12.8 | 428 | 4.1 | 0.8 | 11.1 | 0.6 | 6.3 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | 12.9 | 428 | 5.8 | 1.3 | 9.7 | 0.4 | 6.8 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 67.9 | 428 | 20.4 | 3.0 | 31.7 | 2.4 | 26.2 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | 12.8 | 428 | 4.3 | 0.8 | 9.9 | 0.5 | 7.0 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 428 | 4.8 | 0.9 | 10.1 | 0.6 | 6.5 | 0 warnings, 428 cells | empty | pass |
| sky130_fd_sc_hd__tt_100C_1v80.lib | 12.8 | 428 | 5.0 | 0.8 | 10.9 | 0.6 | 5.8 | 0 warnings, 428 cells | empty | pass |
| sg13g2_stdcell_fast_1p32V_m40C.lib | 1.7 | 84 | 1.0 | 0.2 | 2.1 | 0.1 | 1.1 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_fast_1p65V_m40C.lib | 1.7 | 84 | 0.8 | 0.1 | 1.3 | 0.1 | 1.1 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_slow_1p08V_125C.lib | 1.7 | 84 | 1.0 | 0.2 | 1.4 | 0.1 | 1.0 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_slow_1p35V_125C.lib | 1.7 | 84 | 0.9 | 0.2 | 1.5 | 0.1 | 0.9 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_typ_1p20V_25C.lib | 1.7 | 84 | 0.9 | 0.1 | 1.2 | 0.1 | 1.0 | 0 warnings, 84 cells | empty | pass |
| sg13g2_stdcell_typ_1p50V_25C.lib | 1.7 | 84 | 0.8 | 0.2 | 1.6 | 0.1 | 1.0 | 0 warnings, 84 cells | empty | pass |

All 24 files passed.

## Peer reader

liberty-parser and our reader read and wrote sky130_fd_sc_hd__tt_025C_1v80.lib in the same process, alternating, 3 times each; the medians are given. Our parse includes the strict check of every index and values string.

| Reader | Parse (s) | Write (s) |
|---|---|---|
| bihold.liberty | 4.31 | 0.48 |
| liberty-parser | 13.07 | 0.69 |

Parse speed ratio (liberty-parser time over ours): 3.03. Write: 1.44.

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
