# lode_inv_2

![layout of lode_inv_2](../../build/datasheets/lode_inv_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_2.png`.*

Kind: comb. Area 15.12 um^2 (row height 6.30 um, width 2.4 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 8.63 | 8.24 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 81.32 | 265.7 |
| A | 108.2 | 941.5 |
| average | 94.75 | 603.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01873 | 0.01749 | 0.009501 | 0.007243 | 9.45 | -3.3 |
| 0.0966 | 0.0234 | 0.08443 | 0.07842 | 0.06024 | 0.04734 | 9.78 | -2.94 |
| 0.3294 | 0.0648 | 0.2403 | 0.2249 | 0.1733 | 0.1424 | 10.1 | -2.67 |
| 2.5074 | 0.3 | 1.376 | 1.311 | 1.041 | 0.8925 | 15.4 | 2.28 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02512 | 0.02357 | 0.01411 | 0.01109 | 7.55 | -2.27 |
| 0.0966 | 0.0234 | 0.1104 | 0.1025 | 0.08447 | 0.06801 | 7.79 | -2.02 |
| 0.3294 | 0.0648 | 0.3069 | 0.2885 | 0.2269 | 0.187 | 7.8 | -2 |
| 2.5074 | 0.3 | 1.787 | 1.704 | 1.232 | 1.07 | 9.03 | -0.633 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
