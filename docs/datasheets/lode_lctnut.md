# lode_lctnut

![layout of lode_lctnut](../../build/datasheets/lode_lctnut.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_lctnut.png`.*

Kind: latch. Area 160.272 um^2 (row height 6.30 um, width 25.44 um).
Function: `Q = IQ`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| D | input | 11.2 | 11.5 |
| CLK | input | 15.1 | 16.7 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CLK&!D&!Q | 347.2 | 2498 |
| CLK&D&Q | 317.4 | 2070 |
| !CLK&D&Q | 530 | 2049 |
| !CLK&!D&Q | 806.8 | 4184 |
| !CLK&!D&!Q | 510.9 | 3335 |
| !CLK&D&!Q | 505.9 | 2894 |
| average | 503.1 | 2838 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: D -> Q** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.01941 | 0.01428 | 0.03985 | 0.02464 | -8.97 | 73.4 |
| 0.0966 | 0.0234 | 0.08628 | 0.07667 | 0.1678 | 0.1244 | -41.9 | 72.2 |
| 0.3294 | 0.0648 | 0.2363 | 0.2277 | 0.4677 | 0.3767 | -101 | 72.8 |
| 2.5074 | 0.3 | 1.271 | 1.274 | 3.034 | 2.614 | -412 | 97 |

**typ_1p20V_25C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0924 | 0.02679 | 0.1068 | 0.01665 | -6.41 | 68.4 |
| 0.0966 | 0.0234 | 0.1757 | 0.1135 | 0.1624 | 0.09146 | -38.6 | 66.9 |
| 0.3294 | 0.0648 | 0.3649 | 0.3052 | 0.2895 | 0.2273 | -97.5 | 64.8 |
| 2.5074 | 0.3 | 1.446 | 1.522 | 1.26 | 1.305 | -429 | 88.8 |

**slow_1p08V_125C: D -> Q** (positive_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.02922 | 0.01908 | 0.05589 | 0.03197 | -7.56 | 59.4 |
| 0.0966 | 0.0234 | 0.1235 | 0.1021 | 0.2178 | 0.1617 | -33.9 | 58.9 |
| 0.3294 | 0.0648 | 0.3178 | 0.2987 | 0.5627 | 0.4546 | -82.7 | 58.4 |
| 2.5074 | 0.3 | 1.744 | 1.725 | 3.373 | 2.847 | -347 | 66.3 |

**slow_1p08V_125C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1483 | 0.03808 | 0.1771 | 0.02701 | -12.9 | 51.7 |
| 0.0966 | 0.0234 | 0.2603 | 0.1574 | 0.2572 | 0.146 | -30.9 | 55.3 |
| 0.3294 | 0.0648 | 0.4989 | 0.412 | 0.4439 | 0.3506 | -78.4 | 53 |
| 2.5074 | 0.3 | 2.054 | 2.02 | 1.886 | 1.698 | -348 | 60.9 |

## Timing constraints (ns)

Setup / hold of the data pin to the clock edge; pass criterion in docs/characterization.md. Rows: data slew; columns: clock slew (ns).

**typ_1p20V_25C: setup_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.06553 | 0.9695 |
| 1.263 | 0.371 | 1.139 |

**typ_1p20V_25C: setup_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.06036 | 0.9695 |
| 1.263 | 0.3496 | 1.177 |

**typ_1p20V_25C: hold_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.003469 | 0.1573 |
| 1.263 | 0.7985 | 0.6134 |

**typ_1p20V_25C: hold_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.04484 | 0.3069 |
| 1.263 | 0.884 | 0.9891 |

typ_1p20V_25C: minimum pulse width of CLK: high 0.1912 ns.

**slow_1p08V_125C: setup_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.09139 | 0.9909 |
| 1.263 | 0.4993 | 1.139 |

**slow_1p08V_125C: setup_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.09656 | 0.9909 |
| 1.263 | 0.4779 | 1.29 |

**slow_1p08V_125C: hold_falling D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.003469 | 0.2214 |
| 1.263 | 0.7771 | 0.463 |

**slow_1p08V_125C: hold_falling D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.05519 | 0.3924 |
| 1.263 | 0.8626 | 1.064 |

slow_1p08V_125C: minimum pulse width of CLK: high 0.2686 ns.

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
