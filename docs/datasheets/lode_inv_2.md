# lode_inv_2

![layout of lode_inv_2](../../build/datasheets/lode_inv_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_2.png`.*

Kind: comb. Area 15.12 um^2 (row height 6.30 um, width 2.4 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 8.65 | 8.27 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 82.76 | 266.8 |
| A | 108.2 | 941.5 |
| average | 95.47 | 604.2 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01876 | 0.01752 | 0.009449 | 0.007176 | 9.46 | -3.3 |
| 0.0966 | 0.0234 | 0.08447 | 0.07846 | 0.06021 | 0.04731 | 9.79 | -2.94 |
| 0.3294 | 0.0648 | 0.2404 | 0.2249 | 0.1733 | 0.1424 | 10.1 | -2.67 |
| 2.5074 | 0.3 | 1.376 | 1.311 | 1.041 | 0.8926 | 15.4 | 2.28 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02518 | 0.02363 | 0.01409 | 0.01107 | 7.56 | -2.27 |
| 0.0966 | 0.0234 | 0.1105 | 0.1025 | 0.08445 | 0.06799 | 7.8 | -2.01 |
| 0.3294 | 0.0648 | 0.307 | 0.2886 | 0.2268 | 0.187 | 7.81 | -2 |
| 2.5074 | 0.3 | 1.787 | 1.704 | 1.232 | 1.07 | 9.07 | -0.63 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
