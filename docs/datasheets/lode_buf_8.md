# lode_buf_8

![layout of lode_buf_8](../../build/datasheets/lode_buf_8.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_buf_8.png`.*

Kind: comb. Area 39.312 um^2 (row height 6.30 um, width 6.24 um).
Function: `X = A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 8.56 | 8.18 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 706.9 | 4034 |
| A | 449.7 | 2112 |
| average | 578.3 | 3073 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06914 | 0.08205 | 0.02014 | 0.02324 | 32.4 | 43.4 |
| 0.0966 | 0.0234 | 0.1176 | 0.1291 | 0.03069 | 0.03227 | 32.5 | 43.4 |
| 0.3294 | 0.0648 | 0.2216 | 0.2316 | 0.05755 | 0.05477 | 33.4 | 44.5 |
| 2.5074 | 0.3 | 0.646 | 0.6153 | 0.2133 | 0.1878 | 49.8 | 61.1 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1067 | 0.1222 | 0.03171 | 0.03583 | 25.5 | 34 |
| 0.0966 | 0.0234 | 0.1634 | 0.1785 | 0.04748 | 0.04999 | 25.9 | 34.4 |
| 0.3294 | 0.0648 | 0.2948 | 0.3076 | 0.07985 | 0.07613 | 25.9 | 34.6 |
| 2.5074 | 0.3 | 0.9023 | 0.8764 | 0.3009 | 0.2648 | 31.8 | 40.3 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
