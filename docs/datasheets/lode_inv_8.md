# lode_inv_8

![layout of lode_inv_8](../../build/datasheets/lode_inv_8.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_8.png`.*

Kind: comb. Area 27.216 um^2 (row height 6.30 um, width 4.32 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 32 | 30.5 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 343 | 1171 |
| A | 408.6 | 3730 |
| average | 375.8 | 2451 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01752 | 0.01626 | 0.0083 | 0.00629 | 34.8 | -12.8 |
| 0.0966 | 0.0234 | 0.052 | 0.04914 | 0.03557 | 0.02932 | 35.6 | -12.4 |
| 0.3294 | 0.0648 | 0.1291 | 0.1241 | 0.1017 | 0.08773 | 39.1 | -9.17 |
| 2.5074 | 0.3 | 0.6605 | 0.6525 | 0.5995 | 0.5396 | 82 | 32.1 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02286 | 0.02114 | 0.01144 | 0.008593 | 27.6 | -8.93 |
| 0.0966 | 0.0234 | 0.06898 | 0.06472 | 0.04041 | 0.03433 | 27.6 | -9.06 |
| 0.3294 | 0.0648 | 0.1748 | 0.1658 | 0.1199 | 0.1051 | 28.5 | -8.26 |
| 2.5074 | 0.3 | 0.9242 | 0.8907 | 0.7313 | 0.6642 | 41.5 | 5.82 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
