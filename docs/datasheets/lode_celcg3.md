# lode_celcg3

![layout of lode_celcg3](../../build/datasheets/lode_celcg3.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_celcg3.png`.*

Kind: celem. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L L L : - : H, L L H L : - : N, L H L L : - : N, L H H L : - : N, H L L L : - : N, H L H L : - : N, H H L L : - : N, H H H L : - : L, - - - H : - : N`; `Y = IQ`, not driven (three-state) while `CLK`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.64 | 2.51 |
| B | input | 2.85 | 2.72 |
| C | input | 3.01 | 2.87 |
| CLK | input | 5.86 | 5.6 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C&!CLK | 95.79 | 160.5 |
| !A&!B&!C&CLK | 95.71 | 490.8 |
| !A&!B&C&!CLK | 80.25 | 164.4 |
| !A&!B&C&CLK | 81.42 | 488.9 |
| !A&B&!C&!CLK | 69.07 | 162.7 |
| !A&B&!C&CLK | 79 | 489.1 |
| !A&B&C&!CLK | 62.45 | 205.6 |
| !A&B&C&CLK | 68.08 | 491.6 |
| A&!B&!C&!CLK | 57.6 | 163.8 |
| A&!B&!C&CLK | 69.18 | 489.9 |
| A&!B&C&!CLK | 54.75 | 205.6 |
| A&!B&C&CLK | 65.62 | 492.7 |
| A&B&!C&!CLK | 49.4 | 206.1 |
| A&B&!C&CLK | 61.36 | 493.9 |
| A&B&C&!CLK | 60.75 | 400.8 |
| A&B&C&CLK | 58.09 | 531.7 |
| average | 69.28 | 352.4 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1229 | 0.1051 | 0.09772 | 0.06464 | 6.61 | 1.16 |
| 0.0966 | 0.0234 | 0.5561 | 0.4099 | 0.6365 | 0.4234 | 6.68 | 0.914 |
| 0.3294 | 0.0648 | 1.337 | 0.9736 | 1.63 | 1.084 | 6.69 | 0.84 |
| 2.5074 | 0.3 | 5.87 | 4.357 | 7.268 | 4.832 | 6.79 | 0.778 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1279 | 0.1057 | 0.09918 | 0.06597 | 6.1 | 1.53 |
| 0.0966 | 0.0234 | 0.5603 | 0.4112 | 0.6379 | 0.4248 | 6.22 | 1.39 |
| 0.3294 | 0.0648 | 1.348 | 0.9815 | 1.631 | 1.085 | 6.21 | 1.37 |
| 2.5074 | 0.3 | 5.99 | 4.453 | 7.27 | 4.833 | 6.3 | 1.35 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1331 | 0.1051 | 0.09822 | 0.06516 | 5.78 | 1.92 |
| 0.0966 | 0.0234 | 0.5623 | 0.4103 | 0.6363 | 0.4234 | 5.84 | 1.84 |
| 0.3294 | 0.0648 | 1.36 | 0.9893 | 1.629 | 1.083 | 5.83 | 1.82 |
| 2.5074 | 0.3 | 6.115 | 4.551 | 7.267 | 4.831 | 5.89 | 1.83 |

**typ_1p20V_25C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07468 | 0.07496 | 0.09324 | 0.06453 | 10.5 | 9.71 |
| 0.0966 | 0.0234 | 0.4955 | 0.3829 | 0.6372 | 0.4238 | 10.4 | 9.57 |
| 0.3294 | 0.0648 | 1.294 | 0.9252 | 1.63 | 1.084 | 11 | 10.1 |
| 2.5074 | 0.3 | 6.088 | 3.889 | 7.268 | 4.829 | 19.9 | 19 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.193 | 0.1709 | 0.15 | 0.1069 | 5.24 | 1.08 |
| 0.0966 | 0.0234 | 0.8602 | 0.6673 | 0.9898 | 0.7052 | 5.07 | 0.823 |
| 0.3294 | 0.0648 | 2.087 | 1.584 | 2.537 | 1.807 | 5.41 | 0.846 |
| 2.5074 | 0.3 | 9.108 | 6.974 | 11.32 | 8.054 | 5.53 | 0.747 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1994 | 0.1707 | 0.1524 | 0.1091 | 4.9 | 1.33 |
| 0.0966 | 0.0234 | 0.8645 | 0.6677 | 0.9922 | 0.7076 | 4.74 | 1.17 |
| 0.3294 | 0.0648 | 2.094 | 1.588 | 2.539 | 1.809 | 5.04 | 1.19 |
| 2.5074 | 0.3 | 9.208 | 7.054 | 11.32 | 8.057 | 5.18 | 1.13 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.2052 | 0.169 | 0.1508 | 0.1077 | 4.67 | 1.59 |
| 0.0966 | 0.0234 | 0.867 | 0.665 | 0.9895 | 0.7052 | 4.49 | 1.5 |
| 0.3294 | 0.0648 | 2.098 | 1.59 | 2.536 | 1.806 | 4.7 | 1.48 |
| 2.5074 | 0.3 | 9.311 | 7.135 | 11.32 | 8.054 | 4.79 | 1.51 |

**slow_1p08V_125C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1213 | 0.1251 | 0.1464 | 0.107 | 8.42 | 7.94 |
| 0.0966 | 0.0234 | 0.7702 | 0.6271 | 0.9913 | 0.7062 | 8.26 | 7.67 |
| 0.3294 | 0.0648 | 1.993 | 1.535 | 2.538 | 1.807 | 8.78 | 8 |
| 2.5074 | 0.3 | 9.229 | 6.512 | 11.32 | 8.056 | 12.3 | 11.4 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
