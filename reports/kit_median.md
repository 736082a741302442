# Gated kit flops against the kit's tables

Made by `make kitmedian` at 18461b3781, 2026-12-21 02:11 UTC.

Each gated kit flop runs through our benches three ways: from its bare plain netlist, from the pre-layout estimate of that netlist (build/CORNER/CELL.spice, which every bench and signoff simulate), and from the kit's extracted layout (signoff extract). Each entry of our table that lies inside the kit's index range is compared with the kit's table, looked up by variable name at our slews and load. The error is |ours - kit| / |kit|, and the signed difference is ours minus the kit's in ps, so a hold that is too small (optimistic) reads as negative.

The estimated netlist is the gate, and each flop is judged on its own. The netlist holds capacitors, so signoff judges its delays and slews as extracted (the specification's 10% on the median). Its constraint median must be within the specification's 25% twice, over all entries and over the entries on the kit's own index points, which are the shipped values. Between its points the kit's table is interpolated, which misses the kit's own curve, and entries added by refinement move the median over all entries. The other two netlists are diagnoses.

Each table is listed by pin, so a data pin's tables stand apart from an enable pin's, and twice, over all its entries and over those on the kit's own index points. Above and below give the share of entries where ours is larger or smaller than the kit's.

## sky130_fd_sc_hd__dfxtp_1

| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | Delay and slew median (%) | On the kit's points (%) | Bounds (%) |
|---|---|---|---|---|---|---|---|---|
| estimated | gate | 342 | 14.46 | 16.46 | 196 | 3.95 | 3.95 | 25 and 10 |
| bare plain | diagnosis | 342 | 27.31 | 29.32 | 196 | 24.55 | 24.55 | none (diagnosis) |
| extracted | diagnosis | 342 | 11.52 | 11.52 | 196 | 5.40 | 5.40 | none (diagnosis) |

The constraint tables run on the index recorded in the cell description for tt_025C_1v80, with no refinement: D_setup_rising_rise D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_setup_rising_fall D 0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_hold_rising_rise D 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_hold_rising_fall D 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5.

### By table

#### Estimated netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 12.7 | -12.47 | 27 | 73 |
| D | hold_rising | fall_constraint | kit's points | 9 | 10.0 | -14.09 | 33 | 67 |
| D | hold_rising | rise_constraint | all | 81 | 21.2 | -10.87 | 17 | 83 |
| D | hold_rising | rise_constraint | kit's points | 9 | 21.5 | -10.38 | 0 | 100 |
| D | setup_rising | fall_constraint | all | 99 | 9.0 | +27.76 | 98 | 2 |
| D | setup_rising | fall_constraint | kit's points | 9 | 12.3 | +37.84 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 20.7 | +17.98 | 94 | 6 |
| D | setup_rising | rise_constraint | kit's points | 9 | 21.8 | +22.72 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 1.5 | +2.11 | 51 | 49 |
| Q | rising_edge | cell_fall | kit's points | 49 | 1.5 | +2.11 | 51 | 49 |
| Q | rising_edge | cell_rise | all | 49 | 4.0 | +12.88 | 84 | 16 |
| Q | rising_edge | cell_rise | kit's points | 49 | 4.0 | +12.88 | 84 | 16 |
| Q | rising_edge | fall_transition | all | 49 | 3.7 | -0.96 | 43 | 57 |
| Q | rising_edge | fall_transition | kit's points | 49 | 3.7 | -0.96 | 43 | 57 |
| Q | rising_edge | rise_transition | all | 49 | 14.4 | +13.89 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 49 | 14.4 | +13.89 | 100 | 0 |

#### Bare plain netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 22.2 | -30.18 | 32 | 68 |
| D | hold_rising | fall_constraint | kit's points | 9 | 21.1 | -29.68 | 33 | 67 |
| D | hold_rising | rise_constraint | all | 81 | 40.7 | +1.50 | 51 | 49 |
| D | hold_rising | rise_constraint | kit's points | 9 | 40.7 | -4.64 | 44 | 56 |
| D | setup_rising | fall_constraint | all | 99 | 12.5 | -11.02 | 45 | 55 |
| D | setup_rising | fall_constraint | kit's points | 9 | 15.8 | +14.96 | 56 | 44 |
| D | setup_rising | rise_constraint | all | 72 | 35.8 | -14.06 | 36 | 64 |
| D | setup_rising | rise_constraint | kit's points | 9 | 40.3 | -8.00 | 44 | 56 |
| Q | rising_edge | cell_fall | all | 49 | 37.8 | -138.11 | 0 | 100 |
| Q | rising_edge | cell_fall | kit's points | 49 | 37.8 | -138.11 | 0 | 100 |
| Q | rising_edge | cell_rise | all | 49 | 28.5 | -100.79 | 10 | 90 |
| Q | rising_edge | cell_rise | kit's points | 49 | 28.5 | -100.79 | 10 | 90 |
| Q | rising_edge | fall_transition | all | 49 | 14.9 | -7.97 | 0 | 100 |
| Q | rising_edge | fall_transition | kit's points | 49 | 14.9 | -7.97 | 0 | 100 |
| Q | rising_edge | rise_transition | all | 49 | 13.6 | +5.39 | 57 | 43 |
| Q | rising_edge | rise_transition | kit's points | 49 | 13.6 | +5.39 | 57 | 43 |

#### Extracted netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 8.6 | -4.06 | 39 | 61 |
| D | hold_rising | fall_constraint | kit's points | 9 | 4.4 | -4.96 | 33 | 67 |
| D | hold_rising | rise_constraint | all | 81 | 15.0 | -5.41 | 37 | 63 |
| D | hold_rising | rise_constraint | kit's points | 9 | 11.8 | -5.04 | 33 | 67 |
| D | setup_rising | fall_constraint | all | 99 | 8.0 | +24.37 | 89 | 11 |
| D | setup_rising | fall_constraint | kit's points | 9 | 9.5 | +28.71 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 20.1 | +17.77 | 88 | 12 |
| D | setup_rising | rise_constraint | kit's points | 9 | 22.0 | +18.26 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 3.8 | +16.90 | 82 | 18 |
| Q | rising_edge | cell_fall | kit's points | 49 | 3.8 | +16.90 | 82 | 18 |
| Q | rising_edge | cell_rise | all | 49 | 3.2 | +7.34 | 78 | 22 |
| Q | rising_edge | cell_rise | kit's points | 49 | 3.2 | +7.34 | 78 | 22 |
| Q | rising_edge | fall_transition | all | 49 | 4.3 | -0.66 | 43 | 57 |
| Q | rising_edge | fall_transition | kit's points | 49 | 4.3 | -0.66 | 43 | 57 |
| Q | rising_edge | rise_transition | all | 49 | 14.6 | +14.60 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 49 | 14.6 | +14.60 | 100 | 0 |

### Histogram of the gate's constraint errors (estimated)

Entries by error against the kit's table; build/kit_median_sky130_fd_sc_hd__dfxtp_1.png shows the same errors for every netlist.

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

## sky130_fd_sc_hd__edfxtp_1

| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | Delay and slew median (%) | On the kit's points (%) | Bounds (%) |
|---|---|---|---|---|---|---|---|---|
| estimated | gate | 780 | 8.86 | 8.46 | 196 | 4.88 | 4.95 | 25 and 10 |
| bare plain | diagnosis | 780 | 24.47 | 25.24 | 196 | 23.87 | 37.55 | none (diagnosis) |
| extracted | diagnosis | 780 | 15.47 | 15.69 | 196 | 6.59 | 6.29 | none (diagnosis) |

The constraint tables run on the index recorded in the cell description for tt_025C_1v80, with no refinement: D_setup_rising_rise D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_setup_rising_fall D 0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_hold_rising_rise D 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_hold_rising_fall D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; DE_setup_rising_rise DE 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 0.875, 1, 1.0625, 1.125, 1.25, 1.375, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.625, 0.75, 0.875, 1, 1.0625, 1.125, 1.25, 1.375, 1.5; DE_setup_rising_fall DE 0.01, 0.2, 0.35, 0.425, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.625, 0.75, 1, 1.5; DE_hold_rising_rise DE 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 0.875, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 0.875, 1, 1.5; DE_hold_rising_fall DE 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5. A table searched in several sensitising states holds the largest value of its states at each entry, as in the written library: DE_setup_rising_rise in D1_Q0 and D0_Q1; DE_setup_rising_fall in D1_Q0 and D0_Q1; DE_hold_rising_rise in D1_Q0 and D0_Q1; DE_hold_rising_fall in D1_Q0 and D0_Q1.

### By table

#### Estimated netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 72 | 15.7 | -46.92 | 0 | 100 |
| D | hold_rising | fall_constraint | kit's points | 9 | 18.1 | -52.28 | 0 | 100 |
| D | hold_rising | rise_constraint | all | 81 | 7.8 | +6.63 | 67 | 33 |
| D | hold_rising | rise_constraint | kit's points | 9 | 5.7 | +6.97 | 67 | 33 |
| DE | hold_rising | fall_constraint | all | 81 | 5.7 | -12.13 | 19 | 81 |
| DE | hold_rising | fall_constraint | kit's points | 9 | 7.8 | -12.62 | 11 | 89 |
| DE | hold_rising | rise_constraint | all | 100 | 8.9 | +13.04 | 75 | 25 |
| DE | hold_rising | rise_constraint | kit's points | 9 | 7.0 | +12.89 | 67 | 33 |
| D | setup_rising | fall_constraint | all | 99 | 10.5 | +48.07 | 100 | 0 |
| D | setup_rising | fall_constraint | kit's points | 9 | 13.4 | +63.75 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 7.6 | -12.23 | 25 | 75 |
| D | setup_rising | rise_constraint | kit's points | 9 | 6.2 | -12.50 | 22 | 78 |
| DE | setup_rising | fall_constraint | all | 80 | 4.0 | -8.02 | 44 | 56 |
| DE | setup_rising | fall_constraint | kit's points | 9 | 3.7 | +0.70 | 56 | 44 |
| DE | setup_rising | rise_constraint | all | 195 | 12.8 | +29.26 | 87 | 13 |
| DE | setup_rising | rise_constraint | kit's points | 9 | 10.3 | +25.05 | 89 | 11 |
| Q | rising_edge | cell_fall | all | 49 | 4.8 | +24.73 | 86 | 14 |
| Q | rising_edge | cell_fall | kit's points | 7 | 6.6 | +23.12 | 86 | 14 |
| Q | rising_edge | cell_rise | all | 49 | 3.5 | -7.81 | 39 | 61 |
| Q | rising_edge | cell_rise | kit's points | 7 | 3.6 | -10.57 | 0 | 100 |
| Q | rising_edge | fall_transition | all | 49 | 1.6 | +1.71 | 71 | 29 |
| Q | rising_edge | fall_transition | kit's points | 7 | 7.5 | +3.67 | 100 | 0 |
| Q | rising_edge | rise_transition | all | 49 | 11.8 | +12.33 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 7 | 4.8 | +1.46 | 100 | 0 |

#### Bare plain netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 72 | 15.5 | +20.49 | 58 | 42 |
| D | hold_rising | fall_constraint | kit's points | 9 | 17.5 | +0.37 | 56 | 44 |
| D | hold_rising | rise_constraint | all | 81 | 35.0 | +45.24 | 78 | 22 |
| D | hold_rising | rise_constraint | kit's points | 9 | 35.3 | +46.07 | 78 | 22 |
| DE | hold_rising | fall_constraint | all | 81 | 18.9 | +46.45 | 89 | 11 |
| DE | hold_rising | fall_constraint | kit's points | 9 | 13.2 | +34.75 | 67 | 33 |
| DE | hold_rising | rise_constraint | all | 100 | 35.6 | +53.08 | 83 | 17 |
| DE | hold_rising | rise_constraint | kit's points | 9 | 41.4 | +47.24 | 89 | 11 |
| D | setup_rising | fall_constraint | all | 99 | 16.5 | -53.53 | 25 | 75 |
| D | setup_rising | fall_constraint | kit's points | 9 | 17.7 | -23.71 | 33 | 67 |
| D | setup_rising | rise_constraint | all | 72 | 32.5 | -53.81 | 18 | 82 |
| D | setup_rising | rise_constraint | kit's points | 9 | 32.1 | -49.96 | 22 | 78 |
| DE | setup_rising | fall_constraint | all | 80 | 21.7 | -68.68 | 14 | 86 |
| DE | setup_rising | fall_constraint | kit's points | 9 | 24.0 | -45.08 | 22 | 78 |
| DE | setup_rising | rise_constraint | all | 195 | 25.3 | -33.66 | 29 | 71 |
| DE | setup_rising | rise_constraint | kit's points | 9 | 32.5 | -72.90 | 33 | 67 |
| Q | rising_edge | cell_fall | all | 49 | 27.7 | -128.72 | 0 | 100 |
| Q | rising_edge | cell_fall | kit's points | 7 | 31.8 | -107.84 | 0 | 100 |
| Q | rising_edge | cell_rise | all | 49 | 38.3 | -137.52 | 10 | 90 |
| Q | rising_edge | cell_rise | kit's points | 7 | 47.2 | -143.59 | 0 | 100 |
| Q | rising_edge | fall_transition | all | 49 | 20.2 | -21.28 | 0 | 100 |
| Q | rising_edge | fall_transition | kit's points | 7 | 28.1 | -13.80 | 0 | 100 |
| Q | rising_edge | rise_transition | all | 49 | 19.2 | +1.58 | 57 | 43 |
| Q | rising_edge | rise_transition | kit's points | 7 | 37.7 | -11.54 | 0 | 100 |

#### Extracted netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 72 | 25.0 | -70.71 | 0 | 100 |
| D | hold_rising | fall_constraint | kit's points | 9 | 25.7 | -72.72 | 0 | 100 |
| D | hold_rising | rise_constraint | all | 81 | 5.7 | -5.16 | 38 | 62 |
| D | hold_rising | rise_constraint | kit's points | 9 | 4.3 | -7.66 | 33 | 67 |
| DE | hold_rising | fall_constraint | all | 81 | 9.9 | -23.83 | 9 | 91 |
| DE | hold_rising | fall_constraint | kit's points | 9 | 13.9 | -25.43 | 11 | 89 |
| DE | hold_rising | rise_constraint | all | 100 | 6.9 | +4.31 | 60 | 40 |
| DE | hold_rising | rise_constraint | kit's points | 9 | 8.0 | +1.67 | 56 | 44 |
| D | setup_rising | fall_constraint | all | 99 | 22.5 | +82.05 | 100 | 0 |
| D | setup_rising | fall_constraint | kit's points | 9 | 25.0 | +95.08 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 5.3 | -0.99 | 49 | 51 |
| D | setup_rising | rise_constraint | kit's points | 9 | 5.5 | +1.85 | 56 | 44 |
| DE | setup_rising | fall_constraint | all | 80 | 2.3 | +9.50 | 79 | 21 |
| DE | setup_rising | fall_constraint | kit's points | 9 | 3.9 | +11.75 | 89 | 11 |
| DE | setup_rising | rise_constraint | all | 195 | 26.9 | +61.56 | 100 | 0 |
| DE | setup_rising | rise_constraint | kit's points | 9 | 25.4 | +61.49 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 2.9 | +11.37 | 82 | 18 |
| Q | rising_edge | cell_fall | kit's points | 7 | 3.0 | +8.86 | 71 | 29 |
| Q | rising_edge | cell_rise | all | 49 | 8.4 | +27.23 | 96 | 4 |
| Q | rising_edge | cell_rise | kit's points | 7 | 7.4 | +23.58 | 86 | 14 |
| Q | rising_edge | fall_transition | all | 49 | 6.1 | +5.25 | 86 | 14 |
| Q | rising_edge | fall_transition | kit's points | 7 | 10.0 | +4.90 | 100 | 0 |
| Q | rising_edge | rise_transition | all | 49 | 13.9 | +14.44 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 7 | 6.3 | +1.93 | 100 | 0 |

### Histogram of the gate's constraint errors (estimated)

Entries by error against the kit's table; build/kit_median_sky130_fd_sc_hd__edfxtp_1.png shows the same errors for every netlist.

| Error (%) | Entries |
|---|---|
| 0 to 5 | 225 |
| 5 to 10 | 207 |
| 10 to 15 | 130 |
| 15 to 20 | 58 |
| 20 to 25 | 38 |
| 25 to 30 | 24 |
| 30 to 40 | 36 |
| 40 to 50 | 24 |
| 50 to 75 | 18 |
| 75 to 100 | 8 |
| 100 and above | 12 |

## Minimum pulse width of sky130_fd_sc_hd__dfxtp_1 (diagnosis)

Made by `python -m bihold.qa.kitmedian pulses` at a784576a6b, 2026-12-21 21:48 UTC.

We search the clock's minimum pulse width of sky130_fd_sc_hd__dfxtp_1 on its estimated netlist (build/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.spice) with the bench of our own min_pulse_width tables, high and low, each with D at 1 and at 0, and compare it with the kit's min_pulse_width on CLK in sky130_fd_sc_hd__tt_025C_1v80.lib at the kit's own CLK slews. The widths are written into no library, because the specification's kit median is a figure of setup and hold, so this is a diagnosis with no bound.

Our width is the narrowest pulse of two superposed clock ramps, each the full ramp of the CLK slew, at which Q still captures with clock-to-Q within 10% of its wide-pulse value. A pulse narrower than the full ramp turns back before it reaches the rail, so a partial swing is allowed. Both data levels are listed, and the larger is the one our writer would put in a table.

The kit gives the high pulse in rise_constraint and the low pulse in fall_constraint, against related_pin_transition alone. The kit's timing group gives violation_delay_degrade_pct 10, a delay degradation limit like our push-out, but the kit ships no pulse shape with it. At 0.5 and 1.5 ns the kit's value is the full ramp (the slew / 0.6 with the kit's 20% and 80% slew thresholds) within 1 fs, a pulse that just reaches the rail. There the two sides differ by definition and not by model error. At 0.01 ns the kit's value is not the full ramp, and only the difference there can point to a model error.

The difference is ours minus the kit's, in ps and in % of the kit's value, so a positive figure means that our pulse is wider.

| Pulse | Kit table | CLK slew (ns) | Ours, D at 1 (ps) | Ours, D at 0 (ps) | Ours, larger (ps) | Kit (ps) | Ours - kit (ps) | Ours - kit (%) | Full ramp (ps) | Kit is the full ramp |
|---|---|---|---|---|---|---|---|---|---|---|
| high | rise_constraint | 0.01 | 167.0 | 115.4 | 167.0 (D1) | 168.7 | -1.7 | -1.0 | 16.7 | no |
| high | rise_constraint | 0.5 | 516.3 | 513.0 | 516.3 (D1) | 833.3 | -317.0 | -38.0 | 833.3 | yes |
| high | rise_constraint | 1.5 | 1392.8 | 1378.9 | 1392.8 (D1) | 2500.0 | -1107.2 | -44.3 | 2500.0 | yes |
| low | fall_constraint | 0.01 | 181.3 | 217.2 | 217.2 (D0) | 208.2 | +9.0 | +4.3 | 16.7 | no |
| low | fall_constraint | 0.5 | 559.2 | 566.2 | 566.2 (D0) | 833.3 | -267.1 | -32.1 | 833.3 | yes |
| low | fall_constraint | 1.5 | 1442.7 | 1448.5 | 1448.5 (D0) | 2500.0 | -1051.5 | -42.1 | 2500.0 | yes |
