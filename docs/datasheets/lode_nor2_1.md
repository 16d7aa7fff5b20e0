# lode_nor2_1

![layout of lode_nor2_1](../../build/datasheets/lode_nor2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nor2_1.png`.*

Kind: comb. Area 39.312 um^2 (row height 6.30 um, width 6.24 um).
Function: `Y = !(A | B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.44 | 7.14 |
| B | input | 7 | 6.68 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 125.1 | 279.4 |
| !A&B | 90.51 | 1245 |
| A&!B | 150.6 | 954 |
| A&B | 28 | 481 |
| average | 98.55 | 739.7 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03376 | 0.02997 | 0.02719 | 0.01782 | 10.8 | -1.61 |
| 0.0966 | 0.0234 | 0.1286 | 0.1161 | 0.1193 | 0.08554 | 10.9 | -1.34 |
| 0.3294 | 0.0648 | 0.336 | 0.3143 | 0.2998 | 0.2217 | 11 | -1.31 |
| 2.5074 | 0.3 | 1.82 | 1.814 | 1.508 | 1.181 | 13.4 | 1.08 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04068 | 0.0384 | 0.0274 | 0.028 | 14.3 | 0.505 |
| 0.0966 | 0.0234 | 0.1344 | 0.1254 | 0.1192 | 0.09609 | 14.3 | 0.324 |
| 0.3294 | 0.0648 | 0.3291 | 0.3246 | 0.2965 | 0.2311 | 14.4 | 0.409 |
| 2.5074 | 0.3 | 1.674 | 1.828 | 1.436 | 1.188 | 16.2 | 3.08 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05048 | 0.04537 | 0.04245 | 0.03028 | 8.7 | -0.792 |
| 0.0966 | 0.0234 | 0.1836 | 0.166 | 0.1839 | 0.1415 | 8.74 | -0.599 |
| 0.3294 | 0.0648 | 0.4631 | 0.4279 | 0.4451 | 0.3473 | 8.69 | -0.651 |
| 2.5074 | 0.3 | 2.39 | 2.324 | 2.036 | 1.622 | 9.41 | -0.0912 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05955 | 0.05927 | 0.04269 | 0.04616 | 11.1 | 0.998 |
| 0.0966 | 0.0234 | 0.195 | 0.1814 | 0.1839 | 0.1586 | 11.2 | 0.869 |
| 0.3294 | 0.0648 | 0.4671 | 0.4447 | 0.4451 | 0.3649 | 11.2 | 0.868 |
| 2.5074 | 0.3 | 2.291 | 2.343 | 2.01 | 1.637 | 11.9 | 1.67 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
