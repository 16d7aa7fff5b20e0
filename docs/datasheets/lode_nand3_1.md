# lode_nand3_1

![layout of lode_nand3_1](../../build/datasheets/lode_nand3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nand3_1.png`.*

Kind: comb. Area 45.36 um^2 (row height 6.30 um, width 7.2 um).
Function: `Y = !(A & B & C)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.39 | 7.1 |
| B | input | 7.16 | 6.86 |
| C | input | 6.2 | 5.89 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 71.23 | 56.61 |
| !A&!B&C | 53.43 | 76.63 |
| !A&B&!C | 45.78 | 72.47 |
| !A&B&C | 61.57 | 260.7 |
| A&!B&!C | 52.56 | 76.66 |
| A&!B&C | 56.87 | 235.8 |
| A&B&!C | 56.14 | 232.5 |
| A&B&C | 162.3 | 1412 |
| average | 69.98 | 303 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03472 | 0.03565 | 0.02678 | 0.0289 | 9.93 | 0.097 |
| 0.0966 | 0.0234 | 0.1316 | 0.1319 | 0.1166 | 0.119 | 10.1 | 0.149 |
| 0.3294 | 0.0648 | 0.3478 | 0.342 | 0.291 | 0.2934 | 10.2 | 0.214 |
| 2.5074 | 0.3 | 1.947 | 1.846 | 1.455 | 1.452 | 12.6 | 2.39 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04486 | 0.04761 | 0.03633 | 0.0291 | 14 | 0.325 |
| 0.0966 | 0.0234 | 0.1421 | 0.1442 | 0.1274 | 0.1191 | 13.9 | 0.305 |
| 0.3294 | 0.0648 | 0.359 | 0.3492 | 0.3018 | 0.2905 | 14 | 0.272 |
| 2.5074 | 0.3 | 1.962 | 1.797 | 1.469 | 1.396 | 16.7 | 1.73 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05076 | 0.05327 | 0.04478 | 0.02912 | 17 | 0.71 |
| 0.0966 | 0.0234 | 0.1501 | 0.1502 | 0.1366 | 0.119 | 17 | 0.687 |
| 0.3294 | 0.0648 | 0.3684 | 0.3456 | 0.3102 | 0.2888 | 17.3 | 0.64 |
| 2.5074 | 0.3 | 1.973 | 1.679 | 1.475 | 1.368 | 20.2 | 1.84 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05138 | 0.05584 | 0.04254 | 0.04814 | 8.08 | 0.515 |
| 0.0966 | 0.0234 | 0.1853 | 0.1965 | 0.1812 | 0.1953 | 8.26 | 0.523 |
| 0.3294 | 0.0648 | 0.4699 | 0.4892 | 0.4377 | 0.4662 | 8.53 | 0.492 |
| 2.5074 | 0.3 | 2.488 | 2.481 | 1.98 | 2.089 | 11.2 | 1.05 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06639 | 0.07431 | 0.05625 | 0.04833 | 11.1 | 0.638 |
| 0.0966 | 0.0234 | 0.2007 | 0.2175 | 0.1966 | 0.1953 | 11.1 | 0.617 |
| 0.3294 | 0.0648 | 0.4863 | 0.5095 | 0.4548 | 0.4664 | 11.5 | 0.57 |
| 2.5074 | 0.3 | 2.507 | 2.479 | 2.001 | 2.065 | 14.4 | 0.847 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07523 | 0.08306 | 0.06856 | 0.04836 | 13.3 | 0.935 |
| 0.0966 | 0.0234 | 0.2128 | 0.2287 | 0.21 | 0.1953 | 13.4 | 0.913 |
| 0.3294 | 0.0648 | 0.5004 | 0.5157 | 0.4688 | 0.4664 | 13.9 | 0.87 |
| 2.5074 | 0.3 | 2.524 | 2.39 | 2.012 | 2.06 | 16.8 | 1.06 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
