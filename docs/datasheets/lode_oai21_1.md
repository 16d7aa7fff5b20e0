# lode_oai21_1

![layout of lode_oai21_1](../../build/datasheets/lode_oai21_1.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_oai21_1.png`.*

Kind: comb. Area 51.408 um^2 (row height 6.30 um, width 8.16 um).
Function: `Y = !((A1 | A2) & B)`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A1 | input | 9.83 | 9.42 |
| A2 | input | 8.52 | 8.08 |
| B | input | 8.08 | 7.8 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A1&!A2&!B | 122 | 132.5 |
| !A1&!A2&B | 153.6 | 474.1 |
| !A1&A2&!B | 103.9 | 273.4 |
| !A1&A2&B | 144.6 | 1715 |
| A1&!A2&!B | 103.9 | 273.4 |
| A1&!A2&B | 204.7 | 1425 |
| A1&A2&!B | 61.57 | 261 |
| A1&A2&B | 82.1 | 951.7 |
| average | 122.1 | 688.3 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A1 -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05469 | 0.04234 | 0.04585 | 0.02155 | 18.5 | -1 |
| 0.0966 | 0.0234 | 0.1504 | 0.121 | 0.1388 | 0.08455 | 18.4 | -0.957 |
| 0.3294 | 0.0648 | 0.3592 | 0.2922 | 0.3174 | 0.211 | 18.6 | -1.07 |
| 2.5074 | 0.3 | 1.857 | 1.527 | 1.518 | 1.09 | 23 | 1.42 |

**typ_1p20V_25C: A2 -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06022 | 0.04911 | 0.04585 | 0.03038 | 22 | 0.34 |
| 0.0966 | 0.0234 | 0.1554 | 0.1286 | 0.1388 | 0.09348 | 22 | 0.149 |
| 0.3294 | 0.0648 | 0.351 | 0.3005 | 0.3156 | 0.2188 | 22.2 | 0.109 |
| 2.5074 | 0.3 | 1.705 | 1.536 | 1.452 | 1.094 | 25.6 | 2.86 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03763 | 0.03902 | 0.04496 | 0.03039 | 14.3 | 1.92 |
| 0.0966 | 0.0234 | 0.1345 | 0.1189 | 0.1372 | 0.09373 | 14.5 | 1.89 |
| 0.3294 | 0.0648 | 0.3513 | 0.3 | 0.313 | 0.2247 | 14.6 | 1.97 |
| 2.5074 | 0.3 | 1.956 | 1.623 | 1.482 | 1.183 | 17.4 | 4.37 |

**slow_1p08V_125C: A1 -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0827 | 0.06485 | 0.07038 | 0.03582 | 14.7 | -0.295 |
| 0.0966 | 0.0234 | 0.2173 | 0.1777 | 0.2135 | 0.1382 | 14.6 | -0.242 |
| 0.3294 | 0.0648 | 0.4985 | 0.4122 | 0.476 | 0.328 | 14.7 | -0.346 |
| 2.5074 | 0.3 | 2.432 | 2.07 | 2.064 | 1.514 | 16 | 0.0792 |

**slow_1p08V_125C: A2 -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08968 | 0.07605 | 0.07038 | 0.04936 | 17.2 | 0.865 |
| 0.0966 | 0.0234 | 0.2277 | 0.1903 | 0.2135 | 0.1523 | 17.2 | 0.746 |
| 0.3294 | 0.0648 | 0.5011 | 0.4259 | 0.476 | 0.342 | 17.4 | 0.713 |
| 2.5074 | 0.3 | 2.329 | 2.084 | 2.042 | 1.525 | 18.5 | 1.35 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05564 | 0.05996 | 0.06813 | 0.0494 | 11.4 | 2.05 |
| 0.0966 | 0.0234 | 0.1893 | 0.1718 | 0.2116 | 0.1523 | 11.5 | 2.06 |
| 0.3294 | 0.0648 | 0.4754 | 0.4111 | 0.4703 | 0.3429 | 11.5 | 2.08 |
| 2.5074 | 0.3 | 2.499 | 2.125 | 2.018 | 1.571 | 12.3 | 2.78 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
