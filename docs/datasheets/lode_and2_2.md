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
| A&B | 160.5 | 888.6 |
| average | 183.1 | 1007 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09607 | 0.0994 | 0.02808 | 0.02709 | 10.6 | 17.9 |
| 0.0966 | 0.0234 | 0.1673 | 0.1698 | 0.06981 | 0.05998 | 10.8 | 18.1 |
| 0.3294 | 0.0648 | 0.3065 | 0.3114 | 0.1519 | 0.1216 | 10.8 | 18.2 |
| 2.5074 | 0.3 | 0.9156 | 0.9388 | 0.6304 | 0.4874 | 16.3 | 23.7 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09835 | 0.1037 | 0.02809 | 0.02783 | 10.8 | 18.4 |
| 0.0966 | 0.0234 | 0.169 | 0.1757 | 0.06976 | 0.06065 | 11.2 | 18.8 |
| 0.3294 | 0.0648 | 0.3023 | 0.3203 | 0.1513 | 0.1215 | 11.2 | 19.1 |
| 2.5074 | 0.3 | 0.9134 | 0.969 | 0.6298 | 0.4862 | 15.6 | 24.6 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1536 | 0.1524 | 0.04479 | 0.04294 | 8.58 | 14.4 |
| 0.0966 | 0.0234 | 0.2482 | 0.2467 | 0.1087 | 0.09617 | 8.83 | 14.8 |
| 0.3294 | 0.0648 | 0.4341 | 0.4331 | 0.2324 | 0.1943 | 8.69 | 14.8 |
| 2.5074 | 0.3 | 1.359 | 1.381 | 0.9683 | 0.7885 | 10.6 | 16.6 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1562 | 0.1584 | 0.04479 | 0.04402 | 8.7 | 14.6 |
| 0.0966 | 0.0234 | 0.2533 | 0.2548 | 0.1086 | 0.0972 | 9.11 | 15.1 |
| 0.3294 | 0.0648 | 0.4346 | 0.4435 | 0.2323 | 0.1951 | 9.12 | 15.4 |
| 2.5074 | 0.3 | 1.371 | 1.419 | 0.9666 | 0.7874 | 10.3 | 17.3 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
