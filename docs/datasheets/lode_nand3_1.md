# lode_nand3_1

![layout of lode_nand3_1](../../build/datasheets/lode_nand3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nand3_1.png`.*

Kind: comb. Area 45.36 um^2 (row height 6.30 um, width 7.2 um).
Function: `Y = !(A & B & C)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.39 | 7.11 |
| B | input | 7.17 | 6.87 |
| C | input | 6.21 | 5.91 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 69.79 | 55.45 |
| !A&!B&C | 51.99 | 75.46 |
| !A&B&!C | 44.34 | 71.3 |
| !A&B&C | 60.13 | 259.6 |
| A&!B&!C | 51.12 | 75.49 |
| A&!B&C | 55.43 | 234.6 |
| A&B&!C | 54.7 | 231.3 |
| A&B&C | 162.3 | 1412 |
| average | 68.72 | 301.9 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03471 | 0.03565 | 0.02677 | 0.02891 | 9.93 | 0.096 |
| 0.0966 | 0.0234 | 0.1316 | 0.1319 | 0.1166 | 0.119 | 10.1 | 0.149 |
| 0.3294 | 0.0648 | 0.3478 | 0.342 | 0.291 | 0.2934 | 10.2 | 0.213 |
| 2.5074 | 0.3 | 1.947 | 1.846 | 1.455 | 1.452 | 12.5 | 2.38 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04486 | 0.04761 | 0.03634 | 0.0291 | 14 | 0.326 |
| 0.0966 | 0.0234 | 0.1421 | 0.1442 | 0.1274 | 0.1191 | 13.9 | 0.305 |
| 0.3294 | 0.0648 | 0.359 | 0.3492 | 0.3018 | 0.2905 | 14 | 0.271 |
| 2.5074 | 0.3 | 1.962 | 1.797 | 1.469 | 1.395 | 16.5 | 1.72 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05075 | 0.05326 | 0.04478 | 0.02912 | 17.1 | 0.709 |
| 0.0966 | 0.0234 | 0.1501 | 0.1502 | 0.1366 | 0.119 | 17 | 0.687 |
| 0.3294 | 0.0648 | 0.3684 | 0.3456 | 0.3102 | 0.2888 | 17.2 | 0.638 |
| 2.5074 | 0.3 | 1.973 | 1.679 | 1.475 | 1.368 | 20 | 1.82 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05137 | 0.05584 | 0.04255 | 0.04815 | 8.08 | 0.515 |
| 0.0966 | 0.0234 | 0.1855 | 0.1965 | 0.1813 | 0.1953 | 8.24 | 0.527 |
| 0.3294 | 0.0648 | 0.471 | 0.4892 | 0.4377 | 0.4662 | 8.18 | 0.502 |
| 2.5074 | 0.3 | 2.49 | 2.481 | 1.978 | 2.089 | 8.6 | 1.06 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06638 | 0.0743 | 0.05626 | 0.04833 | 11.2 | 0.638 |
| 0.0966 | 0.0234 | 0.201 | 0.2175 | 0.1966 | 0.1953 | 11.2 | 0.622 |
| 0.3294 | 0.0648 | 0.4877 | 0.5095 | 0.4548 | 0.4664 | 11.2 | 0.582 |
| 2.5074 | 0.3 | 2.51 | 2.479 | 1.999 | 2.065 | 11.8 | 0.851 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07523 | 0.08306 | 0.06857 | 0.04836 | 13.6 | 0.935 |
| 0.0966 | 0.0234 | 0.2131 | 0.2287 | 0.21 | 0.1953 | 13.5 | 0.919 |
| 0.3294 | 0.0648 | 0.5019 | 0.5157 | 0.4688 | 0.4664 | 13.6 | 0.883 |
| 2.5074 | 0.3 | 2.526 | 2.39 | 2.011 | 2.06 | 14.5 | 1.06 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
