# lode_lsup_1

![layout of lode_lsup_1](../../build/datasheets/lode_lsup_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lsup_1.png`.*

Kind: shifter. Area 99.792 um^2 (row height 6.30 um, width 15.84 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 13.3 | 12.8 |
| X | output | - | - |
| VDD | power | - | - |
| VDDH | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A (from VDD) | 40.66 | 133 |
| A (from VDD) | 54.09 | 470.8 |
| !A (from VDDH) | 2.42 | 164.8 |
| A (from VDDH) | 1.809 | 117.6 |
| average | 49.49 | 443.1 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.3916 | 0.6879 | 0.1112 | 0.08295 | -2.23 | 19.1 |
| 0.0966 | 0.0234 | 0.6024 | 0.8401 | 0.2678 | 0.1828 | -2.58 | 18.9 |
| 0.3294 | 0.0648 | 0.9811 | 1.064 | 0.5964 | 0.3403 | -2.33 | 19.4 |
| 2.5074 | 0.3 | 3.828 | 2.08 | 2.628 | 1.304 | 5.38 | 27.6 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 1.169 | 1.542 | 0.247 | 0.1306 | -1.62 | 15.1 |
| 0.0966 | 0.0234 | 1.506 | 1.753 | 0.4824 | 0.282 | -1.91 | 14.8 |
| 0.3294 | 0.0648 | 2.005 | 2.053 | 0.9623 | 0.5126 | -1.97 | 14.9 |
| 2.5074 | 0.3 | 5.672 | 3.486 | 4.153 | 1.906 | 0.847 | 17.8 |

Source: the committed Liberty files `views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
