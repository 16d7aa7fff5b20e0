# lode_nand2_2

![layout of lode_nand2_2](../../build/datasheets/lode_nand2_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nand2_2.png`.*

Kind: comb. Area 63.504 um^2 (row height 6.30 um, width 10.08 um).
Function: `Y = !(A & B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 13.9 | 13.3 |
| B | input | 13.1 | 12.6 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 104 | 151.2 |
| !A&B | 120.3 | 519.4 |
| A&!B | 110.9 | 469.5 |
| A&B | 216.4 | 1883 |
| average | 137.9 | 755.8 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03054 | 0.02577 | 0.02097 | 0.01562 | 18 | -1.39 |
| 0.0966 | 0.0234 | 0.09609 | 0.08098 | 0.06968 | 0.05375 | 18.1 | -1.43 |
| 0.3294 | 0.0648 | 0.2541 | 0.2103 | 0.1815 | 0.149 | 18.5 | -1.1 |
| 2.5074 | 0.3 | 1.405 | 1.125 | 1.042 | 0.8799 | 26.7 | 6.24 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0399 | 0.03197 | 0.03033 | 0.01567 | 26.5 | -1.35 |
| 0.0966 | 0.0234 | 0.1057 | 0.08572 | 0.07805 | 0.05018 | 26.1 | -1.53 |
| 0.3294 | 0.0648 | 0.2654 | 0.2066 | 0.1877 | 0.1335 | 26.5 | -1.56 |
| 2.5074 | 0.3 | 1.424 | 1.064 | 1.046 | 0.7666 | 35.2 | 3.56 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04479 | 0.03813 | 0.03316 | 0.02574 | 14.8 | -0.399 |
| 0.0966 | 0.0234 | 0.1294 | 0.1089 | 0.1031 | 0.07829 | 14.8 | -0.498 |
| 0.3294 | 0.0648 | 0.3259 | 0.277 | 0.2431 | 0.1936 | 14.7 | -0.532 |
| 2.5074 | 0.3 | 1.814 | 1.506 | 1.245 | 1.079 | 16.6 | 1.56 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05859 | 0.04733 | 0.0466 | 0.02578 | 21.4 | -0.515 |
| 0.0966 | 0.0234 | 0.1437 | 0.12 | 0.1173 | 0.07737 | 21 | -0.636 |
| 0.3294 | 0.0648 | 0.3412 | 0.2823 | 0.2554 | 0.1843 | 21 | -0.742 |
| 2.5074 | 0.3 | 1.835 | 1.461 | 1.253 | 0.9771 | 23.3 | 0.353 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
