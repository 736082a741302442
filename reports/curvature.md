# Constraint curvature and the starting index

Made by `bihold study` at 4a88cb953c, 2026-12-19 23:19 UTC.

Each constraint table of bh_dff_tg_1 was searched at nine slews along one row (clock slew 0.01 ns, data slew varied) and one column (data slew 0.01 ns, clock slew varied). For each table and axis, the starting index holds the kit's points (0.01, 0.5, 1.5 ns) and, one at a time, the measured slew that most lowers the largest straight-line miss, until every measured point lies within its interpolation share: the unseen-point bound min(3 ps, max(2 ps, 5%)) less the search resolution (0.05 ps) and the step error (0.217 ps, reports/step.md).

Values in ps:

| Table | Axis | 0.01 | 0.05 | 0.1 | 0.2 | 0.35 | 0.5 | 0.75 | 1 | 1.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| D_setup_rising_rise | data | 39.20 | 52.63 | 66.63 | 86.45 | 105.89 | 118.58 | 131.43 | 137.79 | 138.94 |
| D_setup_rising_rise | clock | 39.20 | 25.53 | 17.20 | 9.89 | 5.69 | 5.24 | 9.05 | 16.35 | 37.10 |
| D_setup_rising_fall | data | 84.99 | 102.19 | 125.45 | 171.77 | 234.14 | 287.29 | 363.77 | 430.65 | 547.01 |
| D_setup_rising_fall | clock | 84.99 | 68.59 | 55.27 | 37.67 | 20.64 | 9.28 | -2.56 | -8.35 | -8.47 |
| D_hold_rising_rise | data | -20.24 | -33.77 | -46.42 | -62.73 | -77.29 | -85.77 | -92.40 | -93.18 | -84.28 |
| D_hold_rising_rise | clock | -20.24 | -12.27 | -7.29 | -2.51 | -0.62 | -1.93 | -8.01 | -16.93 | -40.05 |
| D_hold_rising_fall | data | -34.06 | -51.36 | -74.85 | -119.48 | -173.70 | -219.01 | -282.92 | -337.82 | -432.78 |
| D_hold_rising_fall | clock | -34.06 | -21.78 | -10.23 | 6.07 | 22.68 | 33.59 | 44.15 | 48.80 | 47.85 |

Chosen starting index (ns):

| Table kind | Data slews | Clock slews |
|---|---|---|
| setup_rising_rise | 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 | 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 |
| setup_rising_fall | 0.01, 0.2, 0.35, 0.5, 0.75, 1, 1.5 | 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 |
| hold_rising_rise | 0.01, 0.05, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 | 0.01, 0.05, 0.1, 0.2, 0.5, 0.75, 1, 1.5 |
| hold_rising_fall | 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 | 0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1, 1.5 |
