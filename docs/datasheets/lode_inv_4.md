# lode_inv_4

![layout of lode_inv_4](../../build/datasheets/lode_inv_4.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_4.png`.*

Kind: comb. Area 21.168 um^2 (row height 6.30 um, width 3.36 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 16.7 | 15.9 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 162.6 | 531.3 |
| A | 216.4 | 1883 |
| average | 189.5 | 1207 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01784 | 0.01675 | 0.008639 | 0.006669 | 18.2 | -6.53 |
| 0.0966 | 0.0234 | 0.06527 | 0.06162 | 0.04338 | 0.03599 | 18.6 | -6.15 |
| 0.3294 | 0.0648 | 0.1759 | 0.1682 | 0.1298 | 0.1109 | 19.7 | -5.16 |
| 2.5074 | 0.3 | 0.9635 | 0.9431 | 0.7882 | 0.6956 | 35.1 | 9.44 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02357 | 0.02221 | 0.01235 | 0.009689 | 14.5 | -4.51 |
| 0.0966 | 0.0234 | 0.08425 | 0.08007 | 0.05279 | 0.04379 | 14.7 | -4.34 |
| 0.3294 | 0.0648 | 0.2303 | 0.2201 | 0.1514 | 0.1319 | 14.8 | -4.18 |
| 2.5074 | 0.3 | 1.298 | 1.258 | 0.9356 | 0.8403 | 19 | 0.32 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
