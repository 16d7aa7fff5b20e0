# lode_and2_2

![layout of lode_and2_2](../../build/datasheets/lode_and2_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_and2_2.png`.*

Kind: comb. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A & B`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.77 | 4.61 |
| B | input | 3.73 | 3.57 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 190.5 | 990.2 |
| !A&B | 191.9 | 1081 |
| A&!B | 189.5 | 1069 |
| A&B | 159 | 887.5 |
| average | 182.7 | 1007 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09606 | 0.0994 | 0.0281 | 0.02711 | 10.6 | 17.9 |
| 0.0966 | 0.0234 | 0.1673 | 0.1698 | 0.06983 | 0.05999 | 10.8 | 18.1 |
| 0.3294 | 0.0648 | 0.3065 | 0.3114 | 0.1519 | 0.1216 | 10.8 | 18.2 |
| 2.5074 | 0.3 | 0.9156 | 0.9387 | 0.6304 | 0.4873 | 16.3 | 23.7 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09833 | 0.1037 | 0.0281 | 0.02785 | 10.8 | 18.4 |
| 0.0966 | 0.0234 | 0.169 | 0.1757 | 0.06977 | 0.06066 | 11.2 | 18.8 |
| 0.3294 | 0.0648 | 0.3022 | 0.3203 | 0.1513 | 0.1215 | 11.2 | 19.1 |
| 2.5074 | 0.3 | 0.9134 | 0.9689 | 0.6298 | 0.486 | 15.6 | 24.6 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1536 | 0.1528 | 0.0448 | 0.04296 | 8.61 | 14.5 |
| 0.0966 | 0.0234 | 0.2482 | 0.2467 | 0.1087 | 0.09618 | 8.85 | 14.7 |
| 0.3294 | 0.0648 | 0.4341 | 0.4331 | 0.2324 | 0.1943 | 8.71 | 14.6 |
| 2.5074 | 0.3 | 1.359 | 1.381 | 0.9683 | 0.7884 | 10.5 | 16.3 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1562 | 0.1588 | 0.04481 | 0.04403 | 8.73 | 14.7 |
| 0.0966 | 0.0234 | 0.2533 | 0.2549 | 0.1086 | 0.0972 | 9.12 | 15.1 |
| 0.3294 | 0.0648 | 0.4346 | 0.4435 | 0.2323 | 0.1951 | 9.13 | 15.2 |
| 2.5074 | 0.3 | 1.371 | 1.419 | 0.9666 | 0.7875 | 10.3 | 17 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
