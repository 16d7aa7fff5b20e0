# lode_buf_8

![layout of lode_buf_8](../../build/datasheets/lode_buf_8.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_8.png`.*

Kind: comb. Area 39.312 um^2 (row height 6.30 um, width 6.24 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 8.65 | 8.26 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 706.9 | 4034 |
| A | 451.1 | 2113 |
| average | 579 | 3074 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06941 | 0.08239 | 0.02026 | 0.02343 | 32.5 | 43.6 |
| 0.0966 | 0.0234 | 0.1178 | 0.1294 | 0.03079 | 0.03244 | 32.7 | 43.6 |
| 0.3294 | 0.0648 | 0.222 | 0.232 | 0.05769 | 0.055 | 33.5 | 44.7 |
| 2.5074 | 0.3 | 0.6468 | 0.6161 | 0.2141 | 0.1888 | 49.9 | 61.3 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1072 | 0.1227 | 0.0319 | 0.03614 | 25.6 | 34.1 |
| 0.0966 | 0.0234 | 0.1639 | 0.179 | 0.04767 | 0.05026 | 26 | 34.5 |
| 0.3294 | 0.0648 | 0.2953 | 0.3081 | 0.08002 | 0.07642 | 26 | 34.7 |
| 2.5074 | 0.3 | 0.9031 | 0.8775 | 0.3016 | 0.2658 | 31.9 | 40.4 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
