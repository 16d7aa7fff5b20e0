# lode_nor2_1

![layout of lode_nor2_1](../../build/datasheets/lode_nor2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nor2_1.png`.*

Kind: comb. Area 39.312 um^2 (row height 6.30 um, width 6.24 um).
Function: `Y = !(A | B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.44 | 7.14 |
| B | input | 7.11 | 6.79 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 123.7 | 278.2 |
| !A&B | 90.51 | 1245 |
| A&!B | 150.6 | 954 |
| A&B | 28 | 481 |
| average | 98.19 | 739.4 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03376 | 0.02997 | 0.0272 | 0.01783 | 10.8 | -1.61 |
| 0.0966 | 0.0234 | 0.1286 | 0.1161 | 0.1193 | 0.08555 | 10.9 | -1.34 |
| 0.3294 | 0.0648 | 0.336 | 0.3143 | 0.2998 | 0.2217 | 11 | -1.31 |
| 2.5074 | 0.3 | 1.82 | 1.814 | 1.508 | 1.181 | 13.4 | 1.07 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0434 | 0.03839 | 0.0274 | 0.02801 | 15.1 | 0.525 |
| 0.0966 | 0.0234 | 0.1381 | 0.1254 | 0.1191 | 0.0961 | 15.1 | 0.307 |
| 0.3294 | 0.0648 | 0.3327 | 0.3246 | 0.2957 | 0.2311 | 15 | 0.365 |
| 2.5074 | 0.3 | 1.676 | 1.828 | 1.435 | 1.188 | 16.5 | 3 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05048 | 0.04536 | 0.04246 | 0.03029 | 8.7 | -0.793 |
| 0.0966 | 0.0234 | 0.1836 | 0.166 | 0.1839 | 0.1415 | 8.75 | -0.599 |
| 0.3294 | 0.0648 | 0.4631 | 0.4279 | 0.4451 | 0.3473 | 8.71 | -0.652 |
| 2.5074 | 0.3 | 2.39 | 2.324 | 2.036 | 1.622 | 9.2 | -0.0999 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06419 | 0.05926 | 0.04271 | 0.04617 | 11.8 | 1.05 |
| 0.0966 | 0.0234 | 0.2006 | 0.1814 | 0.184 | 0.1586 | 11.8 | 0.884 |
| 0.3294 | 0.0648 | 0.473 | 0.4447 | 0.4449 | 0.3649 | 11.7 | 0.861 |
| 2.5074 | 0.3 | 2.295 | 2.343 | 2.009 | 1.637 | 11.9 | 1.63 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
