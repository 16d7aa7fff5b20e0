# lode_celcg3

![layout of lode_celcg3](../../build/datasheets/lode_celcg3.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_celcg3.png`.*

Kind: celem. Area 30.24 um^2 (row height 6.30 um, width 4.8 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L L L : - : H, L L H L : - : N, L H L L : - : N, L H H L : - : N, H L L L : - : N, H L H L : - : N, H H L L : - : N, H H H L : - : L, - - - H : - : N`; `Y = IQ`, not driven (three-state) while `CLK`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.67 | 2.54 |
| B | input | 2.93 | 2.82 |
| C | input | 3.07 | 2.94 |
| CLK | input | 6.39 | 6.13 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!C&!CLK&Y | 95.79 | 160.5 |
| !A&!B&!C&CLK&!Y | 133 | 793.4 |
| !A&!B&!C&CLK&Y | 94.1 | 482.5 |
| !A&!B&C&!CLK&!Y | 114.3 | 552.8 |
| !A&!B&C&!CLK&Y | 67.33 | 140.8 |
| !A&!B&C&CLK&!Y | 91.02 | 637.4 |
| !A&!B&C&CLK&Y | 80.76 | 478.6 |
| !A&B&!C&!CLK&!Y | 100.2 | 667.8 |
| !A&B&!C&!CLK&Y | 53.99 | 136.9 |
| !A&B&!C&CLK&!Y | 80.45 | 640 |
| !A&B&!C&CLK&Y | 73.71 | 476.8 |
| !A&B&C&!CLK&!Y | 78.1 | 427.2 |
| !A&B&C&!CLK&Y | 53.99 | 136.9 |
| !A&B&C&CLK&!Y | 73.41 | 608.5 |
| !A&B&C&CLK&Y | 67.43 | 474.7 |
| A&!B&!C&!CLK&!Y | 86.54 | 780.6 |
| A&!B&!C&!CLK&Y | 40.66 | 133 |
| A&!B&!C&CLK&!Y | 69.25 | 642.3 |
| A&!B&!C&CLK&Y | 65.34 | 475.1 |
| A&!B&C&!CLK&!Y | 67.85 | 429.2 |
| A&!B&C&!CLK&Y | 46.94 | 135.1 |
| A&!B&C&CLK&!Y | 66.28 | 608.4 |
| A&!B&C&CLK&Y | 62.21 | 473.6 |
| A&B&!C&!CLK&!Y | 64.72 | 547.6 |
| A&B&!C&!CLK&Y | 40.66 | 133 |
| A&B&!C&CLK&!Y | 61.4 | 613.1 |
| A&B&!C&CLK&Y | 58.17 | 472.4 |
| A&B&C&!CLK&!Y | 60.75 | 400.8 |
| A&B&C&CLK&!Y | 58.34 | 595.9 |
| A&B&C&CLK&Y | 54.09 | 470.8 |
| average | 72.03 | 457.5 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1597 | 0.1171 | 0.09799 | 0.06494 | 7.84 | 1.4 |
| 0.0966 | 0.0234 | 0.5856 | 0.4214 | 0.6368 | 0.4235 | 7.47 | 0.935 |
| 0.3294 | 0.0648 | 1.367 | 0.9846 | 1.63 | 1.084 | 7.5 | 0.84 |
| 2.5074 | 0.3 | 5.903 | 4.368 | 7.269 | 4.832 | 7.52 | 0.766 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1559 | 0.1148 | 0.09907 | 0.06611 | 7.05 | 1.67 |
| 0.0966 | 0.0234 | 0.5842 | 0.4207 | 0.6379 | 0.4248 | 6.75 | 1.48 |
| 0.3294 | 0.0648 | 1.373 | 0.991 | 1.631 | 1.085 | 6.8 | 1.46 |
| 2.5074 | 0.3 | 6.019 | 4.463 | 7.271 | 4.833 | 6.94 | 1.44 |

**typ_1p20V_25C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.155 | 0.1164 | 0.09854 | 0.06553 | 6.52 | 2.09 |
| 0.0966 | 0.0234 | 0.5835 | 0.4237 | 0.6364 | 0.4234 | 6.08 | 1.91 |
| 0.3294 | 0.0648 | 1.38 | 1.003 | 1.63 | 1.083 | 6.14 | 1.87 |
| 2.5074 | 0.3 | 6.141 | 4.565 | 7.269 | 4.831 | 6.21 | 1.87 |

**typ_1p20V_25C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1071 | 0.1076 | 0.09909 | 0.06546 | 11.3 | 10.2 |
| 0.0966 | 0.0234 | 0.5352 | 0.4174 | 0.6376 | 0.4241 | 10.8 | 9.65 |
| 0.3294 | 0.0648 | 1.334 | 0.9589 | 1.631 | 1.084 | 11.4 | 10.2 |
| 2.5074 | 0.3 | 6.134 | 3.922 | 7.27 | 4.83 | 20.1 | 19 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.2408 | 0.1869 | 0.1505 | 0.1073 | 6.01 | 1.22 |
| 0.0966 | 0.0234 | 0.904 | 0.6847 | 0.9904 | 0.7056 | 5.78 | 0.833 |
| 0.3294 | 0.0648 | 2.122 | 1.601 | 2.537 | 1.806 | 5.84 | 0.71 |
| 2.5074 | 0.3 | 9.138 | 6.991 | 11.32 | 8.054 | 5.88 | 0.733 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.2345 | 0.1827 | 0.1522 | 0.1091 | 5.41 | 1.43 |
| 0.0966 | 0.0234 | 0.8999 | 0.6824 | 0.9923 | 0.7076 | 5.29 | 1.24 |
| 0.3294 | 0.0648 | 2.123 | 1.603 | 2.539 | 1.809 | 5.36 | 1.2 |
| 2.5074 | 0.3 | 9.234 | 7.07 | 11.32 | 8.056 | 5.35 | 1.25 |

**slow_1p08V_125C: C -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.234 | 0.1859 | 0.1512 | 0.1081 | 5.04 | 1.73 |
| 0.0966 | 0.0234 | 0.898 | 0.6857 | 0.9899 | 0.7056 | 4.8 | 1.55 |
| 0.3294 | 0.0648 | 2.125 | 1.612 | 2.537 | 1.806 | 4.81 | 1.57 |
| 2.5074 | 0.3 | 9.336 | 7.156 | 11.32 | 8.053 | 4.9 | 1.56 |

**slow_1p08V_125C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1683 | 0.1741 | 0.1522 | 0.1083 | 9.5 | 8.38 |
| 0.0966 | 0.0234 | 0.8246 | 0.6768 | 0.9921 | 0.7068 | 8.95 | 7.75 |
| 0.3294 | 0.0648 | 2.051 | 1.581 | 2.539 | 1.808 | 8.9 | 7.54 |
| 2.5074 | 0.3 | 9.287 | 6.546 | 11.32 | 8.055 | 12.4 | 11 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
