# lode_inv_8

![layout of lode_inv_8](../../build/datasheets/lode_inv_8.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_inv_8.png`.*

Kind: comb. Area 27.216 um^2 (row height 6.30 um, width 4.32 um).
Function: `Y = !A`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 32.2 | 30.6 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A | 343 | 1171 |
| A | 408.6 | 3730 |
| average | 375.8 | 2451 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01757 | 0.01631 | 0.008282 | 0.006275 | 34.9 | -12.9 |
| 0.0966 | 0.0234 | 0.05208 | 0.04921 | 0.03556 | 0.0293 | 35.7 | -12.4 |
| 0.3294 | 0.0648 | 0.1291 | 0.1242 | 0.1017 | 0.08771 | 39.2 | -9.26 |
| 2.5074 | 0.3 | 0.6606 | 0.6526 | 0.5995 | 0.5396 | 82.1 | 32 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02295 | 0.02121 | 0.01145 | 0.008603 | 27.7 | -9 |
| 0.0966 | 0.0234 | 0.06909 | 0.06482 | 0.04037 | 0.03429 | 27.7 | -9.12 |
| 0.3294 | 0.0648 | 0.175 | 0.1659 | 0.1199 | 0.105 | 28.6 | -8.33 |
| 2.5074 | 0.3 | 0.9244 | 0.8909 | 0.7313 | 0.6641 | 41.6 | 5.75 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
