# lode_iso

![layout of lode_iso](../../build/datasheets/lode_iso.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_iso.png`.*

Kind: shifter. Area 27.216 um^2 (row height 6.30 um, width 4.32 um).
Function: `X = A & !ISO`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 4.57 | 4.38 |
| ISO | input | 6.22 | 5.95 |
| X | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!ISO | 138.8 | 1239 |
| !A&ISO | 87.06 | 561.9 |
| A&!ISO | 171.7 | 747.1 |
| A&ISO | 180.3 | 1308 |
| average | 144.5 | 964 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.06892 | 0.07335 | 0.024 | 0.02512 | 11.1 | 12.5 |
| 0.0966 | 0.0234 | 0.1765 | 0.1595 | 0.1255 | 0.09134 | 10.9 | 12.4 |
| 0.3294 | 0.0648 | 0.3737 | 0.3161 | 0.3146 | 0.2162 | 11.4 | 12.9 |
| 2.5074 | 0.3 | 1.363 | 1.042 | 1.389 | 0.9254 | 19.5 | 21.2 |

**typ_1p20V_25C: ISO -> X** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03003 | 0.02487 | 0.0228 | 0.01336 | 8.34 | -1.88 |
| 0.0966 | 0.0234 | 0.1327 | 0.1112 | 0.1256 | 0.08104 | 8.54 | -1.53 |
| 0.3294 | 0.0648 | 0.3533 | 0.3092 | 0.3236 | 0.2172 | 8.63 | -1.47 |
| 2.5074 | 0.3 | 1.921 | 1.807 | 1.615 | 1.175 | 10.9 | 0.73 |

**slow_1p08V_125C: A -> X** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1055 | 0.1115 | 0.03695 | 0.03957 | 8.76 | 10.1 |
| 0.0966 | 0.0234 | 0.2578 | 0.2345 | 0.1945 | 0.1497 | 8.6 | 10 |
| 0.3294 | 0.0648 | 0.5553 | 0.4751 | 0.4874 | 0.3546 | 8.61 | 10.1 |
| 2.5074 | 0.3 | 2.081 | 1.643 | 2.153 | 1.525 | 11.7 | 13 |

**slow_1p08V_125C: ISO -> X** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.04428 | 0.03636 | 0.03538 | 0.02234 | 6.67 | -1.14 |
| 0.0966 | 0.0234 | 0.1906 | 0.1573 | 0.1944 | 0.1332 | 6.79 | -0.885 |
| 0.3294 | 0.0648 | 0.4927 | 0.4191 | 0.4874 | 0.3386 | 6.77 | -0.915 |
| 2.5074 | 0.3 | 2.544 | 2.314 | 2.236 | 1.611 | 7.25 | -0.381 |

Source: the committed Liberty files `views/lib/lode_ls_typ_1p20V_3p30V_25C.lib`, `views/lib/lode_ls_slow_1p08V_3p00V_125C.lib`.
