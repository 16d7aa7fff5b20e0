# lode_cel2

![layout of lode_cel2](../../build/datasheets/lode_cel2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_cel2.png`.*

Kind: celem. Area 18.144 um^2 (row height 6.30 um, width 2.88 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L : - : H, L H : - : N, H L : - : N, H H : - : L`; `Y = IQ`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.69 | 2.56 |
| B | input | 3.35 | 3.23 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&Y | 29.77 | 27.26 |
| !A&B&!Y | 52.19 | 314.8 |
| !A&B&Y | 13.33 | 3.917 |
| A&!B&!Y | 32.64 | 409.5 |
| A&!B&Y | 1.918e-05 | 1.042e-05 |
| A&B&!Y | 10.26 | 158.8 |
| average | 23.03 | 152.4 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05402 | 0.04247 | 0.03722 | 0.02536 | 5.26 | -0.546 |
| 0.0966 | 0.0234 | 0.2787 | 0.2155 | 0.3062 | 0.2124 | 4.82 | -0.822 |
| 0.3294 | 0.0648 | 0.7105 | 0.561 | 0.8032 | 0.5585 | 4.76 | -0.875 |
| 2.5074 | 0.3 | 3.435 | 2.842 | 3.636 | 2.553 | 4.74 | -0.924 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0539 | 0.04302 | 0.03767 | 0.02569 | 4.97 | 0.308 |
| 0.0966 | 0.0234 | 0.2796 | 0.2177 | 0.3062 | 0.2125 | 4.89 | 0.377 |
| 0.3294 | 0.0648 | 0.7239 | 0.5707 | 0.8032 | 0.5585 | 4.9 | 0.392 |
| 2.5074 | 0.3 | 3.565 | 2.918 | 3.631 | 2.556 | 4.94 | 0.409 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08223 | 0.06658 | 0.05861 | 0.04275 | 4.18 | -0.263 |
| 0.0966 | 0.0234 | 0.4223 | 0.3375 | 0.4768 | 0.3544 | 3.79 | -0.525 |
| 0.3294 | 0.0648 | 1.067 | 0.8648 | 1.25 | 0.9305 | 3.73 | -0.573 |
| 2.5074 | 0.3 | 5.027 | 4.204 | 5.641 | 4.204 | 3.71 | -0.616 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0804 | 0.06628 | 0.05932 | 0.04335 | 3.92 | 0.305 |
| 0.0966 | 0.0234 | 0.4205 | 0.339 | 0.4769 | 0.3545 | 3.85 | 0.351 |
| 0.3294 | 0.0648 | 1.076 | 0.8711 | 1.25 | 0.9305 | 3.85 | 0.369 |
| 2.5074 | 0.3 | 5.128 | 4.246 | 5.64 | 4.204 | 3.84 | 0.388 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
