# Gated kit flops against the kit's tables

Made by `make kitmedian` at d3f8560edd, 2026-12-22 01:41 UTC.

Each gated kit flop runs through our benches three ways: from its bare plain netlist, from the pre-layout estimate of that netlist (build/CORNER/CELL.spice, which every bench and signoff simulate), and from the kit's extracted layout (signoff extract). Each entry of our table that lies inside the kit's index range is compared with the kit's table, looked up by variable name at our slews and load. The error is |ours - kit| / |kit|, and the signed difference is ours minus the kit's in ps, so a hold that is too small (optimistic) reads as negative.

The estimated netlist is the gate, and each flop is judged on its own. The netlist holds capacitors, so signoff judges its delays and slews as extracted (the specification's 10% on the median). Its constraint median must be within the specification's 25% twice, over all entries and over the entries on the kit's own index points, which are the shipped values. Between its points the kit's table is interpolated, which misses the kit's own curve, and entries added by refinement move the median over all entries. The other two netlists are diagnoses.

Each table is listed by pin, so a data pin's tables stand apart from an enable pin's, and twice, over all its entries and over those on the kit's own index points. Above and below give the share of entries where ours is larger or smaller than the kit's.

## sky130_fd_sc_hd__dfxtp_1

| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | Delay and slew median (%) | On the kit's points (%) | Bounds (%) |
|---|---|---|---|---|---|---|---|---|
| estimated | gate | 342 | 14.97 | 15.97 | 196 | 3.98 | 3.98 | 25 and 10 |
| bare plain | diagnosis | 342 | 27.11 | 28.64 | 196 | 24.57 | 24.57 | none (diagnosis) |
| extracted | diagnosis | 342 | 11.01 | 11.33 | 196 | 5.24 | 5.24 | none (diagnosis) |

The constraint tables run on the index recorded in the cell description for tt_025C_1v80, with no refinement: D_setup_rising_rise D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_setup_rising_fall D 0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_hold_rising_rise D 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_hold_rising_fall D 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5.

### By table

#### Estimated netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 10.3 | -6.95 | 38 | 62 |
| D | hold_rising | fall_constraint | kit's points | 9 | 7.1 | -8.62 | 33 | 67 |
| D | hold_rising | rise_constraint | all | 81 | 19.5 | -10.22 | 21 | 79 |
| D | hold_rising | rise_constraint | kit's points | 9 | 20.4 | -9.48 | 11 | 89 |
| D | setup_rising | fall_constraint | all | 99 | 11.0 | +34.52 | 100 | 0 |
| D | setup_rising | fall_constraint | kit's points | 9 | 15.2 | +43.34 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 21.6 | +19.03 | 96 | 4 |
| D | setup_rising | rise_constraint | kit's points | 9 | 22.8 | +24.12 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 1.5 | +1.95 | 51 | 49 |
| Q | rising_edge | cell_fall | kit's points | 49 | 1.5 | +1.95 | 51 | 49 |
| Q | rising_edge | cell_rise | all | 49 | 4.2 | +13.34 | 84 | 16 |
| Q | rising_edge | cell_rise | kit's points | 49 | 4.2 | +13.34 | 84 | 16 |
| Q | rising_edge | fall_transition | all | 49 | 3.5 | -1.01 | 39 | 61 |
| Q | rising_edge | fall_transition | kit's points | 49 | 3.5 | -1.01 | 39 | 61 |
| Q | rising_edge | rise_transition | all | 49 | 14.5 | +13.99 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 49 | 14.5 | +13.99 | 100 | 0 |

#### Bare plain netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 21.3 | -25.42 | 37 | 63 |
| D | hold_rising | fall_constraint | kit's points | 9 | 18.4 | -25.87 | 44 | 56 |
| D | hold_rising | rise_constraint | all | 81 | 39.9 | +2.48 | 53 | 47 |
| D | hold_rising | rise_constraint | kit's points | 9 | 42.3 | -3.44 | 44 | 56 |
| D | setup_rising | fall_constraint | all | 99 | 12.1 | -8.99 | 47 | 53 |
| D | setup_rising | fall_constraint | kit's points | 9 | 16.4 | +17.04 | 56 | 44 |
| D | setup_rising | rise_constraint | all | 72 | 35.2 | -13.55 | 38 | 62 |
| D | setup_rising | rise_constraint | kit's points | 9 | 39.7 | -7.52 | 44 | 56 |
| Q | rising_edge | cell_fall | all | 49 | 37.8 | -138.26 | 0 | 100 |
| Q | rising_edge | cell_fall | kit's points | 49 | 37.8 | -138.26 | 0 | 100 |
| Q | rising_edge | cell_rise | all | 49 | 28.4 | -100.52 | 10 | 90 |
| Q | rising_edge | cell_rise | kit's points | 49 | 28.4 | -100.52 | 10 | 90 |
| Q | rising_edge | fall_transition | all | 49 | 15.0 | -7.99 | 0 | 100 |
| Q | rising_edge | fall_transition | kit's points | 49 | 15.0 | -7.99 | 0 | 100 |
| Q | rising_edge | rise_transition | all | 49 | 13.6 | +5.36 | 57 | 43 |
| Q | rising_edge | rise_transition | kit's points | 49 | 13.6 | +5.36 | 57 | 43 |

#### Extracted netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 7.5 | +1.96 | 54 | 46 |
| D | hold_rising | fall_constraint | kit's points | 9 | 5.9 | +0.48 | 56 | 44 |
| D | hold_rising | rise_constraint | all | 81 | 16.1 | -4.64 | 38 | 62 |
| D | hold_rising | rise_constraint | kit's points | 9 | 10.9 | -4.23 | 33 | 67 |
| D | setup_rising | fall_constraint | all | 99 | 10.2 | +31.72 | 98 | 2 |
| D | setup_rising | fall_constraint | kit's points | 9 | 12.9 | +35.04 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 20.8 | +18.40 | 88 | 12 |
| D | setup_rising | rise_constraint | kit's points | 9 | 22.7 | +18.61 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 3.8 | +16.77 | 82 | 18 |
| Q | rising_edge | cell_fall | kit's points | 49 | 3.8 | +16.77 | 82 | 18 |
| Q | rising_edge | cell_rise | all | 49 | 3.2 | +7.72 | 80 | 20 |
| Q | rising_edge | cell_rise | kit's points | 49 | 3.2 | +7.72 | 80 | 20 |
| Q | rising_edge | fall_transition | all | 49 | 4.3 | -0.69 | 43 | 57 |
| Q | rising_edge | fall_transition | kit's points | 49 | 4.3 | -0.69 | 43 | 57 |
| Q | rising_edge | rise_transition | all | 49 | 14.6 | +14.59 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 49 | 14.6 | +14.59 | 100 | 0 |

### Histogram of the gate's constraint errors (estimated)

Entries by error against the kit's table; build/kit_median_sky130_fd_sc_hd__dfxtp_1.png shows the same errors for every netlist.

| Error (%) | Entries |
|---|---|
| 0 to 5 | 59 |
| 5 to 10 | 72 |
| 10 to 15 | 40 |
| 15 to 20 | 39 |
| 20 to 25 | 24 |
| 25 to 30 | 11 |
| 30 to 40 | 16 |
| 40 to 50 | 20 |
| 50 to 75 | 22 |
| 75 to 100 | 10 |
| 100 and above | 29 |

## sky130_fd_sc_hd__edfxtp_1

| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | Delay and slew median (%) | On the kit's points (%) | Bounds (%) |
|---|---|---|---|---|---|---|---|---|
| estimated | gate | 817 | 9.56 | 8.84 | 196 | 5.31 | 5.07 | 25 and 10 |
| bare plain | diagnosis | 817 | 24.69 | 26.17 | 196 | 23.12 | 37.61 | none (diagnosis) |
| extracted | diagnosis | 817 | 15.63 | 16.01 | 196 | 6.62 | 6.26 | none (diagnosis) |

The constraint tables run on the index recorded in the cell description for tt_025C_1v80, with no refinement: D_setup_rising_rise D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_setup_rising_fall D 0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_hold_rising_rise D 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_hold_rising_fall D 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; DE_setup_rising_rise DE 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 0.875, 1, 1.0625, 1.125, 1.25, 1.375, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.625, 0.75, 0.875, 1, 1.0625, 1.125, 1.25, 1.375, 1.5; DE_setup_rising_fall DE 0.01, 0.2, 0.35, 0.425, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.625, 0.75, 1, 1.5; DE_hold_rising_rise DE 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 0.875, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 0.875, 1, 1.5; DE_hold_rising_fall DE 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.625, 0.75, 1, 1.5 by CLK 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.625, 0.75, 1, 1.5. A table searched in several sensitising states holds the largest value of its states at each entry, as in the written library: DE_setup_rising_rise in D1_Q0 and D0_Q1; DE_setup_rising_fall in D1_Q0 and D0_Q1; DE_hold_rising_rise in D1_Q0 and D0_Q1; DE_hold_rising_fall in D1_Q0 and D0_Q1.

### By table

#### Estimated netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 15.3 | -40.21 | 0 | 100 |
| D | hold_rising | fall_constraint | kit's points | 9 | 14.6 | -41.24 | 0 | 100 |
| D | hold_rising | rise_constraint | all | 81 | 7.7 | +7.98 | 68 | 32 |
| D | hold_rising | rise_constraint | kit's points | 9 | 5.8 | +9.04 | 67 | 33 |
| DE | hold_rising | fall_constraint | all | 100 | 5.2 | -11.24 | 27 | 73 |
| DE | hold_rising | fall_constraint | kit's points | 9 | 7.2 | -10.99 | 22 | 78 |
| DE | hold_rising | rise_constraint | all | 100 | 8.7 | +12.87 | 75 | 25 |
| DE | hold_rising | rise_constraint | kit's points | 9 | 7.0 | +12.85 | 67 | 33 |
| D | setup_rising | fall_constraint | all | 99 | 13.0 | +58.20 | 100 | 0 |
| D | setup_rising | fall_constraint | kit's points | 9 | 16.6 | +75.68 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 7.0 | -10.99 | 25 | 75 |
| D | setup_rising | rise_constraint | kit's points | 9 | 5.7 | -11.39 | 22 | 78 |
| DE | setup_rising | fall_constraint | all | 80 | 5.9 | -15.66 | 32 | 68 |
| DE | setup_rising | fall_constraint | kit's points | 9 | 4.8 | -7.33 | 33 | 67 |
| DE | setup_rising | rise_constraint | all | 195 | 16.2 | +36.95 | 95 | 5 |
| DE | setup_rising | rise_constraint | kit's points | 9 | 13.6 | +32.86 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 5.6 | +30.02 | 86 | 14 |
| Q | rising_edge | cell_fall | kit's points | 7 | 8.1 | +28.35 | 86 | 14 |
| Q | rising_edge | cell_rise | all | 49 | 3.3 | -6.92 | 39 | 61 |
| Q | rising_edge | cell_rise | kit's points | 7 | 3.3 | -9.65 | 0 | 100 |
| Q | rising_edge | fall_transition | all | 49 | 1.6 | +1.55 | 73 | 27 |
| Q | rising_edge | fall_transition | kit's points | 7 | 7.6 | +3.74 | 100 | 0 |
| Q | rising_edge | rise_transition | all | 49 | 11.9 | +12.35 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 7 | 4.6 | +1.42 | 100 | 0 |

#### Bare plain netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 17.0 | +10.01 | 59 | 41 |
| D | hold_rising | fall_constraint | kit's points | 9 | 19.0 | +7.20 | 67 | 33 |
| D | hold_rising | rise_constraint | all | 81 | 36.0 | +46.31 | 78 | 22 |
| D | hold_rising | rise_constraint | kit's points | 9 | 36.3 | +48.24 | 78 | 22 |
| DE | hold_rising | fall_constraint | all | 100 | 19.3 | +38.16 | 92 | 8 |
| DE | hold_rising | fall_constraint | kit's points | 9 | 13.8 | +36.48 | 78 | 22 |
| DE | hold_rising | rise_constraint | all | 100 | 35.5 | +52.54 | 83 | 17 |
| DE | hold_rising | rise_constraint | kit's points | 9 | 41.0 | +46.67 | 89 | 11 |
| D | setup_rising | fall_constraint | all | 99 | 15.8 | -49.07 | 30 | 70 |
| D | setup_rising | fall_constraint | kit's points | 9 | 15.4 | -18.93 | 33 | 67 |
| D | setup_rising | rise_constraint | all | 72 | 32.1 | -52.56 | 18 | 82 |
| D | setup_rising | rise_constraint | kit's points | 9 | 31.4 | -48.91 | 22 | 78 |
| DE | setup_rising | fall_constraint | all | 80 | 23.0 | -74.00 | 14 | 86 |
| DE | setup_rising | fall_constraint | kit's points | 9 | 25.2 | -50.34 | 22 | 78 |
| DE | setup_rising | rise_constraint | all | 195 | 26.0 | -30.25 | 30 | 70 |
| DE | setup_rising | rise_constraint | kit's points | 9 | 31.0 | -69.54 | 33 | 67 |
| Q | rising_edge | cell_fall | all | 49 | 26.5 | -123.78 | 0 | 100 |
| Q | rising_edge | cell_fall | kit's points | 7 | 30.2 | -102.86 | 0 | 100 |
| Q | rising_edge | cell_rise | all | 49 | 38.1 | -136.77 | 10 | 90 |
| Q | rising_edge | cell_rise | kit's points | 7 | 47.2 | -142.83 | 0 | 100 |
| Q | rising_edge | fall_transition | all | 49 | 20.2 | -21.24 | 0 | 100 |
| Q | rising_edge | fall_transition | kit's points | 7 | 28.1 | -13.81 | 0 | 100 |
| Q | rising_edge | rise_transition | all | 49 | 19.2 | +1.59 | 57 | 43 |
| Q | rising_edge | rise_transition | kit's points | 7 | 37.7 | -11.56 | 0 | 100 |

#### Extracted netlist

| Pin | Timing type | Table | Entries | Count | Median error (%) | Median of ours - kit (ps) | Above (%) | Below (%) |
|---|---|---|---|---|---|---|---|---|
| D | hold_rising | fall_constraint | all | 90 | 23.5 | -52.62 | 0 | 100 |
| D | hold_rising | fall_constraint | kit's points | 9 | 21.1 | -62.94 | 0 | 100 |
| D | hold_rising | rise_constraint | all | 81 | 5.7 | -3.56 | 42 | 58 |
| D | hold_rising | rise_constraint | kit's points | 9 | 4.8 | -5.76 | 33 | 67 |
| DE | hold_rising | fall_constraint | all | 100 | 9.6 | -22.43 | 12 | 88 |
| DE | hold_rising | fall_constraint | kit's points | 9 | 12.2 | -23.85 | 22 | 78 |
| DE | hold_rising | rise_constraint | all | 100 | 6.6 | +3.68 | 58 | 42 |
| DE | hold_rising | rise_constraint | kit's points | 9 | 11.3 | +1.45 | 56 | 44 |
| D | setup_rising | fall_constraint | all | 99 | 26.3 | +95.16 | 100 | 0 |
| D | setup_rising | fall_constraint | kit's points | 9 | 29.7 | +108.92 | 100 | 0 |
| D | setup_rising | rise_constraint | all | 72 | 4.9 | +0.32 | 50 | 50 |
| D | setup_rising | rise_constraint | kit's points | 9 | 5.1 | +2.81 | 56 | 44 |
| DE | setup_rising | fall_constraint | all | 80 | 2.9 | +0.24 | 50 | 50 |
| DE | setup_rising | fall_constraint | kit's points | 9 | 1.3 | +3.12 | 56 | 44 |
| DE | setup_rising | rise_constraint | all | 195 | 31.1 | +70.81 | 100 | 0 |
| DE | setup_rising | rise_constraint | kit's points | 9 | 28.9 | +70.18 | 100 | 0 |
| Q | rising_edge | cell_fall | all | 49 | 3.7 | +16.52 | 86 | 14 |
| Q | rising_edge | cell_fall | kit's points | 7 | 4.0 | +13.90 | 86 | 14 |
| Q | rising_edge | cell_rise | all | 49 | 8.7 | +28.10 | 96 | 4 |
| Q | rising_edge | cell_rise | kit's points | 7 | 7.6 | +24.44 | 86 | 14 |
| Q | rising_edge | fall_transition | all | 49 | 6.2 | +5.31 | 86 | 14 |
| Q | rising_edge | fall_transition | kit's points | 7 | 10.1 | +4.98 | 100 | 0 |
| Q | rising_edge | rise_transition | all | 49 | 13.9 | +14.46 | 100 | 0 |
| Q | rising_edge | rise_transition | kit's points | 7 | 6.3 | +1.92 | 100 | 0 |

### Histogram of the gate's constraint errors (estimated)

Entries by error against the kit's table; build/kit_median_sky130_fd_sc_hd__edfxtp_1.png shows the same errors for every netlist.

| Error (%) | Entries |
|---|---|
| 0 to 5 | 206 |
| 5 to 10 | 222 |
| 10 to 15 | 147 |
| 15 to 20 | 63 |
| 20 to 25 | 37 |
| 25 to 30 | 25 |
| 30 to 40 | 43 |
| 40 to 50 | 23 |
| 50 to 75 | 22 |
| 75 to 100 | 10 |
| 100 and above | 19 |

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
