# lode_buf_4

![layout of lode_buf_4](../../build/datasheets/lode_buf_4.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_4.png`.*

Kind: comb. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.64 | 4.45 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 358.8 | 2034 |
| A | 218.2 | 1003 |
| average | 288.5 | 1519 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07358 | 0.08773 | 0.02149 | 0.02504 | 17.2 | 23 |
| 0.0966 | 0.0234 | 0.1319 | 0.145 | 0.04183 | 0.04242 | 17.5 | 23.4 |
| 0.3294 | 0.0648 | 0.2523 | 0.2625 | 0.08509 | 0.07677 | 17.9 | 23.8 |
| 2.5074 | 0.3 | 0.767 | 0.7268 | 0.3385 | 0.2796 | 25.5 | 31.7 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1145 | 0.1319 | 0.03396 | 0.03887 | 13.6 | 18 |
| 0.0966 | 0.0234 | 0.1867 | 0.2047 | 0.06483 | 0.06666 | 14.1 | 18.6 |
| 0.3294 | 0.0648 | 0.3402 | 0.3544 | 0.1258 | 0.1157 | 14.1 | 18.7 |
| 2.5074 | 0.3 | 1.087 | 1.051 | 0.5068 | 0.4304 | 16.8 | 21.3 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
