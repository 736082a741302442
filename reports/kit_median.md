# Kit flop against the kit's tables

Made by `make kitmedian` at 172853191c+changes, 2026-12-19 23:51 UTC.

Each entry of our table that lies inside the kit's index range is compared with the kit's table, looked up by variable name at our slews and load. The error is |ours - kit| / |kit|. The specification's bounds on the median are 25% for plain netlists and 10% for extracted ones; signoff judges the plain constraint median as the goal kit_median_error_CORNER_constraints_pct, and the extracted run is a diagnosis of the bench.

| Netlist | Library | Constraint entries | Constraint median (%) | Delay and slew entries | Delay and slew median (%) | Bound (%) |
|---|---|---|---|---|---|---|
| plain | build/lib/cisample_tt_025C_1v80_candidates.lib | 288 | 27.8 | 196 | 24.6 | 25 |
| extracted | build/extracted_run/lib/kitdiag_extracted_tt_025C_1v80.lib | 333 | 11.7 | 196 | 5.4 | 10 |

## plain: median by table

| Arc | Table | Entries | Median (%) |
|---|---|---|---|
| hold_rising | fall_constraint | 81 | 15.9 |
| hold_rising | rise_constraint | 72 | 40.1 |
| rising_edge | cell_fall | 49 | 37.8 |
| rising_edge | cell_rise | 49 | 28.5 |
| rising_edge | fall_transition | 49 | 14.9 |
| rising_edge | rise_transition | 49 | 13.6 |
| setup_rising | fall_constraint | 63 | 12.2 |
| setup_rising | rise_constraint | 72 | 35.8 |

## plain: histogram of constraint errors

| Error (%) | Entries |
|---|---|
| 0 to 5 | 37 |
| 5 to 10 | 33 |
| 10 to 15 | 35 |
| 15 to 20 | 18 |
| 20 to 25 | 12 |
| 25 to 30 | 14 |
| 30 to 40 | 31 |
| 40 to 50 | 18 |
| 50 to 75 | 22 |
| 75 to 100 | 11 |
| 100 and above | 57 |

## extracted: median by table

| Arc | Table | Entries | Median (%) |
|---|---|---|---|
| hold_rising | fall_constraint | 81 | 8.5 |
| hold_rising | rise_constraint | 81 | 15.0 |
| rising_edge | cell_fall | 49 | 3.8 |
| rising_edge | cell_rise | 49 | 3.2 |
| rising_edge | fall_transition | 49 | 4.3 |
| rising_edge | rise_transition | 49 | 14.6 |
| setup_rising | fall_constraint | 99 | 8.0 |
| setup_rising | rise_constraint | 72 | 20.1 |

## extracted: histogram of constraint errors

| Error (%) | Entries |
|---|---|
| 0 to 5 | 81 |
| 5 to 10 | 69 |
| 10 to 15 | 42 |
| 15 to 20 | 28 |
| 20 to 25 | 19 |
| 25 to 30 | 12 |
| 30 to 40 | 12 |
| 40 to 50 | 10 |
| 50 to 75 | 21 |
| 75 to 100 | 10 |
| 100 and above | 29 |
