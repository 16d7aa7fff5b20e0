# lode_and3_1

![layout of lode_and3_1](../../build/datasheets/lode_and3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_and3_1.png`.*

Kind: comb. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A & B & C`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.23 | 5.03 |
| B | input | 5.21 | 5.01 |
| C | input | 4.39 | 4.18 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 124.5 | 518.1 |
| !A&!B&C | 114 | 536.7 |
| !A&B&!C | 107.7 | 533.1 |
| !A&B&C | 126 | 701.4 |
| A&!B&!C | 113.3 | 536.4 |
| A&!B&C | 122 | 678.7 |
| A&B&!C | 121.4 | 675.1 |
| A&B&C | 157.2 | 1066 |
| average | 123.3 | 655.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07993 | 0.08627 | 0.0243 | 0.02225 | 6.01 | 13 |
| 0.0966 | 0.0234 | 0.1777 | 0.1791 | 0.1098 | 0.08564 | 6.08 | 13 |
| 0.3294 | 0.0648 | 0.3514 | 0.3573 | 0.276 | 0.2081 | 6.35 | 13.3 |
| 2.5074 | 0.3 | 1.155 | 1.233 | 1.225 | 0.9165 | 13.6 | 20.5 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08862 | 0.09761 | 0.02428 | 0.02336 | 6.11 | 15.3 |
| 0.0966 | 0.0234 | 0.1862 | 0.1917 | 0.1097 | 0.08658 | 6.29 | 15.3 |
| 0.3294 | 0.0648 | 0.3611 | 0.376 | 0.2755 | 0.2084 | 6.28 | 15.6 |
| 2.5074 | 0.3 | 1.181 | 1.281 | 1.224 | 0.9164 | 11.9 | 22.5 |

**typ_1p20V_25C: C -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09166 | 0.1049 | 0.02428 | 0.02457 | 6.17 | 17 |
| 0.0966 | 0.0234 | 0.1886 | 0.2011 | 0.1097 | 0.08793 | 6.41 | 17.3 |
| 0.3294 | 0.0648 | 0.3596 | 0.3898 | 0.2751 | 0.2093 | 6.36 | 17.6 |
| 2.5074 | 0.3 | 1.169 | 1.324 | 1.223 | 0.9166 | 11.2 | 24.4 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1276 | 0.1343 | 0.03842 | 0.03594 | 5.06 | 10.5 |
| 0.0966 | 0.0234 | 0.2648 | 0.2656 | 0.17 | 0.1404 | 5.17 | 10.5 |
| 0.3294 | 0.0648 | 0.5216 | 0.5218 | 0.4245 | 0.3419 | 5.13 | 10.4 |
| 2.5074 | 0.3 | 1.79 | 1.868 | 1.889 | 1.511 | 7.81 | 13 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1404 | 0.1508 | 0.03844 | 0.03754 | 5.12 | 12.3 |
| 0.0966 | 0.0234 | 0.2801 | 0.2842 | 0.17 | 0.1418 | 5.33 | 12.4 |
| 0.3294 | 0.0648 | 0.5371 | 0.5437 | 0.4244 | 0.3431 | 5.23 | 12.3 |
| 2.5074 | 0.3 | 1.838 | 1.933 | 1.887 | 1.511 | 6.86 | 14.7 |

**slow_1p08V_125C: C -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1446 | 0.1614 | 0.03842 | 0.0393 | 5.17 | 13.5 |
| 0.0966 | 0.0234 | 0.2857 | 0.2979 | 0.17 | 0.1438 | 5.4 | 13.8 |
| 0.3294 | 0.0648 | 0.5382 | 0.56 | 0.4244 | 0.3448 | 5.33 | 13.8 |
| 2.5074 | 0.3 | 1.838 | 1.986 | 1.885 | 1.511 | 6.49 | 16.2 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
