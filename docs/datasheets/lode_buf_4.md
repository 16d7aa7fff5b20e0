# lode_buf_4

![layout of lode_buf_4](../../build/datasheets/lode_buf_4.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_4.png`.*

Kind: comb. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.6 | 4.41 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 358.8 | 2034 |
| A | 216.7 | 1002 |
| average | 287.8 | 1518 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07334 | 0.08742 | 0.02141 | 0.02488 | 17.1 | 22.8 |
| 0.0966 | 0.0234 | 0.1317 | 0.1447 | 0.04175 | 0.04228 | 17.5 | 23.2 |
| 0.3294 | 0.0648 | 0.252 | 0.2621 | 0.08495 | 0.07658 | 17.9 | 23.7 |
| 2.5074 | 0.3 | 0.7664 | 0.726 | 0.338 | 0.2789 | 25.5 | 31.5 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1141 | 0.1314 | 0.03381 | 0.03861 | 13.5 | 18 |
| 0.0966 | 0.0234 | 0.1863 | 0.2042 | 0.06467 | 0.06642 | 14 | 18.5 |
| 0.3294 | 0.0648 | 0.3398 | 0.3539 | 0.1257 | 0.1154 | 14.1 | 18.6 |
| 2.5074 | 0.3 | 1.086 | 1.05 | 0.5063 | 0.4297 | 16.8 | 21.2 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
