# lode_or2_2

![layout of lode_or2_2](../../build/datasheets/lode_or2_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_or2_2.png`.*

Kind: comb. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A | B`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.04 | 4.87 |
| B | input | 3.87 | 3.7 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 225 | 1111 |
| !A&B | 126.6 | 888.3 |
| A&!B | 156.6 | 743 |
| A&B | 95.32 | 506.5 |
| average | 150.9 | 812.2 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0862 | 0.1245 | 0.02492 | 0.03294 | 10.9 | 17.7 |
| 0.0966 | 0.0234 | 0.1592 | 0.1941 | 0.06641 | 0.06718 | 10.9 | 17.8 |
| 0.3294 | 0.0648 | 0.3095 | 0.327 | 0.1496 | 0.1283 | 10.8 | 17.9 |
| 2.5074 | 0.3 | 1.018 | 0.8663 | 0.6343 | 0.4893 | 16.1 | 23.3 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09029 | 0.1271 | 0.02584 | 0.03294 | 11.2 | 18.6 |
| 0.0966 | 0.0234 | 0.1648 | 0.197 | 0.06703 | 0.06712 | 11.5 | 19 |
| 0.3294 | 0.0648 | 0.3194 | 0.318 | 0.1497 | 0.1276 | 11.7 | 19.1 |
| 2.5074 | 0.3 | 1.056 | 0.8377 | 0.6335 | 0.4887 | 17 | 23.3 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1375 | 0.1937 | 0.0398 | 0.05223 | 8.87 | 14.1 |
| 0.0966 | 0.0234 | 0.2329 | 0.2889 | 0.1031 | 0.1072 | 9.06 | 14.4 |
| 0.3294 | 0.0648 | 0.4308 | 0.4644 | 0.2288 | 0.2038 | 8.8 | 14.3 |
| 2.5074 | 0.3 | 1.477 | 1.311 | 0.9696 | 0.7945 | 10.5 | 16 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1442 | 0.196 | 0.04117 | 0.05223 | 9.2 | 14.7 |
| 0.0966 | 0.0234 | 0.2415 | 0.2956 | 0.1041 | 0.1071 | 9.51 | 15.1 |
| 0.3294 | 0.0648 | 0.4423 | 0.4624 | 0.2295 | 0.2036 | 9.5 | 15.2 |
| 2.5074 | 0.3 | 1.523 | 1.288 | 0.9691 | 0.7917 | 11.3 | 16.2 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
