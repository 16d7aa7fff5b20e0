# lode_or2_1

![layout of lode_or2_1](../../build/datasheets/lode_or2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_or2_1.png`.*

Kind: comb. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function: `X = A | B`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.77 | 4.61 |
| B | input | 5.31 | 5.14 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 145.4 | 635.8 |
| !A&B | 85.92 | 755.3 |
| A&!B | 115.9 | 610 |
| A&B | 54.66 | 373.5 |
| average | 100.5 | 593.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06912 | 0.09547 | 0.021 | 0.02512 | 4.84 | 12.2 |
| 0.0966 | 0.0234 | 0.1695 | 0.1864 | 0.1076 | 0.08946 | 4.8 | 12.4 |
| 0.3294 | 0.0648 | 0.3625 | 0.3491 | 0.2739 | 0.2127 | 4.92 | 12.6 |
| 2.5074 | 0.3 | 1.325 | 1.074 | 1.222 | 0.9253 | 10.6 | 18.3 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07605 | 0.1025 | 0.02187 | 0.02513 | 4.95 | 14.3 |
| 0.0966 | 0.0234 | 0.1777 | 0.1927 | 0.108 | 0.08942 | 5.04 | 14.6 |
| 0.3294 | 0.0648 | 0.3778 | 0.3475 | 0.2741 | 0.2121 | 5.17 | 14.6 |
| 2.5074 | 0.3 | 1.373 | 1.065 | 1.222 | 0.9242 | 10.7 | 19.2 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1094 | 0.1492 | 0.03335 | 0.04025 | 4.08 | 9.82 |
| 0.0966 | 0.0234 | 0.2478 | 0.2794 | 0.1668 | 0.1457 | 4.11 | 9.98 |
| 0.3294 | 0.0648 | 0.5271 | 0.5199 | 0.4229 | 0.3468 | 3.97 | 9.96 |
| 2.5074 | 0.3 | 1.986 | 1.699 | 1.883 | 1.523 | 5.97 | 11.9 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1207 | 0.1586 | 0.03464 | 0.04025 | 4.21 | 11.4 |
| 0.0966 | 0.0234 | 0.2607 | 0.292 | 0.1676 | 0.1456 | 4.33 | 11.7 |
| 0.3294 | 0.0648 | 0.5449 | 0.5246 | 0.4235 | 0.3467 | 4.23 | 11.6 |
| 2.5074 | 0.3 | 2.046 | 1.702 | 1.884 | 1.52 | 6.16 | 12.7 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
