# lode_or2_1

![layout of lode_or2_1](../../build/datasheets/lode_or2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_or2_1.png`.*

Kind: comb. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function: `X = A | B`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.77 | 4.61 |
| B | input | 5.26 | 5.09 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 145.4 | 635.8 |
| !A&B | 87.36 | 756.4 |
| A&!B | 117.4 | 611.2 |
| A&B | 56.1 | 374.7 |
| average | 101.6 | 594.5 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06912 | 0.09547 | 0.02097 | 0.02511 | 4.84 | 12.2 |
| 0.0966 | 0.0234 | 0.1695 | 0.1864 | 0.1076 | 0.08945 | 4.8 | 12.4 |
| 0.3294 | 0.0648 | 0.3625 | 0.3491 | 0.2739 | 0.2127 | 4.92 | 12.6 |
| 2.5074 | 0.3 | 1.325 | 1.074 | 1.222 | 0.9254 | 10.6 | 18.4 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07605 | 0.1009 | 0.02185 | 0.02511 | 4.95 | 14 |
| 0.0966 | 0.0234 | 0.1777 | 0.1906 | 0.108 | 0.08943 | 5.03 | 14.3 |
| 0.3294 | 0.0648 | 0.3778 | 0.3453 | 0.2741 | 0.2122 | 5.17 | 14.4 |
| 2.5074 | 0.3 | 1.373 | 1.065 | 1.222 | 0.9242 | 10.7 | 19.2 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1095 | 0.1492 | 0.03334 | 0.04023 | 4.09 | 9.79 |
| 0.0966 | 0.0234 | 0.2478 | 0.2793 | 0.1668 | 0.1457 | 4.11 | 10 |
| 0.3294 | 0.0648 | 0.5271 | 0.5195 | 0.4229 | 0.3468 | 3.95 | 10.5 |
| 2.5074 | 0.3 | 1.986 | 1.699 | 1.883 | 1.523 | 5.97 | 13.6 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1207 | 0.1561 | 0.03463 | 0.04024 | 4.2 | 11.1 |
| 0.0966 | 0.0234 | 0.2607 | 0.289 | 0.1676 | 0.1457 | 4.32 | 11.5 |
| 0.3294 | 0.0648 | 0.5449 | 0.5211 | 0.4235 | 0.3467 | 4.21 | 12 |
| 2.5074 | 0.3 | 2.046 | 1.7 | 1.884 | 1.52 | 6.17 | 14.6 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
