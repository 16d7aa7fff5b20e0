# lode_or3_1

![layout of lode_or3_1](../../build/datasheets/lode_or3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_or3_1.png`.*

Kind: comb. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A | B | C`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.05 | 4.83 |
| B | input | 5.5 | 5.27 |
| C | input | 4.64 | 4.4 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 213.1 | 726.3 |
| !A&!B&C | 103.4 | 1339 |
| !A&B&!C | 137.5 | 1072 |
| !A&B&C | 60.38 | 792.1 |
| A&!B&!C | 182.7 | 851.4 |
| A&!B&C | 67.72 | 507.7 |
| A&B&!C | 94.02 | 501.9 |
| A&B&C | 53.25 | 438.2 |
| average | 114 | 778.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08062 | 0.1126 | 0.02408 | 0.03039 | 5.67 | 14.7 |
| 0.0966 | 0.0234 | 0.1817 | 0.2055 | 0.1097 | 0.09607 | 5.58 | 14.9 |
| 0.3294 | 0.0648 | 0.3822 | 0.3656 | 0.2756 | 0.2182 | 5.63 | 15.2 |
| 2.5074 | 0.3 | 1.402 | 1.059 | 1.223 | 0.9337 | 12.1 | 21.9 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09249 | 0.1263 | 0.02539 | 0.03039 | 5.9 | 18.1 |
| 0.0966 | 0.0234 | 0.194 | 0.22 | 0.1104 | 0.09616 | 5.67 | 18.3 |
| 0.3294 | 0.0648 | 0.4018 | 0.3757 | 0.276 | 0.2176 | 5.58 | 18.3 |
| 2.5074 | 0.3 | 1.461 | 1.075 | 1.223 | 0.9319 | 11.7 | 23.5 |

**typ_1p20V_25C: C -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09779 | 0.126 | 0.02692 | 0.03039 | 6.35 | 19.3 |
| 0.0966 | 0.0234 | 0.2021 | 0.2203 | 0.1117 | 0.09604 | 6.47 | 19.8 |
| 0.3294 | 0.0648 | 0.4155 | 0.3681 | 0.2768 | 0.217 | 6.6 | 20 |
| 2.5074 | 0.3 | 1.512 | 1.043 | 1.223 | 0.9308 | 12.8 | 25 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1292 | 0.1782 | 0.0384 | 0.04881 | 4.82 | 11.6 |
| 0.0966 | 0.0234 | 0.2688 | 0.3129 | 0.1702 | 0.1555 | 4.83 | 12.1 |
| 0.3294 | 0.0648 | 0.5524 | 0.5481 | 0.4257 | 0.3536 | 4.59 | 12.7 |
| 2.5074 | 0.3 | 2.078 | 1.693 | 1.886 | 1.534 | 6.93 | 16.2 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1486 | 0.1972 | 0.04029 | 0.04881 | 5.05 | 14 |
| 0.0966 | 0.0234 | 0.2889 | 0.3363 | 0.1714 | 0.1556 | 4.98 | 14.7 |
| 0.3294 | 0.0648 | 0.5755 | 0.5669 | 0.4266 | 0.3535 | 4.67 | 15.3 |
| 2.5074 | 0.3 | 2.154 | 1.727 | 1.886 | 1.53 | 6.8 | 18.1 |

**slow_1p08V_125C: C -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1575 | 0.1946 | 0.04251 | 0.04881 | 5.44 | 14.7 |
| 0.0966 | 0.0234 | 0.3016 | 0.3377 | 0.1733 | 0.1555 | 5.59 | 15.7 |
| 0.3294 | 0.0648 | 0.5919 | 0.5632 | 0.4282 | 0.3534 | 5.53 | 16.6 |
| 2.5074 | 0.3 | 2.215 | 1.702 | 1.887 | 1.526 | 7.75 | 19.3 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
