# lode_celcg2

![layout of lode_celcg2](../../build/datasheets/lode_celcg2.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_celcg2.png`.*

Kind: celem. Area 27.216 um^2 (row height 6.30 um, width 4.32 um).
Function (Liberty `statetable`, inputs : current : next of the internal node IQ): `L L L : - : H, L H L : - : N, H L L : - : N, H H L : - : L, - - H : - : N`; `Y = IQ`, not driven (three-state) while `CLK`.
N = no change: the output is then not driven and keeps its value as charge (no keeper); retention times in docs/characterization.md.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 2.66 | 2.54 |
| B | input | 3.01 | 2.88 |
| CLK | input | 5.83 | 5.58 |
| Y | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| !A&!B&!CLK | 83.47 | 164.2 |
| !A&!B&CLK | 82.79 | 490.1 |
| !A&B&!CLK | 69.89 | 206.5 |
| !A&B&CLK | 68.1 | 492.8 |
| A&!B&!CLK | 58.14 | 207 |
| A&!B&CLK | 66.61 | 493.9 |
| A&B&!CLK | 64.76 | 423.2 |
| A&B&CLK | 59.54 | 533.9 |
| average | 69.16 | 376.5 |

## Timing and energy

Delay 50 %-50 %, transition 20 %-80 % (ns); internal energy per output edge (fJ). Input slew (ns) / load (pF) at the points shown.

**typ_1p20V_25C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.08366 | 0.07031 | 0.07016 | 0.04812 | 5.66 | 0.954 |
| 0.0966 | 0.0234 | 0.4101 | 0.3077 | 0.474 | 0.3211 | 5.7 | 0.796 |
| 0.3294 | 0.0648 | 1.012 | 0.7587 | 1.219 | 0.824 | 5.73 | 0.738 |
| 2.5074 | 0.3 | 4.613 | 3.566 | 5.45 | 3.684 | 5.8 | 0.703 |

**typ_1p20V_25C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.09621 | 0.07675 | 0.07043 | 0.04836 | 5.71 | 1.78 |
| 0.0966 | 0.0234 | 0.4224 | 0.3155 | 0.474 | 0.3212 | 5.8 | 1.83 |
| 0.3294 | 0.0648 | 1.037 | 0.7775 | 1.219 | 0.824 | 5.84 | 1.84 |
| 2.5074 | 0.3 | 4.777 | 3.693 | 5.45 | 3.68 | 5.94 | 1.87 |

**typ_1p20V_25C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.05781 | 0.06285 | 0.06473 | 0.04894 | 10.4 | 9.59 |
| 0.0966 | 0.0234 | 0.3795 | 0.3036 | 0.4743 | 0.3213 | 10.3 | 9.52 |
| 0.3294 | 0.0648 | 0.9985 | 0.7257 | 1.219 | 0.8242 | 10.9 | 10.1 |
| 2.5074 | 0.3 | 4.803 | 3.009 | 5.45 | 3.676 | 19.8 | 19 |

**slow_1p08V_125C: A -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1262 | 0.1126 | 0.1081 | 0.07962 | 4.35 | 0.88 |
| 0.0966 | 0.0234 | 0.6326 | 0.4958 | 0.7371 | 0.5346 | 4.44 | 0.746 |
| 0.3294 | 0.0648 | 1.559 | 1.214 | 1.897 | 1.372 | 4.42 | 0.693 |
| 2.5074 | 0.3 | 6.975 | 5.552 | 8.484 | 6.129 | 4.44 | 0.656 |

**slow_1p08V_125C: B -> Y** (negative_unate)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.1444 | 0.1213 | 0.1085 | 0.07996 | 4.37 | 1.44 |
| 0.0966 | 0.0234 | 0.6481 | 0.5054 | 0.7372 | 0.5348 | 4.52 | 1.48 |
| 0.3294 | 0.0648 | 1.583 | 1.232 | 1.897 | 1.373 | 4.52 | 1.5 |
| 2.5074 | 0.3 | 7.12 | 5.665 | 8.484 | 6.129 | 4.54 | 1.53 |

**slow_1p08V_125C: CLK -> Y** (negative_unate, three_state_enable)

| slew | load | cell_rise | cell_fall | rise_tran | fall_tran | E rise | E fall |
|---|---|---|---|---|---|---|---|
| 0.0186 | 0.001 | 0.0922 | 0.1024 | 0.102 | 0.08019 | 8.42 | 7.85 |
| 0.0966 | 0.0234 | 0.5839 | 0.4908 | 0.7378 | 0.535 | 8.17 | 7.62 |
| 0.3294 | 0.0648 | 1.519 | 1.193 | 1.898 | 1.373 | 8.28 | 7.76 |
| 2.5074 | 0.3 | 7.115 | 5.005 | 8.485 | 6.129 | 11.5 | 11 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
