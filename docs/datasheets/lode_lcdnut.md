# lode_lcdnut

![layout of lode_lcdnut](../../build/datasheets/lode_lcdnut.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lcdnut.png`.*

Kind: latch. Area 133.056 um^2 (row height 6.30 um, width 21.12 um).
Function: `Q = IQ`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| D | input | 11.6 | 12 |
| CLK | input | 16.8 | 17.7 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CLK&!D&!Q | 300.3 | 2437 |
| CLK&D&Q | 303.4 | 1766 |
| !CLK&D&Q | 463 | 1717 |
| !CLK&!D&Q | 739.9 | 3852 |
| !CLK&!D&!Q | 461.6 | 3261 |
| !CLK&D&!Q | 456.7 | 2819 |
| average | 454.1 | 2642 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: D -> Q** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01966 | 0.0138 | 0.04116 | 0.02393 | -0.712 | 52.6 |
| 0.0966 | 0.0234 | 0.08704 | 0.07626 | 0.1664 | 0.1223 | -33.4 | 52.1 |
| 0.3294 | 0.0648 | 0.2353 | 0.2266 | 0.4681 | 0.3729 | -92 | 52.9 |
| 2.5074 | 0.3 | 1.271 | 1.27 | 3.045 | 2.61 | -408 | 72.2 |

**typ_1p20V_25C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0924 | 0.02657 | 0.1082 | 0.01565 | -0.0638 | 49.1 |
| 0.0966 | 0.0234 | 0.1767 | 0.1125 | 0.1614 | 0.08773 | -32.5 | 46.3 |
| 0.3294 | 0.0648 | 0.3634 | 0.3047 | 0.2895 | 0.2244 | -91.1 | 45 |
| 2.5074 | 0.3 | 1.448 | 1.532 | 1.281 | 1.295 | -423 | 69.5 |

**slow_1p08V_125C: D -> Q** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02991 | 0.01825 | 0.05817 | 0.03094 | -1.35 | 42.9 |
| 0.0966 | 0.0234 | 0.1246 | 0.1012 | 0.2138 | 0.159 | -27.7 | 42.4 |
| 0.3294 | 0.0648 | 0.3152 | 0.2973 | 0.5608 | 0.45 | -75.9 | 42.4 |
| 2.5074 | 0.3 | 1.745 | 1.72 | 3.387 | 2.843 | -341 | 48.9 |

**slow_1p08V_125C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1483 | 0.03756 | 0.1793 | 0.02547 | -4.89 | 39.9 |
| 0.0966 | 0.0234 | 0.2613 | 0.156 | 0.2547 | 0.1409 | -26.4 | 38.7 |
| 0.3294 | 0.0648 | 0.4946 | 0.4101 | 0.4414 | 0.3464 | -73.8 | 36.7 |
| 2.5074 | 0.3 | 2.056 | 2.031 | 1.91 | 1.687 | -343 | 45.7 |

## Timing constraints (ns)

Setup / hold of the data pin to the clock edge; pass criterion in docs/characterization.md. Rows: data slew; columns: clock slew (ns).

**typ_1p20V_25C: setup_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.0707 | 0.9695 |
| 1.263 | 0.3496 | 1.139 |

**typ_1p20V_25C: setup_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.05519 | 0.9695 |
| 1.263 | 0.3069 | 1.177 |

**typ_1p20V_25C: hold_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.003469 | 0.1359 |
| 1.263 | 0.7985 | 0.6134 |

**typ_1p20V_25C: hold_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.04484 | 0.3282 |
| 1.263 | 0.884 | 0.9891 |

typ_1p20V_25C: minimum pulse width of CLK: high 0.1801 ns.

**slow_1p08V_125C: setup_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.09139 | 0.9909 |
| 1.263 | 0.4565 | 1.139 |

**slow_1p08V_125C: setup_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.07587 | 0.9909 |
| 1.263 | 0.4351 | 1.252 |

**slow_1p08V_125C: hold_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.003469 | 0.2 |
| 1.263 | 0.7771 | 0.463 |

**slow_1p08V_125C: hold_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.06036 | 0.4351 |
| 1.263 | 0.884 | 1.064 |

slow_1p08V_125C: minimum pulse width of CLK: high 0.2465 ns.

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
