# lode_cel2

![layout of lode_cel2](../../build/datasheets/lode_cel2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_cel2.png`.*

Kind: celem. Area 18.144 um^2 (row height 6.30 um, width 2.88 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L : - : H, L H : - : N, H L : - : N, H H : - : L`; `Y = IQ`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.67 | 2.55 |
| B | input | 3.31 | 3.22 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 29.77 | 27.26 |
| !A&B | 23.65 | 70.81 |
| A&!B | 15.92 | 75.98 |
| A&B | 10.26 | 158.8 |
| average | 19.9 | 83.21 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04487 | 0.03758 | 0.03712 | 0.02514 | 4.83 | -0.671 |
| 0.0966 | 0.0234 | 0.2698 | 0.2128 | 0.3061 | 0.2124 | 4.63 | -0.832 |
| 0.3294 | 0.0648 | 0.7047 | 0.5597 | 0.8032 | 0.5585 | 4.75 | -0.875 |
| 2.5074 | 0.3 | 3.432 | 2.842 | 3.636 | 2.553 | 4.74 | -0.923 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05284 | 0.0421 | 0.03754 | 0.02552 | 4.88 | 0.294 |
| 0.0966 | 0.0234 | 0.2784 | 0.2173 | 0.3061 | 0.2124 | 4.72 | 0.372 |
| 0.3294 | 0.0648 | 0.7237 | 0.5705 | 0.8032 | 0.5585 | 4.9 | 0.391 |
| 2.5074 | 0.3 | 3.565 | 2.918 | 3.631 | 2.556 | 4.93 | 0.409 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06656 | 0.05891 | 0.05857 | 0.04263 | 3.8 | -0.375 |
| 0.0966 | 0.0234 | 0.4114 | 0.3345 | 0.4768 | 0.3544 | 3.76 | -0.524 |
| 0.3294 | 0.0648 | 1.059 | 0.8639 | 1.25 | 0.9306 | 3.73 | -0.572 |
| 2.5074 | 0.3 | 5.023 | 4.204 | 5.639 | 4.204 | 3.72 | -0.614 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07896 | 0.06497 | 0.05919 | 0.04319 | 3.84 | 0.288 |
| 0.0966 | 0.0234 | 0.4198 | 0.3382 | 0.4769 | 0.3545 | 3.85 | 0.353 |
| 0.3294 | 0.0648 | 1.075 | 0.8708 | 1.25 | 0.9305 | 3.86 | 0.368 |
| 2.5074 | 0.3 | 5.128 | 4.245 | 5.639 | 4.204 | 3.89 | 0.388 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
