# lode_buf_2

![layout of lode_buf_2](../../build/datasheets/lode_buf_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_2.png`.*

Kind: comb. Area 24.192 um^2 (row height 6.30 um, width 3.84 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.58 | 4.39 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 199.7 | 1084 |
| A | 135.4 | 736.4 |
| average | 167.6 | 910.1 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05529 | 0.06345 | 0.01569 | 0.01691 | 8.37 | 14.4 |
| 0.0966 | 0.0234 | 0.1253 | 0.1299 | 0.0582 | 0.04917 | 8.65 | 14.8 |
| 0.3294 | 0.0648 | 0.2545 | 0.2493 | 0.1422 | 0.1127 | 9.03 | 15.3 |
| 2.5074 | 0.3 | 0.8431 | 0.7468 | 0.6209 | 0.4734 | 17 | 23.4 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08478 | 0.09516 | 0.02448 | 0.02643 | 6.75 | 11.4 |
| 0.0966 | 0.0234 | 0.176 | 0.1835 | 0.0899 | 0.07928 | 7.06 | 11.9 |
| 0.3294 | 0.0648 | 0.3595 | 0.3553 | 0.2177 | 0.1803 | 7.05 | 11.9 |
| 2.5074 | 0.3 | 1.239 | 1.135 | 0.953 | 0.7711 | 9.97 | 14.7 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
