# Kit flop against the kit's tables

Made by `make kitmedian` at ea198ab952+changes, 2026-12-20 17:38 UTC.

The kit's flop runs through our benches three ways: from its bare plain netlist, from the pre-layout estimate of that netlist (build/CORNER/CELL.spice, which every bench and signoff simulate), and from the kit's extracted layout (signoff extract). Each entry of our table that lies inside the kit's index range is compared with the kit's table, looked up by variable name at our slews and load. The error is |ours - kit| / |kit|, and the signed difference is ours minus the kit's in ps, so a hold that is too small (optimistic) reads as negative.

The estimated netlist is the gate. It holds capacitors, so signoff judges its delays and slews as extracted (the specification's 10% on the median). Its constraint median must be within the specification's 25% twice, over all entries and over the entries on the kit's own index points, which are the shipped values. Between its points the kit's table is interpolated, which misses the kit's own curve, and entries added by refinement move the median over all entries. The other two netlists are diagnoses.

| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | Delay and slew median (%) | On the kit's points (%) | Bounds (%) |
|---|---|---|---|---|---|---|---|---|
| estimated | gate | 342 | 14.46 | 16.46 | 196 | 3.95 | 3.95 | 25 and 10 |
| bare plain | diagnosis | 342 | 27.31 | 29.32 | 196 | 24.55 | 24.55 | none (diagnosis) |
| extracted | diagnosis | 342 | 11.52 | 11.52 | 196 | 5.40 | 5.40 | none (diagnosis) |

The constraint tables run on the index recorded in the kit flop's cell description for tt_025C_1v80, with no refinement: D_hold_rising_fall D 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_hold_rising_rise D 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_setup_rising_fall D 0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_setup_rising_rise D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5.

## By table

Each table twice, over all its entries and over those on the kit's own index points. Above and below give the share of entries where ours is larger or smaller than the kit's.

### Estimated netlist

| Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|
| hold_rising | fall_constraint | all | 90 | 12.7 | -12.47 | 27 | 73 |
| hold_rising | fall_constraint | kit's points | 9 | 10.0 | -14.09 | 33 | 67 |
| hold_rising | rise_constraint | all | 81 | 21.2 | -10.88 | 17 | 83 |
| hold_rising | rise_constraint | kit's points | 9 | 21.5 | -10.38 | 0 | 100 |
| setup_rising | fall_constraint | all | 99 | 9.0 | +27.76 | 98 | 2 |
| setup_rising | fall_constraint | kit's points | 9 | 12.3 | +37.84 | 100 | 0 |
| setup_rising | rise_constraint | all | 72 | 20.7 | +17.98 | 94 | 6 |
| setup_rising | rise_constraint | kit's points | 9 | 21.8 | +22.72 | 100 | 0 |
| rising_edge | cell_fall | all | 49 | 1.5 | +2.11 | 51 | 49 |
| rising_edge | cell_fall | kit's points | 49 | 1.5 | +2.11 | 51 | 49 |
| rising_edge | cell_rise | all | 49 | 4.0 | +12.88 | 84 | 16 |
| rising_edge | cell_rise | kit's points | 49 | 4.0 | +12.88 | 84 | 16 |
| rising_edge | fall_transition | all | 49 | 3.7 | -0.96 | 43 | 57 |
| rising_edge | fall_transition | kit's points | 49 | 3.7 | -0.96 | 43 | 57 |
| rising_edge | rise_transition | all | 49 | 14.4 | +13.89 | 100 | 0 |
| rising_edge | rise_transition | kit's points | 49 | 14.4 | +13.89 | 100 | 0 |

### Bare plain netlist

| Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|
| hold_rising | fall_constraint | all | 90 | 22.2 | -30.18 | 32 | 68 |
| hold_rising | fall_constraint | kit's points | 9 | 21.1 | -29.69 | 33 | 67 |
| hold_rising | rise_constraint | all | 81 | 40.7 | +1.50 | 51 | 49 |
| hold_rising | rise_constraint | kit's points | 9 | 40.7 | -4.64 | 44 | 56 |
| setup_rising | fall_constraint | all | 99 | 12.5 | -11.02 | 45 | 55 |
| setup_rising | fall_constraint | kit's points | 9 | 15.8 | +14.96 | 56 | 44 |
| setup_rising | rise_constraint | all | 72 | 35.8 | -14.06 | 36 | 64 |
| setup_rising | rise_constraint | kit's points | 9 | 40.3 | -8.00 | 44 | 56 |
| rising_edge | cell_fall | all | 49 | 37.8 | -138.11 | 0 | 100 |
| rising_edge | cell_fall | kit's points | 49 | 37.8 | -138.11 | 0 | 100 |
| rising_edge | cell_rise | all | 49 | 28.5 | -100.79 | 10 | 90 |
| rising_edge | cell_rise | kit's points | 49 | 28.5 | -100.79 | 10 | 90 |
| rising_edge | fall_transition | all | 49 | 14.9 | -7.97 | 0 | 100 |
| rising_edge | fall_transition | kit's points | 49 | 14.9 | -7.97 | 0 | 100 |
| rising_edge | rise_transition | all | 49 | 13.6 | +5.39 | 57 | 43 |
| rising_edge | rise_transition | kit's points | 49 | 13.6 | +5.39 | 57 | 43 |

### Extracted netlist

| Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|
| hold_rising | fall_constraint | all | 90 | 8.6 | -4.06 | 39 | 61 |
| hold_rising | fall_constraint | kit's points | 9 | 4.4 | -4.95 | 33 | 67 |
| hold_rising | rise_constraint | all | 81 | 15.0 | -5.41 | 37 | 63 |
| hold_rising | rise_constraint | kit's points | 9 | 11.8 | -5.04 | 33 | 67 |
| setup_rising | fall_constraint | all | 99 | 8.0 | +24.37 | 89 | 11 |
| setup_rising | fall_constraint | kit's points | 9 | 9.5 | +28.71 | 100 | 0 |
| setup_rising | rise_constraint | all | 72 | 20.1 | +17.77 | 88 | 12 |
| setup_rising | rise_constraint | kit's points | 9 | 22.0 | +18.26 | 100 | 0 |
| rising_edge | cell_fall | all | 49 | 3.8 | +16.90 | 82 | 18 |
| rising_edge | cell_fall | kit's points | 49 | 3.8 | +16.90 | 82 | 18 |
| rising_edge | cell_rise | all | 49 | 3.2 | +7.34 | 78 | 22 |
| rising_edge | cell_rise | kit's points | 49 | 3.2 | +7.34 | 78 | 22 |
| rising_edge | fall_transition | all | 49 | 4.3 | -0.66 | 43 | 57 |
| rising_edge | fall_transition | kit's points | 49 | 4.3 | -0.66 | 43 | 57 |
| rising_edge | rise_transition | all | 49 | 14.6 | +14.60 | 100 | 0 |
| rising_edge | rise_transition | kit's points | 49 | 14.6 | +14.60 | 100 | 0 |

## Histogram of the gate's constraint errors (estimated)

Entries by error against the kit's table; build/kit_median.png shows the same errors for every netlist.

| Error (%) | Entries |
|---|---|
| 0 to 5 | 69 |
| 5 to 10 | 74 |
| 10 to 15 | 30 |
| 15 to 20 | 30 |
| 20 to 25 | 34 |
| 25 to 30 | 12 |
| 30 to 40 | 18 |
| 40 to 50 | 17 |
| 50 to 75 | 22 |
| 75 to 100 | 7 |
| 100 and above | 29 |
