# lode_lsup_2

![layout of lode_lsup_2](../../build/datasheets/lode_lsup_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lsup_2.png`.*

Kind: shifter. Area 108.864 um^2 (row height 6.30 um, width 17.28 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 13.4 | 12.8 |
| X | output | - | - |
| VDD | power | - | - |
| VDDH | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A (from VDD) | 40.66 | 133 |
| A (from VDD) | 54.09 | 470.8 |
| !A (from VDDH) | 3.423 | 237.1 |
| A (from VDDH) | 2.188 | 143.5 |
| average | 50.18 | 492.2 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.4982 | 0.773 | 0.1185 | 0.09799 | -2.4 | 19.1 |
| 0.0966 | 0.0234 | 0.6487 | 0.889 | 0.2023 | 0.1646 | -2.75 | 18.9 |
| 0.3294 | 0.0648 | 0.9137 | 1.064 | 0.3424 | 0.2507 | -2.51 | 19.4 |
| 2.5074 | 0.3 | 3.026 | 1.756 | 1.324 | 0.7041 | 5.19 | 27.6 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 1.444 | 1.677 | 0.2547 | 0.1521 | -1.74 | 15.1 |
| 0.0966 | 0.0234 | 1.681 | 1.842 | 0.3873 | 0.2545 | -2.08 | 14.8 |
| 0.3294 | 0.0648 | 2.031 | 2.077 | 0.5981 | 0.3842 | -2.11 | 14.9 |
| 2.5074 | 0.3 | 4.531 | 3.067 | 2.093 | 1.045 | 0.684 | 17.8 |

Source: the committed Liberty files `views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
