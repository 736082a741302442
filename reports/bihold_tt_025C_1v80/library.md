# bihold_tt_025C_1v80

Made by `bihold lib --libraries bihold --from-raw` at 280b06ba2c, 2026-12-21 07:13 UTC.

The raw results at tt_025C_1v80 came from an earlier characterisation run in the same build folder; this run wrote and gated the library from them. The whole run took 306 s of wall time.

| Cell | Kit median of constraints (%) | On the kit's own points (%) | Kit median of delays and slews (%) | Written |
|---|---|---|---|---|
| bh_dff_tg_1 | no kit table | no kit table | no kit table | yes |
| bh_sdff_tg_1 | no kit table | no kit table | no kit table | yes |

Failures: none.
