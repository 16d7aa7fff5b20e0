# lode_nor3_1

![layout of lode_nor3_1](../../build/datasheets/lode_nor3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nor3_1.png`.*

Kind: comb. Area 51.408 um^2 (row height 6.30 um, width 8.16 um).
Function: `Y = !(A | B | C)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.02 | 6.67 |
| B | input | 7.39 | 7.02 |
| C | input | 7.43 | 7.06 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 187 | 418.6 |
| !A&!B&C | 88.56 | 1610 |
| !A&B&!C | 132.9 | 1257 |
| !A&B&C | 26.71 | 877 |
| A&!B&!C | 192.9 | 966.4 |
| A&!B&C | 36.53 | 501.1 |
| A&B&!C | 70.37 | 493.4 |
| A&B&C | 16.29 | 406.6 |
| average | 93.9 | 816.2 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04443 | 0.03058 | 0.04703 | 0.01931 | 12 | -2.08 |
| 0.0966 | 0.0234 | 0.1701 | 0.117 | 0.1859 | 0.08697 | 12 | -1.72 |
| 0.3294 | 0.0648 | 0.4313 | 0.3153 | 0.4424 | 0.2228 | 12 | -1.66 |
| 2.5074 | 0.3 | 2.209 | 1.814 | 2.029 | 1.182 | 14.2 | 0.475 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06463 | 0.04151 | 0.04814 | 0.02989 | 15.9 | 0.287 |
| 0.0966 | 0.0234 | 0.1914 | 0.1285 | 0.1861 | 0.09739 | 16 | 0.121 |
| 0.3294 | 0.0648 | 0.4456 | 0.3273 | 0.4423 | 0.231 | 16 | 0.121 |
| 2.5074 | 0.3 | 2.14 | 1.829 | 1.992 | 1.184 | 17.5 | 2.37 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06747 | 0.04445 | 0.04832 | 0.0385 | 19 | 1.45 |
| 0.0966 | 0.0234 | 0.1951 | 0.1348 | 0.1861 | 0.1072 | 19.2 | 1.28 |
| 0.3294 | 0.0648 | 0.4386 | 0.3358 | 0.4421 | 0.2404 | 19.4 | 1.37 |
| 2.5074 | 0.3 | 1.989 | 1.843 | 1.978 | 1.194 | 21 | 3.91 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06826 | 0.046 | 0.07303 | 0.03278 | 9.69 | -1.29 |
| 0.0966 | 0.0234 | 0.2512 | 0.1671 | 0.2869 | 0.144 | 9.37 | -1.03 |
| 0.3294 | 0.0648 | 0.6198 | 0.4292 | 0.6787 | 0.3498 | 9.7 | -1.02 |
| 2.5074 | 0.3 | 3.019 | 2.325 | 2.935 | 1.624 | 10.2 | -0.491 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09784 | 0.06427 | 0.07428 | 0.04922 | 12.5 | 0.713 |
| 0.0966 | 0.0234 | 0.2846 | 0.1866 | 0.2869 | 0.1611 | 12.2 | 0.642 |
| 0.3294 | 0.0648 | 0.6541 | 0.4496 | 0.6787 | 0.3669 | 12.8 | 0.777 |
| 2.5074 | 0.3 | 2.994 | 2.346 | 2.929 | 1.635 | 13.1 | 1.41 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09957 | 0.06982 | 0.07459 | 0.06293 | 14.6 | 1.69 |
| 0.0966 | 0.0234 | 0.2901 | 0.1973 | 0.2869 | 0.1767 | 14.5 | 1.64 |
| 0.3294 | 0.0648 | 0.6585 | 0.4636 | 0.6787 | 0.3835 | 15.5 | 2.07 |
| 2.5074 | 0.3 | 2.877 | 2.365 | 2.931 | 1.652 | 15.9 | 2.91 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
