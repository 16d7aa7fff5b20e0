# lode_lsdn_2

![layout of lode_lsdn_2](../../build/datasheets/lode_lsdn_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lsdn_2.png`.*

Kind: shifter. Area 36.288 um^2 (row height 6.30 um, width 5.76 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.88 | 7.55 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 159.1 | 954.6 |
| A | 81.5 | 274.4 |
| average | 120.3 | 614.5 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06192 | 0.3075 | 0.01831 | 0.05593 | -6.3 | 34.8 |
| 0.0966 | 0.0234 | 0.1173 | 0.3872 | 0.06365 | 0.09027 | -5.82 | 32.3 |
| 0.3294 | 0.0648 | 0.1593 | 0.6023 | 0.1533 | 0.1432 | -6.16 | 31.9 |
| 2.5074 | 0.3 | -0.1595 | 2.442 | 0.6308 | 0.4766 | -7.1 | 31.5 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09172 | 0.4894 | 0.02844 | 0.08959 | -4.86 | 27.4 |
| 0.0966 | 0.0234 | 0.1764 | 0.5906 | 0.09713 | 0.145 | -4.32 | 25.9 |
| 0.3294 | 0.0648 | 0.2931 | 0.8272 | 0.2327 | 0.2324 | -4.5 | 25.3 |
| 2.5074 | 0.3 | 0.3509 | 2.831 | 0.9745 | 0.7858 | -5.34 | 25 |

Source: the committed Liberty files `views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
