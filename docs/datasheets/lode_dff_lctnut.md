# lode_dff_lctnut

![layout of lode_dff_lctnut](../../build/datasheets/lode_dff_lctnut.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_dff_lctnut.png`.*

Kind: ff. Area 335.664 um^2 (row height 6.30 um, width 53.28 um).
Function: `Q = IQ`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| D | input | 78.6 | 77.1 |
| CLK | input | 38.4 | 38.2 |
| Q | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CLK&!D&!Q | 991.5 | 7239 |
| CLK&D&!Q | 990.6 | 6799 |
| !CLK&D&!Q | 1230 | 7141 |
| !CLK&!D&!Q | 1136 | 6636 |
| CLK&D&Q | 1223 | 5333 |
| CLK&!D&Q | 1495 | 7453 |
| !CLK&!D&Q | 1447 | 7768 |
| !CLK&D&Q | 976 | 4551 |
| average | 1186 | 6615 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1158 | 0.04263 | 0.1722 | 0.03746 | 103 | 69 |
| 0.0966 | 0.0234 | 0.2343 | 0.1783 | 0.314 | 0.1759 | 103 | 66.3 |
| 0.3294 | 0.0648 | 0.4915 | 0.4003 | 0.5262 | 0.3388 | 110 | 65.5 |
| 2.5074 | 0.3 | 1.879 | 1.734 | 1.853 | 1.566 | 141 | 98.9 |

**slow_1p08V_125C: CLK -> Q** (non_unate, rising_edge)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1809 | 0.06412 | 0.261 | 0.05957 | 83 | 58 |
| 0.0966 | 0.0234 | 0.3508 | 0.2676 | 0.4818 | 0.2856 | 83.1 | 56.8 |
| 0.3294 | 0.0648 | 0.7064 | 0.5806 | 0.8177 | 0.5502 | 85.5 | 55.8 |
| 2.5074 | 0.3 | 2.676 | 2.309 | 2.775 | 2.201 | 98.1 | 70.6 |

## Timing constraints (ns)

Setup / hold of the data pin to the clock edge; pass criterion in docs/characterization.md. Rows: data slew; columns: clock slew (ns).

**typ_1p20V_25C: setup_rising D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.1069 | 0.2855 |
| 1.263 | 0.4993 | 0.914 |

**typ_1p20V_25C: setup_rising D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.1431 | -0.03513 |
| 1.263 | 0.4993 | 0.3879 |

**typ_1p20V_25C: hold_rising D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | -0.03791 | -0.1634 |
| 1.263 | -0.1634 | -0.777 |

**typ_1p20V_25C: hold_rising D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | -0.006875 | 0.1359 |
| 1.263 | -0.07787 | -0.2134 |

typ_1p20V_25C: minimum pulse width of CLK: high 0.2575 ns, low 0.1912 ns.

**slow_1p08V_125C: setup_rising D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.169 | 0.4351 |
| 1.263 | 0.6489 | 1.064 |

**slow_1p08V_125C: setup_rising D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | 0.231 | -0.03513 |
| 1.263 | 0.6703 | 0.463 |

**slow_1p08V_125C: hold_rising D -> CLK, rise_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | -0.05859 | -0.2489 |
| 1.263 | -0.2702 | -0.8898 |

**slow_1p08V_125C: hold_rising D -> CLK, fall_constraint**

| D slew \ CLK slew | 0.0186 | 1.263 |
|---|---|---|
| 0.0186 | -0.01205 | 0.1786 |
| 1.263 | -0.142 | -0.2134 |

slow_1p08V_125C: minimum pulse width of CLK: high 0.4013 ns, low 0.2686 ns.

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
