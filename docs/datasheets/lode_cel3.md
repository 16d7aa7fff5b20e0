# lode_cel3

![layout of lode_cel3](../../build/datasheets/lode_cel3.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_cel3.png`.*

Kind: celem. Area 21.168 um^2 (row height 6.30 um, width 3.36 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L L : - : H, L L H : - : N, L H L : - : N, L H H : - : N, H L L : - : N, H L H : - : N, H H L : - : N, H H H : - : L`; `Y = IQ`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.66 | 2.53 |
| B | input | 2.84 | 2.71 |
| C | input | 3.35 | 3.23 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C | 42.04 | 23.24 |
| !A&!B&C | 29.47 | 27.23 |
| !A&B&!C | 24.94 | 25.88 |
| !A&B&C | 21.36 | 69.59 |
| A&!B&!C | 15.65 | 26.99 |
| A&!B&C | 12.71 | 69.86 |
| A&B&!C | 8.418 | 73.29 |
| A&B&C | 5.983 | 133.8 |
| average | 20.07 | 56.24 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07049 | 0.06123 | 0.05857 | 0.03767 | 5.82 | -0.556 |
| 0.0966 | 0.0234 | 0.4035 | 0.3039 | 0.462 | 0.3099 | 5.79 | -0.797 |
| 0.3294 | 0.0648 | 1.007 | 0.7554 | 1.207 | 0.8124 | 5.76 | -0.862 |
| 2.5074 | 0.3 | 4.609 | 3.563 | 5.437 | 3.671 | 5.75 | -0.93 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07644 | 0.06112 | 0.0603 | 0.03934 | 5.36 | -0.0815 |
| 0.0966 | 0.0234 | 0.4069 | 0.3042 | 0.4634 | 0.3113 | 5.31 | -0.184 |
| 0.3294 | 0.0648 | 1.023 | 0.7667 | 1.208 | 0.8138 | 5.29 | -0.209 |
| 2.5074 | 0.3 | 4.764 | 3.682 | 5.439 | 3.67 | 5.33 | -0.238 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07853 | 0.06068 | 0.05938 | 0.03844 | 5.04 | 0.398 |
| 0.0966 | 0.0234 | 0.4063 | 0.3017 | 0.4619 | 0.3098 | 4.93 | 0.381 |
| 0.3294 | 0.0648 | 1.028 | 0.7673 | 1.206 | 0.8122 | 4.92 | 0.373 |
| 2.5074 | 0.3 | 4.835 | 3.719 | 5.437 | 3.668 | 4.96 | 0.373 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1076 | 0.09943 | 0.09189 | 0.06371 | 4.5 | -0.265 |
| 0.0966 | 0.0234 | 0.6227 | 0.49 | 0.7202 | 0.5171 | 4.48 | -0.505 |
| 0.3294 | 0.0648 | 1.55 | 1.208 | 1.88 | 1.354 | 4.41 | -0.562 |
| 2.5074 | 0.3 | 6.968 | 5.547 | 8.465 | 6.109 | 4.35 | -0.626 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1155 | 0.09852 | 0.09478 | 0.06636 | 4.14 | 0.0576 |
| 0.0966 | 0.0234 | 0.6249 | 0.4876 | 0.7225 | 0.5196 | 4.14 | -0.0582 |
| 0.3294 | 0.0648 | 1.56 | 1.214 | 1.882 | 1.356 | 4.09 | -0.0843 |
| 2.5074 | 0.3 | 7.099 | 5.647 | 8.467 | 6.111 | 4.04 | -0.114 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1205 | 0.09694 | 0.0932 | 0.06486 | 3.94 | 0.385 |
| 0.0966 | 0.0234 | 0.6225 | 0.4816 | 0.7199 | 0.5171 | 3.88 | 0.357 |
| 0.3294 | 0.0648 | 1.561 | 1.208 | 1.879 | 1.354 | 3.83 | 0.353 |
| 2.5074 | 0.3 | 7.148 | 5.649 | 8.464 | 6.108 | 3.81 | 0.357 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
