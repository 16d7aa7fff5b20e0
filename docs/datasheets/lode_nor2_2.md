# lode_nor2_2

![layout of lode_nor2_2](../../build/datasheets/lode_nor2_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nor2_2.png`.*

Kind: comb. Area 63.504 um^2 (row height 6.30 um, width 10.08 um).
Function: `Y = !(A | B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 14.2 | 13.6 |
| B | input | 13.8 | 13.2 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 248.8 | 557.8 |
| !A&B | 181 | 2489 |
| A&!B | 301.1 | 1908 |
| A&B | 56.01 | 961.9 |
| average | 196.7 | 1479 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03135 | 0.0277 | 0.02423 | 0.01566 | 21.2 | -4.01 |
| 0.0966 | 0.0234 | 0.09326 | 0.08838 | 0.07491 | 0.05309 | 21.2 | -4 |
| 0.3294 | 0.0648 | 0.2378 | 0.2372 | 0.1911 | 0.1458 | 21.6 | -3.76 |
| 2.5074 | 0.3 | 1.241 | 1.335 | 1.063 | 0.888 | 29.3 | 3.91 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03858 | 0.03631 | 0.0244 | 0.02505 | 28.5 | -0.508 |
| 0.0966 | 0.0234 | 0.09908 | 0.09768 | 0.07279 | 0.0613 | 28.5 | -1.13 |
| 0.3294 | 0.0648 | 0.2297 | 0.2496 | 0.1787 | 0.1517 | 28.6 | -0.866 |
| 2.5074 | 0.3 | 1.124 | 1.357 | 0.9433 | 0.8941 | 34.4 | 7.3 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04655 | 0.04149 | 0.03779 | 0.02667 | 17.1 | -2.27 |
| 0.0966 | 0.0234 | 0.1279 | 0.1197 | 0.1089 | 0.08214 | 17 | -2.3 |
| 0.3294 | 0.0648 | 0.3136 | 0.3054 | 0.2547 | 0.1978 | 17 | -2.42 |
| 2.5074 | 0.3 | 1.665 | 1.729 | 1.297 | 1.072 | 18.9 | -0.285 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05617 | 0.05563 | 0.03797 | 0.04121 | 22.3 | 0.721 |
| 0.0966 | 0.0234 | 0.1398 | 0.1349 | 0.1091 | 0.09765 | 22.4 | 0.24 |
| 0.3294 | 0.0648 | 0.3166 | 0.3221 | 0.2492 | 0.2108 | 22.4 | 0.158 |
| 2.5074 | 0.3 | 1.557 | 1.754 | 1.21 | 1.081 | 23.8 | 2.65 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
