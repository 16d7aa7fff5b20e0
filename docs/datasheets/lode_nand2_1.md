# lode_nand2_1

![layout of lode_nand2_1](../../build/datasheets/lode_nand2_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nand2_1.png`.*

Kind: comb. Area 39.312 um^2 (row height 6.30 um, width 6.24 um).
Function: `Y = !(A & B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 6.96 | 6.68 |
| B | input | 6.59 | 6.29 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 53.43 | 76.93 |
| !A&B | 61.57 | 261 |
| A&!B | 56.87 | 236.3 |
| A&B | 108.2 | 941.5 |
| average | 70.02 | 378.9 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03404 | 0.02827 | 0.02569 | 0.01885 | 9.61 | -0.00976 |
| 0.0966 | 0.0234 | 0.1308 | 0.1069 | 0.1156 | 0.08331 | 9.77 | 0.0686 |
| 0.3294 | 0.0648 | 0.347 | 0.2875 | 0.2902 | 0.2165 | 9.83 | 0.145 |
| 2.5074 | 0.3 | 1.947 | 1.607 | 1.454 | 1.18 | 12.4 | 2.48 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04378 | 0.03481 | 0.03574 | 0.01889 | 14 | -0.11 |
| 0.0966 | 0.0234 | 0.1412 | 0.1124 | 0.127 | 0.08234 | 13.9 | -0.122 |
| 0.3294 | 0.0648 | 0.3584 | 0.2835 | 0.3017 | 0.2099 | 14.1 | -0.141 |
| 2.5074 | 0.3 | 1.962 | 1.513 | 1.469 | 1.094 | 17.1 | 1.48 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05068 | 0.04255 | 0.04093 | 0.03139 | 7.92 | 0.394 |
| 0.0966 | 0.0234 | 0.1844 | 0.152 | 0.1797 | 0.1337 | 8.01 | 0.421 |
| 0.3294 | 0.0648 | 0.4698 | 0.3904 | 0.4362 | 0.3258 | 7.94 | 0.401 |
| 2.5074 | 0.3 | 2.49 | 2.104 | 1.977 | 1.559 | 8.53 | 1.01 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06496 | 0.05232 | 0.05554 | 0.03143 | 11.2 | 0.237 |
| 0.0966 | 0.0234 | 0.1997 | 0.1639 | 0.1961 | 0.1337 | 11.2 | 0.226 |
| 0.3294 | 0.0648 | 0.4866 | 0.398 | 0.4544 | 0.3242 | 11.2 | 0.193 |
| 2.5074 | 0.3 | 2.509 | 2.054 | 2 | 1.514 | 12.1 | 0.513 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
