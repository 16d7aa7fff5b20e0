# lode_nand2_1

![layout of lode_nand2_1](../../build/datasheets/lode_nand2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nand2_1.png`.*

Kind: comb. Area 39.312 um^2 (row height 6.30 um, width 6.24 um).
Function: `Y = !(A & B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 6.96 | 6.68 |
| B | input | 6.59 | 6.3 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 51.99 | 75.76 |
| !A&B | 60.13 | 259.8 |
| A&!B | 55.43 | 235.1 |
| A&B | 108.2 | 941.5 |
| average | 68.94 | 378.1 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03404 | 0.02827 | 0.02569 | 0.01887 | 9.61 | -0.0109 |
| 0.0966 | 0.0234 | 0.1308 | 0.1069 | 0.1156 | 0.08332 | 9.77 | 0.0686 |
| 0.3294 | 0.0648 | 0.347 | 0.2875 | 0.2902 | 0.2165 | 9.82 | 0.145 |
| 2.5074 | 0.3 | 1.947 | 1.607 | 1.454 | 1.18 | 12.4 | 2.47 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04377 | 0.03481 | 0.03575 | 0.0189 | 14 | -0.108 |
| 0.0966 | 0.0234 | 0.1412 | 0.1124 | 0.127 | 0.08233 | 14 | -0.122 |
| 0.3294 | 0.0648 | 0.3584 | 0.2835 | 0.3017 | 0.2099 | 14.1 | -0.141 |
| 2.5074 | 0.3 | 1.962 | 1.513 | 1.469 | 1.094 | 17 | 1.47 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05068 | 0.04254 | 0.04094 | 0.0314 | 7.91 | 0.393 |
| 0.0966 | 0.0234 | 0.1844 | 0.152 | 0.1797 | 0.1337 | 8.02 | 0.421 |
| 0.3294 | 0.0648 | 0.4699 | 0.3904 | 0.4362 | 0.3258 | 7.94 | 0.4 |
| 2.5074 | 0.3 | 2.49 | 2.104 | 1.977 | 1.559 | 8.42 | 0.998 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06495 | 0.05231 | 0.05554 | 0.03144 | 11.3 | 0.237 |
| 0.0966 | 0.0234 | 0.1997 | 0.1639 | 0.1961 | 0.1337 | 11.3 | 0.226 |
| 0.3294 | 0.0648 | 0.4866 | 0.398 | 0.4544 | 0.3242 | 11.3 | 0.192 |
| 2.5074 | 0.3 | 2.509 | 2.054 | 1.999 | 1.514 | 12 | 0.504 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
