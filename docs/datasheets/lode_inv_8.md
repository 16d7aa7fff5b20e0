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
| !A | 341.5 | 1170 |
| A | 408.6 | 3730 |
| average | 375.1 | 2450 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01752 | 0.01626 | 0.008344 | 0.006312 | 34.8 | -12.9 |
| 0.0966 | 0.0234 | 0.05201 | 0.04913 | 0.03559 | 0.02934 | 35.6 | -12.4 |
| 0.3294 | 0.0648 | 0.1291 | 0.1241 | 0.1017 | 0.08772 | 39.1 | -9.17 |
| 2.5074 | 0.3 | 0.6605 | 0.6525 | 0.5994 | 0.5395 | 82 | 32.1 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02287 | 0.02114 | 0.01146 | 0.008643 | 27.6 | -8.93 |
| 0.0966 | 0.0234 | 0.06898 | 0.06472 | 0.04042 | 0.03434 | 27.6 | -9.06 |
| 0.3294 | 0.0648 | 0.1748 | 0.1658 | 0.1199 | 0.1051 | 28.4 | -8.26 |
| 2.5074 | 0.3 | 0.9242 | 0.8907 | 0.7312 | 0.6641 | 41.4 | 5.83 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
