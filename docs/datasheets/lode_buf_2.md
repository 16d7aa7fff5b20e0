# lode_buf_2

![layout of lode_buf_2](../../build/datasheets/lode_buf_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_2.png`.*

Kind: comb. Area 24.192 um^2 (row height 6.30 um, width 3.84 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.63 | 4.44 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 199.7 | 1084 |
| A | 136.9 | 737.6 |
| average | 168.3 | 910.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0555 | 0.0637 | 0.0157 | 0.01692 | 8.37 | 14.5 |
| 0.0966 | 0.0234 | 0.1255 | 0.1301 | 0.05823 | 0.04921 | 8.65 | 14.9 |
| 0.3294 | 0.0648 | 0.2548 | 0.2496 | 0.1422 | 0.1128 | 9.02 | 15.4 |
| 2.5074 | 0.3 | 0.8436 | 0.7473 | 0.621 | 0.4737 | 17 | 23.5 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08515 | 0.09558 | 0.0245 | 0.0265 | 6.76 | 11.5 |
| 0.0966 | 0.0234 | 0.1764 | 0.1839 | 0.08995 | 0.07937 | 7.06 | 11.9 |
| 0.3294 | 0.0648 | 0.3599 | 0.3557 | 0.2178 | 0.1804 | 7.04 | 12 |
| 2.5074 | 0.3 | 1.24 | 1.136 | 0.953 | 0.7713 | 9.98 | 14.9 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
