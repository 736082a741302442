# Kit flop against the kit's tables

Made by `make kitmedian` at 6d68b486f1, 2026-12-20 08:53 UTC.

The kit's flop runs through our benches three ways: from its bare plain netlist, from the pre-layout estimate of that netlist (build/CORNER/CELL.spice, which every bench and signoff simulate), and from the kit's extracted layout (signoff extract). Each entry of our table that lies inside the kit's index range is compared with the kit's table, looked up by variable name at our slews and load, and the error is |ours - kit| / |kit|. The estimated netlist is the gate. It holds capacitors, so signoff judges its delays and slews as extracted (the specification's 10% on the median) and its constraints by the locked goal (the specification's 25%). The other two are diagnoses. The median over the entries on the kit's own index points is given beside each figure, also as a diagnosis, because entries added by refinement move the median.

| Netlist | Role | Constraint entries | Constraint median (%) | On the kit's points (%) | Delay and slew entries | Delay and slew median (%) | On the kit's points (%) | Bounds (%) |
|---|---|---|---|---|---|---|---|---|
| estimated | gate | 342 | 24.95 | 27.69 | 196 | 6.50 | 6.50 | 25 and 10 |
| bare plain | diagnosis | 342 | 27.31 | 29.32 | 196 | 24.55 | 24.55 | none (diagnosis) |
| extracted | diagnosis | 342 | 11.52 | 11.52 | 196 | 5.40 | 5.40 | none (diagnosis) |

The constraint tables run on the index recorded in the kit flop's cell description, with no refinement: D_hold_rising_fall D 0.01, 0.055, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_hold_rising_rise D 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5; D_setup_rising_fall D 0.01, 0.105, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5 by CLK 0.01, 0.03, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.25, 1.5; D_setup_rising_rise D 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 by CLK 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5.

## Median by table

| Arc | Table | estimated (%) | bare plain (%) | extracted (%) |
|---|---|---|---|---|
| hold_rising | fall_constraint | 31.6 (90) | 22.2 (90) | 8.6 (90) |
| hold_rising | rise_constraint | 35.3 (81) | 40.7 (81) | 15.0 (81) |
| rising_edge | cell_fall | 6.2 (49) | 37.8 (49) | 3.8 (49) |
| rising_edge | cell_rise | 4.4 (49) | 28.5 (49) | 3.2 (49) |
| rising_edge | fall_transition | 4.3 (49) | 14.9 (49) | 4.3 (49) |
| rising_edge | rise_transition | 14.6 (49) | 13.6 (49) | 14.6 (49) |
| setup_rising | fall_constraint | 17.3 (99) | 12.5 (99) | 8.0 (99) |
| setup_rising | rise_constraint | 20.7 (72) | 35.8 (72) | 20.1 (72) |

## Histogram of the gate's constraint errors (estimated)

Entries by error against the kit's table; build/kit_median.png shows the same errors for every netlist.

| Error (%) | Entries |
|---|---|
| 0 to 5 | 25 |
| 5 to 10 | 50 |
| 10 to 15 | 50 |
| 15 to 20 | 25 |
| 20 to 25 | 21 |
| 25 to 30 | 22 |
| 30 to 40 | 27 |
| 40 to 50 | 16 |
| 50 to 75 | 28 |
| 75 to 100 | 21 |
| 100 and above | 57 |
