# lode_and2_1

![layout of lode_and2_1](../../build/datasheets/lode_and2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_and2_1.png`.*

Kind: comb. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function: `X = A & B`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.28 | 5.12 |
| B | input | 3.67 | 3.51 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 111 | 514.8 |
| !A&B | 112.3 | 606.1 |
| A&!B | 110 | 593.5 |
| A&B | 118.4 | 754.7 |
| average | 112.9 | 617.3 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0765 | 0.07746 | 0.02291 | 0.02066 | 4.75 | 12.1 |
| 0.0966 | 0.0234 | 0.1746 | 0.1682 | 0.109 | 0.08445 | 4.8 | 12.2 |
| 0.3294 | 0.0648 | 0.356 | 0.3393 | 0.2756 | 0.208 | 5 | 12.4 |
| 2.5074 | 0.3 | 1.222 | 1.148 | 1.225 | 0.917 | 10.9 | 18.3 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07916 | 0.08218 | 0.02293 | 0.02143 | 5.34 | 12.7 |
| 0.0966 | 0.0234 | 0.1764 | 0.1745 | 0.1089 | 0.08509 | 5.55 | 12.9 |
| 0.3294 | 0.0648 | 0.3555 | 0.3507 | 0.2751 | 0.2081 | 5.55 | 13.2 |
| 2.5074 | 0.3 | 1.229 | 1.182 | 1.224 | 0.9162 | 10.3 | 18.9 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1217 | 0.1194 | 0.03632 | 0.03323 | 4 | 9.81 |
| 0.0966 | 0.0234 | 0.2582 | 0.2476 | 0.1689 | 0.1387 | 4.08 | 9.87 |
| 0.3294 | 0.0648 | 0.5239 | 0.4997 | 0.4245 | 0.3416 | 4 | 9.78 |
| 2.5074 | 0.3 | 1.865 | 1.774 | 1.888 | 1.511 | 6.13 | 11.8 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1249 | 0.1259 | 0.03632 | 0.03433 | 4.44 | 10.2 |
| 0.0966 | 0.0234 | 0.2638 | 0.2565 | 0.1689 | 0.1397 | 4.65 | 10.4 |
| 0.3294 | 0.0648 | 0.5268 | 0.5123 | 0.4245 | 0.3424 | 4.56 | 10.4 |
| 2.5074 | 0.3 | 1.888 | 1.818 | 1.886 | 1.511 | 5.91 | 12.4 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
