# lode_or2_2

![layout of lode_or2_2](../../build/datasheets/lode_or2_2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_or2_2.png`.*

Kind: comb. Area 33.264 um^2 (row height 6.30 um, width 5.28 um).
Function: `X = A | B`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.04 | 4.87 |
| B | input | 3.82 | 3.64 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B | 225 | 1111 |
| !A&B | 128 | 889.5 |
| A&!B | 158 | 744.2 |
| A&B | 96.76 | 507.7 |
| average | 151.9 | 813.1 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08621 | 0.1245 | 0.0249 | 0.03293 | 10.9 | 17.6 |
| 0.0966 | 0.0234 | 0.1592 | 0.1941 | 0.06641 | 0.06717 | 10.9 | 17.8 |
| 0.3294 | 0.0648 | 0.3095 | 0.327 | 0.1496 | 0.1283 | 10.8 | 17.9 |
| 2.5074 | 0.3 | 1.018 | 0.8664 | 0.6344 | 0.4894 | 16.1 | 23.3 |

**typ_1p20V_25C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0903 | 0.1255 | 0.02583 | 0.03293 | 11.2 | 18.2 |
| 0.0966 | 0.0234 | 0.1648 | 0.1949 | 0.06703 | 0.06711 | 11.5 | 18.7 |
| 0.3294 | 0.0648 | 0.3194 | 0.3158 | 0.1497 | 0.1277 | 11.7 | 18.9 |
| 2.5074 | 0.3 | 1.056 | 0.8377 | 0.6335 | 0.4888 | 17 | 23.3 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1376 | 0.1936 | 0.03979 | 0.05222 | 8.87 | 13.6 |
| 0.0966 | 0.0234 | 0.2329 | 0.2889 | 0.1031 | 0.1072 | 9.06 | 14.3 |
| 0.3294 | 0.0648 | 0.4308 | 0.4644 | 0.2288 | 0.2038 | 8.78 | 14.5 |
| 2.5074 | 0.3 | 1.478 | 1.311 | 0.9696 | 0.7946 | 10.5 | 16.4 |

**slow_1p08V_125C: B -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1442 | 0.1933 | 0.04115 | 0.05222 | 9.18 | 13.9 |
| 0.0966 | 0.0234 | 0.2415 | 0.2923 | 0.1041 | 0.1071 | 9.5 | 14.8 |
| 0.3294 | 0.0648 | 0.4423 | 0.4592 | 0.2295 | 0.2037 | 9.48 | 15.3 |
| 2.5074 | 0.3 | 1.523 | 1.287 | 0.9691 | 0.7918 | 11.3 | 16.6 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
