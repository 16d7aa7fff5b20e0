# lode_nor2_2

![layout of lode_nor2_2](../../build/datasheets/lode_nor2_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nor2_2.png`.*

Kind: comb. Area 63.504 um^2 (row height 6.30 um, width 10.08 um).
Function: `Y = !(A | B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 14.2 | 13.6 |
| B | input | 14 | 13.4 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 247.4 | 556.7 |
| !A&B | 181 | 2489 |
| A&!B | 301.1 | 1908 |
| A&B | 56.01 | 961.9 |
| average | 196.4 | 1479 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03135 | 0.0277 | 0.02425 | 0.01568 | 21.2 | -4.01 |
| 0.0966 | 0.0234 | 0.09326 | 0.08838 | 0.07492 | 0.05308 | 21.2 | -4 |
| 0.3294 | 0.0648 | 0.2378 | 0.2372 | 0.1911 | 0.1458 | 21.6 | -3.76 |
| 2.5074 | 0.3 | 1.241 | 1.335 | 1.063 | 0.888 | 29.2 | 3.9 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04098 | 0.0363 | 0.02442 | 0.02506 | 30.1 | -0.477 |
| 0.0966 | 0.0234 | 0.1025 | 0.09768 | 0.07209 | 0.06131 | 29.9 | -1.14 |
| 0.3294 | 0.0648 | 0.2333 | 0.2496 | 0.1769 | 0.1517 | 29.9 | -0.923 |
| 2.5074 | 0.3 | 1.127 | 1.357 | 0.9413 | 0.894 | 34.8 | 7.14 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04655 | 0.04149 | 0.0378 | 0.02668 | 17.1 | -2.28 |
| 0.0966 | 0.0234 | 0.1279 | 0.1197 | 0.1089 | 0.08215 | 17 | -2.3 |
| 0.3294 | 0.0648 | 0.3136 | 0.3054 | 0.2547 | 0.1978 | 17 | -2.42 |
| 2.5074 | 0.3 | 1.665 | 1.729 | 1.297 | 1.072 | 18.9 | -0.294 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06018 | 0.05562 | 0.03799 | 0.04122 | 23.6 | 0.794 |
| 0.0966 | 0.0234 | 0.1448 | 0.1349 | 0.1091 | 0.09766 | 23.5 | 0.271 |
| 0.3294 | 0.0648 | 0.322 | 0.3221 | 0.2478 | 0.2108 | 23.4 | 0.148 |
| 2.5074 | 0.3 | 1.561 | 1.754 | 1.207 | 1.081 | 24.2 | 2.56 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
