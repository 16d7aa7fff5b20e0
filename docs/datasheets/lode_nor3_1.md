# lode_nor3_1

![layout of lode_nor3_1](../../build/datasheets/lode_nor3_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_nor3_1.png`.*

Kind: comb. Area 51.408 um^2 (row height 6.30 um, width 8.16 um).
Function: `Y = !(A | B | C)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 7.02 | 6.73 |
| B | input | 7.51 | 7.21 |
| C | input | 7.58 | 7.27 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 185.5 | 417.4 |
| !A&!B&C | 88.56 | 1610 |
| !A&B&!C | 132.9 | 1257 |
| !A&B&C | 26.71 | 877 |
| A&!B&!C | 192.9 | 966.4 |
| A&!B&C | 36.53 | 501.1 |
| A&B&!C | 70.37 | 493.4 |
| A&B&C | 16.29 | 406.6 |
| average | 93.72 | 816.1 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04443 | 0.03058 | 0.04705 | 0.01932 | 12 | -2.08 |
| 0.0966 | 0.0234 | 0.1701 | 0.117 | 0.1859 | 0.08697 | 12 | -1.72 |
| 0.3294 | 0.0648 | 0.4313 | 0.3153 | 0.4424 | 0.2228 | 12.1 | -1.66 |
| 2.5074 | 0.3 | 2.209 | 1.814 | 2.029 | 1.182 | 14.2 | 0.47 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07054 | 0.0415 | 0.04817 | 0.0299 | 16.8 | 0.309 |
| 0.0966 | 0.0234 | 0.1977 | 0.1285 | 0.1861 | 0.0974 | 16.8 | 0.104 |
| 0.3294 | 0.0648 | 0.4515 | 0.3273 | 0.4418 | 0.231 | 16.7 | 0.0766 |
| 2.5074 | 0.3 | 2.144 | 1.829 | 1.991 | 1.184 | 17.8 | 2.29 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07836 | 0.04443 | 0.04829 | 0.03851 | 21.1 | 1.56 |
| 0.0966 | 0.0234 | 0.2069 | 0.1348 | 0.1861 | 0.1072 | 21.1 | 1.25 |
| 0.3294 | 0.0648 | 0.4517 | 0.3358 | 0.4413 | 0.2404 | 21 | 1.28 |
| 2.5074 | 0.3 | 1.999 | 1.843 | 1.975 | 1.194 | 21.9 | 3.75 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06828 | 0.046 | 0.07303 | 0.03278 | 9.71 | -1.29 |
| 0.0966 | 0.0234 | 0.2512 | 0.1671 | 0.2869 | 0.144 | 9.72 | -1.03 |
| 0.3294 | 0.0648 | 0.6198 | 0.4292 | 0.6786 | 0.3497 | 9.67 | -1.02 |
| 2.5074 | 0.3 | 3.019 | 2.325 | 2.935 | 1.624 | 10.1 | -0.505 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1081 | 0.06426 | 0.07429 | 0.04923 | 13.3 | 0.764 |
| 0.0966 | 0.0234 | 0.2945 | 0.1866 | 0.2869 | 0.1611 | 13.3 | 0.659 |
| 0.3294 | 0.0648 | 0.6607 | 0.4496 | 0.6787 | 0.3668 | 13.2 | 0.604 |
| 2.5074 | 0.3 | 2.998 | 2.346 | 2.928 | 1.634 | 13.3 | 1.22 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1187 | 0.06981 | 0.07448 | 0.06293 | 16.4 | 1.9 |
| 0.0966 | 0.0234 | 0.3086 | 0.1973 | 0.2869 | 0.1767 | 16.4 | 1.71 |
| 0.3294 | 0.0648 | 0.672 | 0.4637 | 0.6787 | 0.3834 | 16.3 | 1.71 |
| 2.5074 | 0.3 | 2.887 | 2.365 | 2.929 | 1.651 | 16.3 | 2.53 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
