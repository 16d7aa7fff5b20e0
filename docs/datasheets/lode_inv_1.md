# lode_inv_1

![layout of lode_inv_1](../../build/datasheets/lode_inv_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_1.png`.*

Kind: comb. Area 12.096 um^2 (row height 6.30 um, width 1.92 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.65 | 4.46 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 42.1 | 134.1 |
| A | 54.09 | 470.8 |
| average | 48.1 | 302.4 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02227 | 0.02044 | 0.01337 | 0.009877 | 5.48 | -1.32 |
| 0.0966 | 0.0234 | 0.1191 | 0.1063 | 0.1039 | 0.07822 | 5.7 | -1.09 |
| 0.3294 | 0.0648 | 0.3353 | 0.3044 | 0.28 | 0.2152 | 5.76 | -1.03 |
| 2.5074 | 0.3 | 1.931 | 1.798 | 1.45 | 1.177 | 7.39 | 0.48 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0311 | 0.0288 | 0.02085 | 0.01646 | 4.43 | -0.828 |
| 0.0966 | 0.0234 | 0.165 | 0.149 | 0.1596 | 0.1273 | 4.58 | -0.674 |
| 0.3294 | 0.0648 | 0.4508 | 0.4109 | 0.4163 | 0.3332 | 4.57 | -0.684 |
| 2.5074 | 0.3 | 2.469 | 2.305 | 1.962 | 1.609 | 5.04 | -0.314 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
