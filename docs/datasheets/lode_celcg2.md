# lode_celcg2

![layout of lode_celcg2](../../build/datasheets/lode_celcg2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_celcg2.png`.*

Kind: celem. Area 27.216 um^2 (row height 6.30 um, width 4.32 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L L : - : H, L H L : - : N, H L L : - : N, H H L : - : L, - - H : - : N`; `Y = IQ`, not driven (three-state) while `CLK`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.68 | 2.55 |
| B | input | 3.04 | 2.9 |
| CLK | input | 6.34 | 6.08 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!CLK&Y | 83.47 | 164.2 |
| !A&!B&CLK&!Y | 119.6 | 789.4 |
| !A&!B&CLK&Y | 80.76 | 478.6 |
| !A&B&!CLK&!Y | 100.9 | 548.9 |
| !A&B&!CLK&Y | 53.99 | 136.9 |
| !A&B&CLK&!Y | 77.69 | 633.5 |
| !A&B&CLK&Y | 67.43 | 474.7 |
| A&!B&!CLK&!Y | 86.91 | 663.9 |
| A&!B&!CLK&Y | 40.66 | 133 |
| A&!B&CLK&!Y | 67.12 | 636.1 |
| A&!B&CLK&Y | 60.37 | 472.9 |
| A&B&!CLK&!Y | 64.76 | 423.2 |
| A&B&CLK&!Y | 60.08 | 604.6 |
| A&B&CLK&Y | 54.09 | 470.8 |
| average | 72.71 | 473.6 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09583 | 0.07308 | 0.07024 | 0.04825 | 6.29 | 1.07 |
| 0.0966 | 0.0234 | 0.4185 | 0.3086 | 0.474 | 0.3211 | 6.11 | 0.826 |
| 0.3294 | 0.0648 | 1.021 | 0.7591 | 1.219 | 0.824 | 6.08 | 0.768 |
| 2.5074 | 0.3 | 4.619 | 3.566 | 5.45 | 3.684 | 6.07 | 0.733 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1017 | 0.07808 | 0.07051 | 0.04851 | 6.05 | 1.82 |
| 0.0966 | 0.0234 | 0.4266 | 0.3166 | 0.474 | 0.3211 | 6 | 1.82 |
| 0.3294 | 0.0648 | 1.041 | 0.7781 | 1.219 | 0.824 | 6 | 1.84 |
| 2.5074 | 0.3 | 4.78 | 3.694 | 5.451 | 3.681 | 6.1 | 1.87 |

**typ_1p20V_25C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.07085 | 0.08001 | 0.06884 | 0.04843 | 10.8 | 9.97 |
| 0.0966 | 0.0234 | 0.394 | 0.3188 | 0.4745 | 0.3214 | 10.4 | 9.56 |
| 0.3294 | 0.0648 | 1.014 | 0.74 | 1.22 | 0.8243 | 11 | 10.1 |
| 2.5074 | 0.3 | 4.819 | 3.023 | 5.452 | 3.676 | 19.6 | 18.9 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1455 | 0.1163 | 0.1081 | 0.0797 | 4.89 | 0.98 |
| 0.0966 | 0.0234 | 0.6439 | 0.4968 | 0.7371 | 0.5346 | 4.72 | 0.768 |
| 0.3294 | 0.0648 | 1.572 | 1.215 | 1.898 | 1.372 | 4.72 | 0.713 |
| 2.5074 | 0.3 | 7.029 | 5.551 | 8.485 | 6.13 | 4.73 | 0.751 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1532 | 0.1232 | 0.1086 | 0.08007 | 4.7 | 1.49 |
| 0.0966 | 0.0234 | 0.654 | 0.5078 | 0.7372 | 0.5348 | 4.63 | 1.48 |
| 0.3294 | 0.0648 | 1.59 | 1.233 | 1.897 | 1.373 | 4.7 | 1.5 |
| 2.5074 | 0.3 | 7.172 | 5.665 | 8.485 | 6.129 | 4.76 | 1.56 |

**slow_1p08V_125C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1094 | 0.128 | 0.1069 | 0.08004 | 8.8 | 8.17 |
| 0.0966 | 0.0234 | 0.6048 | 0.5137 | 0.7381 | 0.5352 | 8.35 | 7.7 |
| 0.3294 | 0.0648 | 1.543 | 1.215 | 1.898 | 1.373 | 8.29 | 7.78 |
| 2.5074 | 0.3 | 7.172 | 5.029 | 8.486 | 6.131 | 11.8 | 11 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
