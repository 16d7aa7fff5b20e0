# Level shifters and isolation cell: measured results (issue 7)

Cells, circuits and layout: `docs/level_shifters.md`. All figures below were measured on the
kpex 2.5D RC netlists (`lodechain.extract.extract`, gated by the kit LVS) with ngspice and the kit
models; typ = tt, VDD 1.20 V, VDDH 3.30 V, 25 C; slow = ss, VDD 1.08 V, VDDH 3.00 V, 125 C.
Regenerate: `make ls-views` (tables below: `python -m lodechain.views.ls_char --report build/ls_char`).

## Cells, area, DRC, LVS

| cell | function | size (um) | area (um^2) | kit DRC | kit LVS |
|---|---|---|---|---|---|
| lode_lsup_1 | X = A, 1.2 V -> 3.3 V, drive 1 | 15.84 x 6.30 | 99.79 | clean | match |
| lode_lsup_2 | X = A, 1.2 V -> 3.3 V, drive 2 | 17.28 x 6.30 | 108.86 | clean | match |
| lode_lsdn_1 | X = A, 3.3 V -> 1.2 V, drive 1 | 5.28 x 6.30 | 33.26 | clean | match |
| lode_lsdn_2 | X = A, 3.3 V -> 1.2 V, drive 2 | 5.76 x 6.30 | 36.29 | clean | match |
| lode_iso | X = A & !ISO (1.2 V) | 4.32 x 6.30 | 27.22 | clean | match |

DRC: `lodechain.checks.kit.run_drc` = kit `run_drc.py --no_density` (main + extra rules), 0 items in the
lyrdb for each cell. LVS: `lodechain.checks.kit.run_lvs` = kit `run_lvs.py` against `cdl/<cell>.cdl`,
"Netlists match". Both in `tests/test_ls_layout.py`. The up-shifter's VDDH NWell spacing (`NW.b1`, 1.8 um)
is not checkable by the kit deck (its connectivity makes VDD, VDDH and VSS one net, see
`docs/level_shifters.md`); `shifters.hv_well_problems` checks it, neighbours included: no violation.

## Delays, transitions, input capacitance, static current

Report point: input slew 0.0966 ns (20-80 %), load 39 fF (kit table axes, index 1 and 2).
Static current: operating point, X open, per supply, for A = 0 and A = 1.

| cell | corner | tplh ns | tphl ns | tr ns | tf ns | A cap fF | I(VDD) A=0 / A=1 pA | I(VDDH) A=0 / A=1 pA |
|---|---|---|---|---|---|---|---|---|
| lode_lsup_1 | typ | 0.695 | 0.906 | 0.385 | 0.242 | 13.30 | 33.9 / 45.1 | 0.7 / 0.5 |
| lode_lsup_1 | slow | 1.651 | 1.851 | 0.651 | 0.370 | 12.77 | 123.1 / 435.9 | 54.9 / 39.2 |
| lode_lsup_2 | typ | 0.705 | 0.935 | 0.254 | 0.199 | 13.40 | 33.9 / 45.1 | 1.0 / 0.7 |
| lode_lsup_2 | slow | 1.777 | 1.913 | 0.468 | 0.307 | 12.85 | 123.1 / 435.9 | 79.0 / 47.8 |
| lode_lsdn_1 | typ | 0.182 | 0.382 | 0.169 | 0.143 | 7.87 | 66.3 / 34.0 | no VDDH pin |
| lode_lsdn_1 | slow | 0.281 | 0.586 | 0.262 | 0.235 | 7.55 | 443.7 / 131.2 | no VDDH pin |
| lode_lsdn_2 | typ | 0.141 | 0.413 | 0.094 | 0.110 | 7.88 | 132.6 / 67.9 | no VDDH pin |
| lode_lsdn_2 | slow | 0.213 | 0.633 | 0.144 | 0.178 | 7.55 | 883.9 / 254.1 | no VDDH pin |

The cross-coupled pair leaves no static path: the VDDH current is leakage only (0.5-79 pA). The damaged
copy with MP1's gate cut (extracted without the LVS gate) draws 85 uA from VDDH with A = 1 at typ (47 uA
at slow): the static-current test catches it.

`lode_iso` (typ / slow): A -> X rise 0.228 / 0.338 ns, fall 0.195 / 0.291 ns; ISO -> X (X falls when ISO
rises) 0.146 / 0.216 ns, X rise when ISO falls 0.184 / 0.271 ns; A 4.57 fF, ISO 6.22 fF (typ); leakage
87-180 pW (typ), 562-1308 pW (slow) over the four input states.

The up-shifters are slow for their load because their first stage runs on VDD: the pull-downs see only
1.08..1.32 V against a thick-oxide threshold, and the fall (A falls, X falls) waits for N1 to be pulled up
by the narrow keeper MP1. Drive 2 helps the output transition (0.25 vs 0.39 ns at typ) but not the delay
at this load: its larger output stage loads N1.

## Supply sweep (all switching)

Both edges switch and X settles within 1 % of each rail at every point of VDD {1.08, 1.20, 1.32} V x
VDDH {3.0, 3.3, 3.6} V, at typ and slow (tplh / tphl in ns at the report point):

| cell | corner | 1.08 / 3.0 | 1.08 / 3.3 | 1.08 / 3.6 | 1.2 / 3.0 | 1.2 / 3.3 | 1.2 / 3.6 | 1.32 / 3.0 | 1.32 / 3.3 | 1.32 / 3.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| lode_lsup_1 | typ | 1.01 / 1.17 | 1.16 / 1.25 | 1.33 / 1.37 | 0.66 / 0.92 | 0.69 / 0.91 | 0.75 / 0.91 | 0.54 / 0.84 | 0.54 / 0.80 | 0.55 / 0.77 |
| lode_lsup_1 | slow | 1.65 / 1.85 | 1.90 / 2.01 | 2.17 / 2.25 | 0.99 / 1.36 | 1.06 / 1.35 | 1.16 / 1.36 | 0.77 / 1.21 | 0.79 / 1.15 | 0.82 / 1.12 |
| lode_lsup_2 | typ | 1.08 / 1.21 | 1.26 / 1.28 | 1.46 / 1.43 | 0.63 / 0.96 | 0.70 / 0.94 | 0.79 / 0.94 | 0.47 / 0.88 | 0.50 / 0.83 | 0.54 / 0.80 |
| lode_lsup_2 | slow | 1.78 / 1.91 | 2.08 / 2.10 | 2.39 / 2.38 | 0.97 / 1.42 | 1.09 / 1.40 | 1.22 / 1.42 | 0.69 / 1.27 | 0.74 / 1.21 | 0.80 / 1.17 |
| lode_lsdn_1 | typ | 0.22 / 0.49 | 0.21 / 0.50 | 0.21 / 0.50 | 0.19 / 0.38 | 0.18 / 0.38 | 0.18 / 0.38 | 0.17 / 0.31 | 0.16 / 0.31 | 0.16 / 0.32 |
| lode_lsdn_1 | slow | 0.28 / 0.59 | 0.27 / 0.59 | 0.27 / 0.59 | 0.25 / 0.46 | 0.24 / 0.46 | 0.23 / 0.47 | 0.22 / 0.38 | 0.21 / 0.39 | 0.21 / 0.39 |
| lode_lsdn_2 | typ | 0.16 / 0.55 | 0.16 / 0.55 | 0.15 / 0.56 | 0.15 / 0.41 | 0.14 / 0.41 | 0.13 / 0.42 | 0.14 / 0.33 | 0.13 / 0.33 | 0.12 / 0.33 |
| lode_lsdn_2 | slow | 0.21 / 0.63 | 0.20 / 0.64 | 0.20 / 0.64 | 0.19 / 0.49 | 0.18 / 0.49 | 0.18 / 0.50 | 0.18 / 0.40 | 0.17 / 0.40 | 0.16 / 0.40 |

Worst case: lode_lsup_2 slow at VDD 1.08 V / VDDH 3.6 V, 2.39 / 2.38 ns.

Every model section (tt, ss, ff, sf, fs) at -40 C and 125 C, same supply grid, extracted cells
(`ls_char.model_corners`, `tests/test_ls_char.py::test_switches_at_every_model_corner`): points that switch
(both edges, X within 1 % of each rail) and the slowest tplh / tphl in ns (with its VDD / VDDH):

| cell | tt_-40C | tt_125C | ss_-40C | ss_125C | ff_-40C | ff_125C | sf_-40C | sf_125C | fs_-40C | fs_125C |
|---|---|---|---|---|---|---|---|---|---|---|
| lode_lsdn_1 | 9/9, 0.19 / 0.52 (1.08 / 3.6) | 9/9, 0.22 / 0.48 (1.08 / 3.6) | 9/9, 0.24 / 0.70 (1.08 / 3.6) | 9/9, 0.27 / 0.59 (1.08 / 3.6) | 9/9, 0.15 / 0.40 (1.08 / 3.6) | 9/9, 0.18 / 0.39 (1.08 / 3.6) | 9/9, 0.18 / 0.49 (1.08 / 3.6) | 9/9, 0.20 / 0.47 (1.08 / 3.6) | 9/9, 0.21 / 0.56 (1.08 / 3.6) | 9/9, 0.24 / 0.49 (1.08 / 3.6) |
| lode_lsdn_2 | 9/9, 0.14 / 0.59 (1.08 / 3.6) | 9/9, 0.17 / 0.51 (1.08 / 3.6) | 9/9, 0.17 / 0.80 (1.08 / 3.6) | 9/9, 0.20 / 0.64 (1.08 / 3.6) | 9/9, 0.11 / 0.45 (1.08 / 3.6) | 9/9, 0.14 / 0.42 (1.08 / 3.6) | 9/9, 0.13 / 0.54 (1.08 / 3.6) | 9/9, 0.16 / 0.49 (1.08 / 3.6) | 9/9, 0.14 / 0.65 (1.08 / 3.6) | 9/9, 0.17 / 0.54 (1.08 / 3.6) |
| lode_lsup_1 | 9/9, 1.10 / 1.13 (1.08 / 3.6) | 9/9, 1.49 / 1.60 (1.08 / 3.6) | 9/9, 1.73 / 1.70 (1.08 / 3.6) | 9/9, 2.17 / 2.25 (1.08 / 3.6) | 9/9, 0.74 / 0.82 (1.08 / 3.6) | 9/9, 1.05 / 1.19 (1.08 / 3.6) | 9/9, 1.74 / 1.70 (1.08 / 3.6) | 9/9, 2.05 / 2.15 (1.08 / 3.6) | 9/9, 0.82 / 0.92 (1.08 / 3.6) | 9/9, 1.16 / 1.32 (1.08 / 3.6) |
| lode_lsup_2 | 9/9, 1.21 / 1.17 (1.08 / 3.6) | 9/9, 1.64 / 1.67 (1.08 / 3.6) | 9/9, 1.90 / 1.78 (1.08 / 3.6) | 9/9, 2.39 / 2.38 (1.08 / 3.6) | 9/9, 0.81 / 0.84 (1.08 / 3.6) | 9/9, 1.15 / 1.25 (1.08 / 3.6) | 9/9, 1.91 / 1.78 (1.08 / 3.6) | 9/9, 2.27 / 2.29 (1.08 / 3.6) | 9/9, 0.87 / 0.94 (1.08 / 3.6) | 9/9, 1.25 / 1.38 (1.08 / 3.6) |

Every point of every section switches; the slowest is lode_lsup_2 at ss 125 C, VDD 1.08 V / VDDH 3.6 V
(2.39 / 2.38 ns, the slow corner's worst point). (Before layout, the schematic was swept the same way at the
extreme supply pairs.)

## Output swing

Stated margin: X within 1 % of its supply of each rail (`ls_char.SWING_MARGIN`), at the end of each
edge's window in every sweep point above and in DC (operating point, X open). Measured in DC: X(A=0) below
1 uV and X(A=1) = VDDH (up) or VDD (down) to the printed 4 digits at typ and slow. All sweep points pass.

## DC transfer

A swept 0 -> V_in and back (V_in = VDD for the up-shifters, VDDH for the down-shifters); threshold = A where X
crosses half its supply:

| cell | corner | V_in | VM rising V | VM falling V |
|---|---|---|---|---|
| lode_lsup_1 | typ | 1.2 | 0.667 | 0.588 |
| lode_lsup_1 | slow | 1.08 | 0.614 | 0.524 |
| lode_lsup_2 | typ | 1.2 | 0.667 | 0.588 |
| lode_lsup_2 | slow | 1.08 | 0.614 | 0.524 |
| lode_lsdn_1 | typ | 3.3 | 0.612 | 0.612 |
| lode_lsdn_1 | slow | 3 | 0.581 | 0.581 |
| lode_lsdn_2 | typ | 3.3 | 0.612 | 0.612 |
| lode_lsdn_2 | slow | 3 | 0.581 | 0.581 |

The up-shifter has 79-90 mV of hysteresis (its latch). The down-shifter's threshold sits at 0.58-0.61 V,
i.e. 18-20 % of the VDDH swing: its thick-oxide input inverter is supplied by VDD. Every transfer is
non-inverting, monotonic (within ngspice's RELTOL, 1e-3 of the swing) and rail to rail within 1 %.

## Duty-cycle distortion through an up/down pair

100 MHz, 50 % clock on A of lsup_d (VDD swing), X of lsdn_d loaded with 39 fF; high time of X minus high time
of A, third period:

| pair | corner | high in ns | high between (VDDH) ns | high out ns | DCD ps | DCD % of period |
|---|---|---|---|---|---|---|
| lode_lsup_1 -> lode_lsdn_1 | typ | 5.000 | 5.277 | 5.510 | 510 | 5.10 |
| lode_lsup_1 -> lode_lsdn_1 | slow | 5.000 | 5.328 | 5.706 | 706 | 7.06 |
| lode_lsup_2 -> lode_lsdn_2 | typ | 5.000 | 5.260 | 5.578 | 578 | 5.78 |
| lode_lsup_2 -> lode_lsdn_2 | slow | 5.000 | 5.208 | 5.707 | 707 | 7.07 |

Both halves stretch the high time: the up-shifter's fall is slower than its rise (weak keeper), and the
down-shifter's low threshold (0.6 V of a 3.3 V swing) is crossed early on the rising and late on the falling
edge of the 3.3 V signal. The test bounds DCD at 10 % of the period.

## Comparison with sky130's level shifters

Source: the published Liberty data of `google/skywater-pdk-libs-sky130_fd_sc_hvl`, files
`cells/lsbuflv2hv/sky130_fd_sc_hvl__lsbuflv2hv_1__tt_025C_3v30_lv1v80.lib.json` and
`cells/lsbufhv2lv/sky130_fd_sc_hvl__lsbufhv2lv_1__tt_025C_3v30_lv1v80.lib.json` (units from
`timing/sky130_fd_sc_hvl__common.lib.json`: ns, pF; `timing/sky130_fd_sc_hvl__tt_025C_3v30_lv1v80.lib.json`:
leakage in nW), found with the search tool. Their core side is 1.8 V (LVPWR), ours 1.2 V; their process,
devices and cell heights differ, so only orders of magnitude compare.

| quantity (tt, 25 C, 3.3 V) | sky130 lsbuflv2hv_1 (1.8 -> 3.3 V) | lode_lsup_1 (1.2 -> 3.3 V) |
|---|---|---|
| area | 85.96 um^2 | 99.79 um^2 |
| A capacitance | 2.49 fF | 13.30 fF |
| leakage | 0.00249 nW = 2.5 pW (cell_leakage_power) | 49.5 pW (cell_leakage_power: 47.4 pW from VDD + 2.1 pW from VDDH, mean of both states) |
| rise delay, slew 0.08782 ns, load 31.4 fF (sky130) / slew 0.0966 ns, load 39 fF (ours) | 1.508 ns | 0.695 ns |
| fall delay, same points | 0.648 ns | 0.906 ns |

| quantity (tt, 25 C, 3.3 V) | sky130 lsbufhv2lv_1 (3.3 -> 1.8 V) | lode_lsdn_1 (3.3 -> 1.2 V) |
|---|---|---|
| area | 66.42 um^2 | 33.26 um^2 |
| A capacitance | 2.05 fF | 7.87 fF |
| leakage | 0.0096 nW = 9.6 pW | 60.2 pW (cell_leakage_power, from VDD) |
| rise / fall delay, slew 0.072 ns, load 17.8 fF (sky130) | 0.570 / 0.577 ns | |
| rise / fall delay, slew 0.072 ns, load 58.7 fF (sky130) | 0.798 / 0.703 ns | |
| rise / fall delay, slew 0.0966 ns, load 39 fF (ours) | | 0.182 / 0.382 ns |

Our up-shifter takes about half sky130's time on the rise and slower on the fall at a similar point, with
a larger input capacitance (MN1 is a wide thick-oxide gate); our down-shifter is faster and half the area.
Our leakage at typ is 6-20 times sky130's published figures (different process and threshold voltages;
most of ours is the core inverter's, on VDD). No sky130 figure for duty-cycle
distortion or static current per supply was found, so none is compared.

## Abutment, stacked rows and the placement rule (generated nBuLay)

Kit DRC, clean: every registered cell (R0/MY) on both sides of each of the four level shifters (R0/MY),
rows N and MX sharing rails, rows filled with lode_fill_1 to one span (`tests/test_foundation_drc.py`,
`checks.arrays.ls_abutment_array`; lode_iso, which has no ThickGateOx, is also in the 1.2 V abutment array
with ragged row ends); the five cells, lode_inv_1 and lode_tap beside each of the five cells the same way
(`tests/test_ls_layout.py`); two full rows sharing VDD with the up-shifters 32 sites apart; a VDDH row as
`blocks/` makes it (two up-shifters from the row start, empty stretches and a tap, the row above full of
fillers). A model of the deck's nBuLay generation (NWell -1.495 / +0.495 um, NBL.a, NBL.b) is clean at
every relative offset of two up-shifters in stacked full rows. Found on the way and fixed: ThickGateOx of two
down-shifters across an edge or a shared rail was 0.69 / 0.84 um apart (`TGO.e` 0.86): HV ThickGateOx now
keeps `TGO.e`/2 from every cell edge; the island's core NWell under the VDD strip had the core frame's
0.39 um, which made diagonal nBuLay blocks 1 um apart between stacked rows (`NBL.b`): it now starts at
y = 4.59 um.

One case remains that no single-row cell can fix (placement rule, `docs/template.md`): the row sharing VDD
with an up-shifter must not end or start within 3 um outside an island edge while the up-shifter's row
goes on. Measured with the model at every site from 10 sites left to 10 sites right of the cell (R0, fill
row): failing row starts x = -0.48 .. 1.44 um, failing row ends x = W .. W + 1.92 um for both drives
(island x = 2.08 .. W - 0.315 um); the kit DRC reports `NBL.a` for a row ending 1.44 um right of
lode_lsup_1. Clean in the model (R0 and MY): the up-shifter's own row ending at either edge or empty beside
it, and both rows ending together at its edge.

## Independent bench and the regenerated Liberty (issue 12)

`tests/bench/shifters.py` re-measures every entry type of both level-shifter Liberty files on the same kpex
netlists with code apart from the characterizer (`docs/level_shifters.md`, "Independent bench"): on the
files committed before it, 6 differences at typ and 23 at slow (lode_lsup_1 slow cell_fall at 0.0186 ns /
0.001 pF 1.161 ns for 1.542 ns; its VDDH fall_power there 0.112 pJ for 0.305 pJ; the up-shifters' VDDH
leakage in state A 7x high at typ; ...). Four root causes in `lodechain/views/ls_char.py` (windows settled
on X only; static current from ringing point values at the window edges; the load's charge as a full
swing; a 1 TOhm resistor on X in the DC states) are fixed and described with before/after numbers in
`docs/level_shifters.md`, "Characterization fixes". On the regenerated files (`make ls-views`) the bench
finds no difference for any of the five cells at typ or slow (`tests/test_bench_shifters.py`, with nine
damaged copies that it rejects). The tables above come from the regenerated run; what changed in them: the
VDD static current in state A of the down-shifters (1.1-1.2 pA less: the resistor), the VDDH static current
in state A of the up-shifters (3.0-3.3 pA less), the slow up-shifters' tphl / tf / A cap in the 3rd-4th
digit, three supply-sweep delays by 0.01 ns.
Verilog models with `specify` for the five cells: `views/verilog/lode_ls.v` (`tests/test_ls_verilog.py`).

## Wall times (this machine: 8 cores shared with other sessions, load average 3-10 during the runs)

All pinned to 2 cores (`taskset -c 4,5`), 16 Dec 2026:

| step | wall time |
|---|---|
| `python -m lodechain.views.ls_char --gds build/hls/gds --out build/hls/ls_char --jobs 2`: extraction of the 5 cells | 58 s |
| the same: 154 ngspice jobs (7x7 tables per arc, DC, sweeps, the 10 model-section grids, transfer, DCD), 2 workers | 256 s |
| `pytest tests/test_ls_layout.py` (28 tests; two kit DRC runs in parallel, kit LVS of the five cells) | 180 s (CPU 238 s) |
| `pytest tests/test_ls_char.py tests/test_ls_liberty.py` (59 tests) | 269 s (CPU 466 s) |
| `pytest tests/test_foundation_drc.py` (5 tests; kit DRC of the lone array 95 s, the 1.2 V abutment array 629 s and the level-shifter array 959 s, in parallel) | 1062 s (CPU 1405 s) |

Issue 12 (`taskset -c 2,3`, the extraction cache already filled):

| step | wall time |
|---|---|
| `make ls-views` (154 ngspice jobs, 2 workers; Liberty, Verilog, report tables) | 139 s (CPU 264 s) |
| `pytest tests/test_bench_shifters.py` (10 cell-corners measured, 20 tests) | 37.7 s (CPU 65 s) |
| `pytest tests/test_ls_char.py tests/test_ls_liberty.py` (59 tests) | 86 s (CPU 130 s) |
| `pytest tests/test_ls_verilog.py` (7 tests) | 0.5 s |
