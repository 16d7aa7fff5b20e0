# lode_lsup_2

![layout of lode_lsup_2](../../build/datasheets/lode_lsup_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lsup_2.png`.*

Kind: shifter. Area 108.864 um^2 (row height 6.30 um, width 17.28 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 13.4 | 12.9 |
| X | output | - | - |
| VDD | power | - | - |
| VDDH | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A (from VDD) | 40.66 | 133 |
| A (from VDD) | 54.09 | 470.8 |
| !A (from VDDH) | 3.422 | 237.1 |
| A (from VDDH) | 13.08 | 152.5 |
| average | 55.63 | 496.7 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.4983 | 0.7731 | 0.1185 | 0.09794 | -2.4 | 19.2 |
| 0.0966 | 0.0234 | 0.6488 | 0.8891 | 0.2023 | 0.1646 | -2.76 | 18.9 |
| 0.3294 | 0.0648 | 0.9137 | 1.064 | 0.3424 | 0.2506 | -2.51 | 19.4 |
| 2.5074 | 0.3 | 3.026 | 1.756 | 1.324 | 0.704 | 5.2 | 27.7 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 1.446 | 1.679 | 0.2542 | 0.1516 | -1.75 | 15.1 |
| 0.0966 | 0.0234 | 1.681 | 1.842 | 0.387 | 0.2542 | -2.02 | 14.9 |
| 0.3294 | 0.0648 | 2.031 | 2.074 | 0.598 | 0.3842 | -2.03 | 15 |
| 2.5074 | 0.3 | 4.532 | 3.067 | 2.093 | 1.044 | 0.723 | 17.9 |

Source: the committed Liberty files `views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
