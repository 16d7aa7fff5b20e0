# lode_buf_1

![layout of lode_buf_1](../../build/datasheets/lode_buf_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_1.png`.*

Kind: comb. Area 21.168 um^2 (row height 6.30 um, width 3.36 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.62 | 4.43 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 120.2 | 608.3 |
| A | 96.19 | 604.9 |
| average | 108.2 | 606.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04918 | 0.05428 | 0.01623 | 0.01539 | 4.36 | 10.7 |
| 0.0966 | 0.0234 | 0.1461 | 0.1403 | 0.105 | 0.08059 | 4.41 | 10.9 |
| 0.3294 | 0.0648 | 0.3183 | 0.2896 | 0.2718 | 0.2057 | 4.87 | 11.4 |
| 2.5074 | 0.3 | 1.181 | 0.993 | 1.219 | 0.9146 | 13.3 | 19.9 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07494 | 0.08188 | 0.02538 | 0.02466 | 3.68 | 8.58 |
| 0.0966 | 0.0234 | 0.2109 | 0.2053 | 0.1624 | 0.1327 | 3.68 | 8.68 |
| 0.3294 | 0.0648 | 0.4699 | 0.4383 | 0.4189 | 0.3373 | 3.71 | 9.1 |
| 2.5074 | 0.3 | 1.785 | 1.572 | 1.879 | 1.507 | 6.89 | 13.1 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
