# lode_dlatch_ref

![layout of lode_dlatch_ref](../../build/datasheets/lode_dlatch_ref.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_dlatch_ref.png`.*

Kind: latch. Area 42.336 um^2 (row height 6.30 um, width 6.72 um).
Function: `Q = IQ`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| D | input | 2.42 | 2.55 |
| CLK | input | 7.57 | 7.48 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CLK&!D&!Q | 103.8 | 953.2 |
| CLK&D&Q | 107.9 | 761.6 |
| !CLK&D&Q | 132.6 | 522.4 |
| !CLK&!D&Q | 206.3 | 1119 |
| !CLK&!D&!Q | 130.2 | 870 |
| !CLK&D&!Q | 128.9 | 747.8 |
| average | 135 | 829.1 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: D -> Q** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02086 | 0.01789 | 0.04033 | 0.02781 | -2.4 | 9.01 |
| 0.0966 | 0.0234 | 0.08448 | 0.08047 | 0.1628 | 0.122 | -34.8 | 8.89 |
| 0.3294 | 0.0648 | 0.233 | 0.2273 | 0.4666 | 0.3704 | -94 | 9.13 |
| 2.5074 | 0.3 | 1.265 | 1.26 | 3.022 | 2.605 | -425 | 13.8 |

**typ_1p20V_25C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05357 | 0.02757 | 0.04729 | 0.01881 | -3.05 | 6.45 |
| 0.0966 | 0.0234 | 0.1287 | 0.1067 | 0.1216 | 0.08942 | -35.6 | 5.49 |
| 0.3294 | 0.0648 | 0.297 | 0.2766 | 0.287 | 0.2305 | -94.6 | 5.96 |
| 2.5074 | 0.3 | 1.168 | 1.418 | 1.248 | 1.4 | -423 | 17.9 |

**slow_1p08V_125C: D -> Q** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.03126 | 0.02553 | 0.05543 | 0.0395 | -2.09 | 7.43 |
| 0.0966 | 0.0234 | 0.1182 | 0.1104 | 0.2086 | 0.1616 | -28.3 | 7.31 |
| 0.3294 | 0.0648 | 0.3108 | 0.3007 | 0.562 | 0.4465 | -76.4 | 7.34 |
| 2.5074 | 0.3 | 1.736 | 1.712 | 3.356 | 2.827 | -347 | 8.88 |

**slow_1p08V_125C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08324 | 0.04036 | 0.07426 | 0.03093 | -2.25 | 5.64 |
| 0.0966 | 0.0234 | 0.182 | 0.1502 | 0.1872 | 0.1449 | -28.6 | 4.77 |
| 0.3294 | 0.0648 | 0.4129 | 0.376 | 0.431 | 0.3472 | -76.3 | 4.75 |
| 2.5074 | 0.3 | 1.742 | 1.908 | 1.905 | 1.789 | -345 | 9.55 |

## Timing constraints (ns)

Setup / hold of the data pin to the clock edge; pass criterion in docs/characterization.md. Rows: data slew; columns: clock slew (ns).

**typ_1p20V_25C: setup_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.0707 | 0.9481 |
| 1.263 | 0.3496 | 1.139 |

**typ_1p20V_25C: setup_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.08105 | 0.9909 |
| 1.263 | 0.3496 | 1.177 |

**typ_1p20V_25C: hold_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.003469 | 0.07175 |
| 1.263 | 0.7985 | 0.6134 |

**typ_1p20V_25C: hold_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.01898 | 0.1145 |
| 1.263 | 0.8626 | 0.8388 |

typ_1p20V_25C: minimum pulse width of CLK: high 0.1691 ns.

**slow_1p08V_125C: setup_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.1172 | 0.9481 |
| 1.263 | 0.4993 | 1.139 |

**slow_1p08V_125C: setup_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.1328 | 1.012 |
| 1.263 | 0.4993 | 1.29 |

**slow_1p08V_125C: hold_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.003469 | 0.09312 |
| 1.263 | 0.7771 | 0.5006 |

**slow_1p08V_125C: hold_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.01898 | 0.1573 |
| 1.263 | 0.8626 | 0.8764 |

slow_1p08V_125C: minimum pulse width of CLK: high 0.2243 ns.

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
