# lode_buf_1

![layout of lode_buf_1](../../build/datasheets/lode_buf_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_1.png`.*

Kind: comb. Area 21.168 um^2 (row height 6.30 um, width 3.36 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.59 | 4.4 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 120.2 | 608.3 |
| A | 94.75 | 603.7 |
| average | 107.5 | 606 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04904 | 0.05411 | 0.01623 | 0.01539 | 4.35 | 10.6 |
| 0.0966 | 0.0234 | 0.1459 | 0.1401 | 0.105 | 0.08055 | 4.4 | 10.8 |
| 0.3294 | 0.0648 | 0.3181 | 0.2894 | 0.2718 | 0.2056 | 4.86 | 11.4 |
| 2.5074 | 0.3 | 1.181 | 0.9927 | 1.219 | 0.9145 | 13.3 | 19.9 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07468 | 0.08159 | 0.02535 | 0.02463 | 3.66 | 8.55 |
| 0.0966 | 0.0234 | 0.2107 | 0.205 | 0.1624 | 0.1326 | 3.67 | 8.63 |
| 0.3294 | 0.0648 | 0.4696 | 0.4382 | 0.4189 | 0.3373 | 3.71 | 8.69 |
| 2.5074 | 0.3 | 1.784 | 1.572 | 1.879 | 1.507 | 6.87 | 11.7 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
