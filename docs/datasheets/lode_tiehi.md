# lode_tiehi

![layout of lode_tiehi](../../build/datasheets/lode_tiehi.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_tiehi.png`.*

Kind: tie. Area 15.12 um^2 (row height 6.30 um, width 2.4 um).
Function: `L_HI = 1`.

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| L_HI | output | - | - |
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| average | 45.46 | 10.38 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
