# lode_inv_1

![layout of lode_inv_1](../../build/datasheets/lode_inv_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_1.png`.*

Kind: comb. Area 12.096 um^2 (row height 6.30 um, width 1.92 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.61 | 4.42 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 40.66 | 133 |
| A | 54.09 | 470.8 |
| average | 47.38 | 301.9 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02217 | 0.02035 | 0.01339 | 0.009901 | 5.45 | -1.31 |
| 0.0966 | 0.0234 | 0.119 | 0.1062 | 0.1039 | 0.07825 | 5.67 | -1.09 |
| 0.3294 | 0.0648 | 0.3352 | 0.3043 | 0.28 | 0.2152 | 5.73 | -1.03 |
| 2.5074 | 0.3 | 1.93 | 1.798 | 1.45 | 1.177 | 7.35 | 0.485 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03091 | 0.02863 | 0.02086 | 0.01647 | 4.41 | -0.822 |
| 0.0966 | 0.0234 | 0.1647 | 0.1488 | 0.1596 | 0.1273 | 4.55 | -0.674 |
| 0.3294 | 0.0648 | 0.4506 | 0.4107 | 0.4163 | 0.3332 | 4.54 | -0.684 |
| 2.5074 | 0.3 | 2.469 | 2.305 | 1.962 | 1.609 | 4.85 | -0.313 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
