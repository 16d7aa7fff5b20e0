# lode_fill_8

![layout of lode_fill_8](../../build/datasheets/lode_fill_8.png)

*Layout picture generated at build time (`make views`) into `build/datasheets/lode_fill_8.png`.*

Kind: fill. Area 24.192 um^2 (row height 6.30 um, width 3.84 um).

## Pins

| pin | direction | C typ_1p20V_25C (fF) | C slow_1p08V_125C (fF) |
|---|---|---|---|
| VDD | power | - | - |
| VSS | ground | - | - |

## Leakage (pW)

| state | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| average | 0 | 0 |

Source: the committed Liberty files `views/lib/lode_typ_1p20V_25C.lib`, `views/lib/lode_slow_1p08V_125C.lib`.
