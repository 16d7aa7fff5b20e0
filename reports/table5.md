# Table 5 at 1.2 V: delay, power, area, DPAP

In the form of Table 5 of `refs/000_5c9153c56959bcdb.txt` (lines 235-265, Eq. (1)); our cells in IHP SG13G2 at typ (mos_tt, 1.20 V, 25 C), all four from the same bench on layout-extracted netlists (kit LVS + kpex 2.5D RC). How each column is measured: `lodechain/char/table5.py`, `lodechain/char/latchbench.py`.

Regenerate: `python -m lodechain.char.table5 --out reports/table5.md` (writes this file).

| Latch | Delay (ps) | Power (uW) | Area, layout (um^2) | Area, Eq. (1) (um^2) | DPAP, layout (ps*uW*um^2) | DPAP, Eq. (1) (ps*uW*um^2) |
|---|---|---|---|---|---|---|
| Reference (Fig. 8) | 34.67 | 12.796 | 42.34 | 0.967 | 18782.8 | 429.108 |
| kit sg13g2_dlhq_1 | 195.32 | 16.063 | 30.84 | 1.746 | 96775.2 | 5477.741 |
| LCDNUT | 42.04 | 34.553 | 133.06 | 3.708 | 193287.4 | 5385.947 |
| LCTNUT | 45.78 | 39.420 | 160.27 | 4.191 | 289212.4 | 7563.061 |

Details (same runs):

| Latch | devices | D->Q rise (ps) | D->Q fall (ps) | P dyn cell (uW) | P static cell (nW) | P dyn via D/CLK drivers (uW) | P static drivers (nW) | cell only (uW) | bench (s) |
|---|---|---|---|---|---|---|---|---|---|
| Reference (Fig. 8) | 10 | 36.04 | 33.31 | 7.085 | 0.144 | 18.506 | 0.205 | 3.543 | 72 |
| kit sg13g2_dlhq_1 | 18 | 210.48 | 180.17 | 21.123 | 0.335 | 11.003 | 0.213 | 10.562 | 94 |
| LCDNUT | 44 | 40.51 | 43.57 | 28.220 | 0.475 | 40.885 | 0.206 | 14.110 | 187 |
| LCTNUT | 50 | 44.51 | 47.04 | 31.159 | 0.533 | 47.680 | 0.206 | 15.580 | 208 |

Bench: D and CLK (the kit cell's GATE) are driven by kit `sg13g2_buf_1` cells from 50 ps ramps; Q drives one kit `sg13g2_inv_1` (driver and load subcircuits: the kit's transistor-level spice); dynamic window 4 x 2 ns; static power from DC points in hold (CLK swept from 1 to 0 with D = the stored value, both values averaged). Bench (s): extraction + simulation wall time of the row. Power = cell supply + driver supply (the driver part is the charge the cell takes through D and CLK; the driver buffers' own leakage is in it and is the same for every row), each the mean of dynamic and static power. Our latches pass D to Q through a transmission gate (TG5), so Q's load is charged from D's driver; the kit latch drives Q from its own output stage. Devices: count in the CDL incl. each cell's clock inverter(s) (for LCTNUT the paper's 48 plus our NCK inverter).
