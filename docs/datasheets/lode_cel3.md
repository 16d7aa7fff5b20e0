# lode_cel3

![layout of lode_cel3](../../build/datasheets/lode_cel3.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_cel3.png`.*

Kind: celem. Area 21.168 um^2 (row height 6.30 um, width 3.36 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L L : - : H, L L H : - : N, L H L : - : N, L H H : - : N, H L L : - : N, H L H : - : N, H H L : - : N, H H H : - : L`; `Y = IQ`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.68 | 2.55 |
| B | input | 2.9 | 2.77 |
| C | input | 3.39 | 3.26 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C&Y | 42.04 | 23.24 |
| !A&!B&C&!Y | 65.52 | 318.7 |
| !A&!B&C&Y | 26.67 | 7.834 |
| !A&B&!C&!Y | 45.98 | 413.4 |
| !A&B&!C&Y | 13.33 | 3.917 |
| !A&B&C&!Y | 23.6 | 162.7 |
| !A&B&C&Y | 13.33 | 3.917 |
| A&!B&!C&!Y | 31.95 | 528.4 |
| A&!B&!C&Y | 1.921e-05 | 0.0001075 |
| A&!B&C&!Y | 13.03 | 165.3 |
| A&!B&C&Y | 6.278 | 2.11 |
| A&B&!C&!Y | 9.798 | 287.8 |
| A&B&!C&Y | 1.917e-05 | -2.863e-05 |
| A&B&C&!Y | 5.983 | 133.8 |
| average | 21.25 | 146.5 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09573 | 0.06966 | 0.05922 | 0.03832 | 6.68 | -0.457 |
| 0.0966 | 0.0234 | 0.4241 | 0.3119 | 0.4623 | 0.3101 | 6.26 | -0.79 |
| 0.3294 | 0.0648 | 1.023 | 0.7602 | 1.207 | 0.8125 | 6.21 | -0.862 |
| 2.5074 | 0.3 | 4.622 | 3.567 | 5.437 | 3.671 | 6.19 | -0.923 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09633 | 0.07115 | 0.06039 | 0.0396 | 6.05 | 0.0522 |
| 0.0966 | 0.0234 | 0.4233 | 0.3114 | 0.4635 | 0.3114 | 5.4 | -0.0965 |
| 0.3294 | 0.0648 | 1.036 | 0.7727 | 1.208 | 0.8138 | 5.34 | -0.123 |
| 2.5074 | 0.3 | 4.774 | 3.688 | 5.44 | 3.67 | 5.41 | -0.147 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08807 | 0.06741 | 0.05986 | 0.03898 | 5.44 | 0.425 |
| 0.0966 | 0.0234 | 0.4172 | 0.3109 | 0.4619 | 0.3099 | 4.98 | 0.428 |
| 0.3294 | 0.0648 | 1.038 | 0.7762 | 1.206 | 0.8122 | 4.94 | 0.409 |
| 2.5074 | 0.3 | 4.844 | 3.727 | 5.438 | 3.668 | 4.96 | 0.41 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.148 | 0.1131 | 0.09286 | 0.06465 | 5.24 | -0.126 |
| 0.0966 | 0.0234 | 0.652 | 0.5015 | 0.7206 | 0.5176 | 4.84 | -0.499 |
| 0.3294 | 0.0648 | 1.576 | 1.215 | 1.88 | 1.354 | 4.84 | -0.564 |
| 2.5074 | 0.3 | 7.032 | 5.552 | 8.466 | 6.111 | 4.84 | -0.621 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1462 | 0.1128 | 0.09472 | 0.06642 | 4.73 | 0.16 |
| 0.0966 | 0.0234 | 0.6482 | 0.498 | 0.7225 | 0.5197 | 4.19 | 0.000664 |
| 0.3294 | 0.0648 | 1.582 | 1.224 | 1.882 | 1.356 | 4.25 | -0.0262 |
| 2.5074 | 0.3 | 7.162 | 5.656 | 8.468 | 6.112 | 4.27 | -0.0527 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1339 | 0.107 | 0.09376 | 0.06548 | 4.28 | 0.438 |
| 0.0966 | 0.0234 | 0.6383 | 0.4959 | 0.7201 | 0.5174 | 3.91 | 0.397 |
| 0.3294 | 0.0648 | 1.578 | 1.223 | 1.879 | 1.354 | 3.97 | 0.382 |
| 2.5074 | 0.3 | 7.209 | 5.661 | 8.465 | 6.109 | 4 | 0.388 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
