# lode_or3_1

![layout of lode_or3_1](../../build/datasheets/lode_or3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_or3_1.png`.*

Kind: comb. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A | B | C`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.05 | 4.83 |
| B | input | 5.57 | 5.34 |
| C | input | 4.73 | 4.49 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 213.1 | 726.3 |
| !A&!B&C | 102 | 1338 |
| !A&B&!C | 136.1 | 1071 |
| !A&B&C | 58.94 | 790.9 |
| A&!B&!C | 181.3 | 850.3 |
| A&!B&C | 66.28 | 506.5 |
| A&B&!C | 92.58 | 500.8 |
| A&B&C | 51.81 | 437 |
| average | 112.8 | 777.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08061 | 0.1126 | 0.0241 | 0.0304 | 5.67 | 14.7 |
| 0.0966 | 0.0234 | 0.1817 | 0.2055 | 0.1097 | 0.09608 | 5.58 | 14.9 |
| 0.3294 | 0.0648 | 0.3822 | 0.3656 | 0.2756 | 0.2182 | 5.63 | 15.2 |
| 2.5074 | 0.3 | 1.402 | 1.059 | 1.223 | 0.9337 | 12.1 | 21.8 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09249 | 0.1295 | 0.0254 | 0.0304 | 5.9 | 18.7 |
| 0.0966 | 0.0234 | 0.194 | 0.2234 | 0.1104 | 0.09615 | 5.67 | 18.8 |
| 0.3294 | 0.0648 | 0.4018 | 0.3792 | 0.2759 | 0.2174 | 5.57 | 18.7 |
| 2.5074 | 0.3 | 1.461 | 1.076 | 1.223 | 0.9318 | 11.7 | 23.5 |

**typ_1p20V_25C: C -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09779 | 0.1324 | 0.02694 | 0.0304 | 6.38 | 20.5 |
| 0.0966 | 0.0234 | 0.2021 | 0.2273 | 0.1117 | 0.09604 | 6.48 | 20.8 |
| 0.3294 | 0.0648 | 0.4155 | 0.3763 | 0.2768 | 0.2167 | 6.59 | 20.9 |
| 2.5074 | 0.3 | 1.512 | 1.045 | 1.223 | 0.9307 | 12.8 | 25 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1292 | 0.1782 | 0.03842 | 0.04882 | 4.82 | 11.8 |
| 0.0966 | 0.0234 | 0.2688 | 0.3129 | 0.1702 | 0.1555 | 4.84 | 12 |
| 0.3294 | 0.0648 | 0.5524 | 0.5486 | 0.4257 | 0.3535 | 4.61 | 12 |
| 2.5074 | 0.3 | 2.078 | 1.694 | 1.886 | 1.534 | 6.93 | 14.3 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1485 | 0.2027 | 0.0403 | 0.04882 | 5.07 | 14.8 |
| 0.0966 | 0.0234 | 0.2889 | 0.3415 | 0.1714 | 0.1556 | 5.01 | 15 |
| 0.3294 | 0.0648 | 0.5755 | 0.5722 | 0.4266 | 0.3535 | 4.7 | 14.8 |
| 2.5074 | 0.3 | 2.154 | 1.73 | 1.886 | 1.53 | 6.8 | 15.9 |

**slow_1p08V_125C: C -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1575 | 0.2054 | 0.04253 | 0.04882 | 5.5 | 16 |
| 0.0966 | 0.0234 | 0.3016 | 0.3477 | 0.1733 | 0.1554 | 5.64 | 16.3 |
| 0.3294 | 0.0648 | 0.5919 | 0.5742 | 0.4282 | 0.3533 | 5.57 | 16.3 |
| 2.5074 | 0.3 | 2.215 | 1.712 | 1.887 | 1.526 | 7.75 | 17.1 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
