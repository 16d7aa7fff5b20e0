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
| !A | 164.1 | 532.5 |
| A | 216.4 | 1883 |
| average | 190.2 | 1208 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01788 | 0.01679 | 0.008604 | 0.006592 | 18.2 | -6.53 |
| 0.0966 | 0.0234 | 0.06532 | 0.06168 | 0.04335 | 0.03596 | 18.6 | -6.15 |
| 0.3294 | 0.0648 | 0.176 | 0.1683 | 0.1298 | 0.1108 | 19.8 | -5.16 |
| 2.5074 | 0.3 | 0.9636 | 0.9431 | 0.7883 | 0.6956 | 35.1 | 9.43 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02363 | 0.02227 | 0.01233 | 0.009677 | 14.5 | -4.52 |
| 0.0966 | 0.0234 | 0.08432 | 0.08015 | 0.05276 | 0.04376 | 14.7 | -4.34 |
| 0.3294 | 0.0648 | 0.2304 | 0.2202 | 0.1514 | 0.1318 | 14.9 | -4.18 |
| 2.5074 | 0.3 | 1.298 | 1.258 | 0.9356 | 0.8403 | 19 | 0.318 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
