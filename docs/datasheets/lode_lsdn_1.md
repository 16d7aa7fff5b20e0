# lode_lsdn_1

![layout of lode_lsdn_1](../../build/datasheets/lode_lsdn_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lsdn_1.png`.*

Kind: shifter. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.87 | 7.55 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 79.56 | 479.2 |
| A | 40.85 | 141.7 |
| average | 60.21 | 310.5 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05725 | 0.2405 | 0.01873 | 0.03972 | -10.2 | 29.2 |
| 0.0966 | 0.0234 | 0.1379 | 0.3436 | 0.1076 | 0.1011 | -10.1 | 28.1 |
| 0.3294 | 0.0648 | 0.2247 | 0.598 | 0.2813 | 0.2161 | -10.7 | 27.7 |
| 2.5074 | 0.3 | 0.1588 | 2.674 | 1.23 | 0.9145 | -11.6 | 27.2 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0853 | 0.3897 | 0.02933 | 0.0645 | -7.89 | 23.5 |
| 0.0966 | 0.0234 | 0.2126 | 0.5228 | 0.1657 | 0.165 | -7.66 | 22.6 |
| 0.3294 | 0.0648 | 0.4032 | 0.8267 | 0.4275 | 0.356 | -8.05 | 22.1 |
| 2.5074 | 0.3 | 0.8874 | 3.254 | 1.902 | 1.512 | -8.91 | 21.5 |

Source: the committed Liberty files `views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
