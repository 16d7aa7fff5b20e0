# C-elements, LCDNUT / LCTNUT latches, the LCTNUT flip-flop and the reference latch (schematics)

## For the latch LAYOUT helper: device list per cell (the CDL is frozen)

The CDL files `cdl/lode_{cel2,cel3,celcg2,celcg3,lcdnut,lctnut,dlatch_ref,dff_lctnut}.cdl` are the
source of truth; the tables below are a copy for convenience. All devices are `sg13_lv_nmos` /
`sg13_lv_pmos`, L = 0.13 um, ng=1, m=1 unless stated; bulk is VSS (N) / VDD (P). Series stacks are
listed rail first, so the internal stack nets (`xp*`, `xn*`, `y*`) fix the order of the devices in
each stack — LVS compares that order. Every latch takes **CLK only** and makes NCK with its own
inverter (MPCK/MNCK). Internal nets that must carry labels in the layout (issue 5, for extraction):
I1..I8 and Q (LCDNUT), I1..I10 and Q (LCTNUT), MI1..MI10, MQ, SI1..SI10, Q (flip-flop), Q, QB
(reference latch). Any change to this CDL will be announced here first.

### lode_cel2  (pins: A B Y VDD VSS; 4 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPA | P | ya | A | VDD | 0.74 |
| MPB | P | Y | B | ya | 0.74 |
| MNB | N | Y | B | yb | 0.50 |
| MNA | N | yb | A | VSS | 0.50 |

### lode_cel3  (pins: A B C Y VDD VSS; 6 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPA | P | ya | A | VDD | 0.74 |
| MPB | P | yb | B | ya | 0.74 |
| MPC | P | Y | C | yb | 0.74 |
| MNC | N | Y | C | yc | 0.50 |
| MNB | N | yc | B | yd | 0.50 |
| MNA | N | yd | A | VSS | 0.50 |

### lode_celcg2  (pins: A B CLK Y VDD VSS; 8 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPCK | P | NCK | CLK | VDD | 1.12 |
| MNCK | N | NCK | CLK | VSS | 0.74 |
| MPA | P | ya | A | VDD | 0.74 |
| MPB | P | yc | B | ya | 0.74 |
| MPC | P | Y | CLK | yc | 0.74 |
| MNC | N | Y | NCK | yd | 0.50 |
| MNB | N | yd | B | yb | 0.50 |
| MNA | N | yb | A | VSS | 0.50 |

### lode_celcg3  (pins: A B C CLK Y VDD VSS; 10 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPCK | P | NCK | CLK | VDD | 1.12 |
| MNCK | N | NCK | CLK | VSS | 0.74 |
| MPA | P | ya | A | VDD | 0.74 |
| MPB | P | yb | B | ya | 0.74 |
| MPD | P | yc | C | yb | 0.74 |
| MPC | P | Y | CLK | yc | 0.74 |
| MNC | N | Y | NCK | yf | 0.50 |
| MND | N | yf | C | ye | 0.50 |
| MNB | N | ye | B | yd | 0.50 |
| MNA | N | yd | A | VSS | 0.50 |

### lode_lcdnut  (pins: D CLK Q VDD VSS; 44 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPCK | P | NCK | CLK | VDD | 1.12 |
| MNCK | N | NCK | CLK | VSS | 0.74 |
| MPI1 | P | I2 | I1 | VDD | 0.74 |
| MNI1 | N | I2 | I3 | VSS | 0.50 |
| MPI2 | P | I4 | I3 | VDD | 0.74 |
| MNI2 | N | I4 | I5 | VSS | 0.50 |
| MPI3 | P | I6 | I5 | VDD | 0.74 |
| MNI3 | N | I6 | I7 | VSS | 0.50 |
| MPI4 | P | I8 | I7 | VDD | 0.74 |
| MNI4 | N | I8 | I1 | VSS | 0.50 |
| MPG1 | P | xp1 | I8 | VDD | 0.74 |
| MPC1 | P | I1 | CLK | xp1 | 0.74 |
| MNC1 | N | I1 | NCK | xn1 | 0.50 |
| MNG1 | N | xn1 | I2 | VSS | 0.50 |
| MPG2 | P | xp2 | I2 | VDD | 0.74 |
| MPC2 | P | I3 | CLK | xp2 | 0.74 |
| MNC2 | N | I3 | NCK | xn2 | 0.50 |
| MNG2 | N | xn2 | I4 | VSS | 0.50 |
| MPG3 | P | xp3 | I4 | VDD | 0.74 |
| MPC3 | P | I5 | CLK | xp3 | 0.74 |
| MNC3 | N | I5 | NCK | xn3 | 0.50 |
| MNG3 | N | xn3 | I6 | VSS | 0.50 |
| MPG4 | P | xp4 | I6 | VDD | 0.74 |
| MPC4 | P | I7 | CLK | xp4 | 0.74 |
| MNC4 | N | I7 | NCK | xn4 | 0.50 |
| MNG4 | N | xn4 | I8 | VSS | 0.50 |
| MNT1 | N | I1 | CLK | D | 0.50 |
| MPT1 | P | I1 | NCK | D | 0.74 |
| MNT2 | N | I3 | CLK | D | 0.50 |
| MPT2 | P | I3 | NCK | D | 0.74 |
| MNT3 | N | I5 | CLK | D | 0.50 |
| MPT3 | P | I5 | NCK | D | 0.74 |
| MNT4 | N | I7 | CLK | D | 0.50 |
| MPT4 | P | I7 | NCK | D | 0.74 |
| MNT5 | N | Q | CLK | D | 0.74 |
| MPT5 | P | Q | NCK | D | 1.12 |
| MPA3 | P | ya3 | I4 | VDD | 0.74 |
| MPB3 | P | yb3 | I6 | ya3 | 0.74 |
| MPD3 | P | yc3 | I8 | yb3 | 0.74 |
| MPC5 | P | Q | CLK | yc3 | 0.74 |
| MNC5 | N | Q | NCK | yf3 | 0.50 |
| MND3 | N | yf3 | I8 | ye3 | 0.50 |
| MNB3 | N | ye3 | I6 | yd3 | 0.50 |
| MNA3 | N | yd3 | I4 | VSS | 0.50 |

### lode_lctnut  (pins: D CLK Q VDD VSS; 50 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPCK | P | NCK | CLK | VDD | 1.12 |
| MNCK | N | NCK | CLK | VSS | 0.74 |
| MPI1 | P | I2 | I1 | VDD | 0.74 |
| MNI1 | N | I2 | I3 | VSS | 0.50 |
| MPI2 | P | I4 | I3 | VDD | 0.74 |
| MNI2 | N | I4 | I5 | VSS | 0.50 |
| MPI3 | P | I6 | I5 | VDD | 0.74 |
| MNI3 | N | I6 | I7 | VSS | 0.50 |
| MPI4 | P | I8 | I7 | VDD | 0.74 |
| MNI4 | N | I8 | I1 | VSS | 0.50 |
| MPG1 | P | xp1 | I8 | VDD | 0.74 |
| MPC1 | P | I1 | CLK | xp1 | 0.74 |
| MNC1 | N | I1 | NCK | xn1 | 0.50 |
| MNG1 | N | xn1 | I2 | VSS | 0.50 |
| MPG2 | P | xp2 | I2 | VDD | 0.74 |
| MPC2 | P | I3 | CLK | xp2 | 0.74 |
| MNC2 | N | I3 | NCK | xn2 | 0.50 |
| MNG2 | N | xn2 | I4 | VSS | 0.50 |
| MPG3 | P | xp3 | I4 | VDD | 0.74 |
| MPC3 | P | I5 | CLK | xp3 | 0.74 |
| MNC3 | N | I5 | NCK | xn3 | 0.50 |
| MNG3 | N | xn3 | I6 | VSS | 0.50 |
| MPG4 | P | xp4 | I6 | VDD | 0.74 |
| MPC4 | P | I7 | CLK | xp4 | 0.74 |
| MNC4 | N | I7 | NCK | xn4 | 0.50 |
| MNG4 | N | xn4 | I8 | VSS | 0.50 |
| MNT1 | N | I1 | CLK | D | 0.50 |
| MPT1 | P | I1 | NCK | D | 0.74 |
| MNT2 | N | I3 | CLK | D | 0.50 |
| MPT2 | P | I3 | NCK | D | 0.74 |
| MNT3 | N | I5 | CLK | D | 0.50 |
| MPT3 | P | I5 | NCK | D | 0.74 |
| MNT4 | N | I7 | CLK | D | 0.50 |
| MPT4 | P | I7 | NCK | D | 0.74 |
| MNT5 | N | Q | CLK | D | 0.74 |
| MPT5 | P | Q | NCK | D | 1.12 |
| MPA1 | P | ya1 | I1 | VDD | 0.74 |
| MPB1 | P | I9 | I5 | ya1 | 0.74 |
| MNB1 | N | I9 | I5 | yb1 | 0.50 |
| MNA1 | N | yb1 | I1 | VSS | 0.50 |
| MPA2 | P | ya2 | I3 | VDD | 0.74 |
| MPB2 | P | I10 | I7 | ya2 | 0.74 |
| MNB2 | N | I10 | I7 | yb2 | 0.50 |
| MNA2 | N | yb2 | I3 | VSS | 0.50 |
| MPA3 | P | ya3 | I9 | VDD | 0.74 |
| MPB3 | P | yc3 | I10 | ya3 | 0.74 |
| MPC5 | P | Q | CLK | yc3 | 0.74 |
| MNC5 | N | Q | NCK | yd3 | 0.50 |
| MNB3 | N | yd3 | I10 | yb3 | 0.50 |
| MNA3 | N | yb3 | I9 | VSS | 0.50 |

### lode_dlatch_ref  (pins: D CLK Q VDD VSS; 10 devices)

| dev | type | D | G | S | W (um) |
|---|---|---|---|---|---|
| MPCK | P | NCK | CLK | VDD | 1.12 |
| MNCK | N | NCK | CLK | VSS | 0.74 |
| MNT | N | Q | CLK | D | 0.74 |
| MPT | P | Q | NCK | D | 1.12 |
| MPI | P | QB | Q | VDD | 0.74 |
| MNI | N | QB | Q | VSS | 0.50 |
| MPF | P | xp | QB | VDD | 0.74 |
| MPFC | P | Q | CLK | xp | 0.74 |
| MNFC | N | Q | NCK | xn | 0.50 |
| MNF | N | xn | QB | VSS | 0.50 |

### lode_dff_lctnut  (pins: D CLK Q VDD VSS; 102 devices)

Flat: MPCK/MNCK (w 2.24/1.48 ng=2), buffer MPBF1/MNBF1 (1.12/0.74, MQ->MQB), MPBF2/MNBF2 (2.24/1.48 ng=2, MQB->SD),
then every lode_lctnut core device twice: suffix _M (nets prefixed M, CLK<->NCK swapped, D=D, Q=MQ)
and suffix _S (nets prefixed S, D=SD, Q=Q). Exact lines: cdl/lode_dff_lctnut.cdl.

## Reconstruction from the prose (refs/000_5c9153c56959bcdb.txt; figures lost)

Citations are `file:line` in `../shared/refs/000_5c9153c56959bcdb.txt` (beside the repository) (P:line below).

**C-elements (Fig. 1, P:36, P:39).** A C-element inverts when its inputs agree and keeps its value when
they differ (P:36): series pMOS stack to VDD, series nMOS stack to VSS, one device per input in each.
The clock-gated form adds one pMOS gated by CLK and one nMOS gated by NCK in series; they are OFF in
transparent mode (CLK=1) and ON in hold (P:64, P:66). We put the clock devices next to the output.

**Transmission gates (P:41).** A TG "marked NCK" has its pMOS gate on NCK and its nMOS gate on CLK;
all TGs of the latches are ON when CLK=1 (P:64).

**Storage module (P:60, P:62, P:64).** Four input-split inverters IINV1..4 (one pMOS and one nMOS with
separate gates), four clock-gated input-split inverters CG-IINV1..4, four TGs TG1..4. With D=1 in
transparent mode I1=I3=I5=I7=1 (so TG1..4 connect D to the odd nodes) and the IINVs give
I2=I4=I6=I8=0 (so the IINVs drive the even nodes) (P:64). Which gate sees which node:

| element | output | pMOS gate | nMOS gate | where the prose states it |
|---|---|---|---|---|
| IINV1 | I2 | I1 | I3 | P:73 (I3 keeps nMOS of IINV1 ON; I1 flip turns its pMOS ON), P:107 |
| IINV2 | I4 | I3 | I5 | P:97 (IINV2 ON when I3 flips and I5 does not), P:103, P:107 |
| IINV3 | I6 | I5 | I7 | P:101 (I5 flips, I7=1: "transistors in IINV3 are ON") |
| IINV4 | I8 | I7 | I1 | P:73 (I1 flip turns nMOS of IINV4 OFF; I7=1 keeps the pMOS OFF) |
| CG-IINV1 | I1 | I8 | I2 | P:73 (I8=0 gives strong 1 on I1; I2=0 keeps its nMOS OFF), P:97 |
| CG-IINV2 | I3 | I2 | I4 | P:79 (I2=0: pMOS ON; I4 flip: nMOS ON), P:107 |
| CG-IINV3 | I5 | I4 | I6 | P:79, P:107 (I4 flip turns the pMOS of CG-IINV3 OFF) |
| CG-IINV4 | I7 | I6 | I8 | P:79, P:89 (I8 flip: nMOS ON; I6=0: pMOS ON) |

Every sentence of cases D1-D3 and T1-T3 (P:79-P:114) was checked against this table; none contradicts it.

**LCDNUT (P:60-P:66, P:125).** Storage module + TG5 from D to Q (the fast path, P:64) + a clock-gated
C-element whose inputs are I4, I6, I8 (P:66, P:125). P:60 calls it a "4-input" C-element; P:66, P:125,
the abstract (P:14) and the conclusion (P:308) say 3-input with three inputs named: we follow those.

**LCTNUT (P:156).** The same, with the output C-element replaced by a clock-gated 2-input C-element CE3
whose inputs I9, I10 are the outputs of two plain 2-input C-elements CE1, CE2. The C-element inputs must
be odd nodes: with even nodes I9 = I10 = D and CE3 would give Q = !D; P:160 and P:175 also argue with
"three of I1, I3, I5, I7". **Pairing (not stated): CE1 = C(I1, I5), CE2 = C(I3, I7).** Analysis: in the
paper's own DNU outcomes the odd nodes that end wrong together are always ring neighbours — <I4,I6>
stored 0: I5 flipped, I7 undetermined (P:83); <I3,I5>: I3/I5 (P:85); <I8,I1> stored 1: I1 flipped, I7
undetermined (P:89-P:91); <I8,I3> stored 0: I1 flipped, I3 undetermined (P:93) — while the opposite
pair <I3,I7> self-recovers (P:85). Each CE must see two nodes that one DNU can never spoil together,
which leaves only the opposite pairs. The upset sweep proves it: the pairings C(I1,I3)+C(I5,I7) and
C(I1,I7)+C(I3,I5) each lose Q under some triple (reports/seu_summary.md).

**Transistor count.** Storage module 4x2 + 4x4 + 4x2 = 32, TG5 2: 34; LCDNUT + 8 = 42; LCTNUT
+ 2x4 + 6 = 48, the paper's number (P:276). The paper takes NCK as an input (P:62); a library cell
with two clock pins is awkward for placement and timing, so **every clocked cell takes CLK only and makes
NCK with one inverter (2 devices)**, counted separately:

| cell | pins | devices in CDL | paper's sense |
|---|---|---|---|
| lode_cel2 | A B Y | 4 | 4 |
| lode_cel3 | A B C Y | 6 | 6 |
| lode_celcg2 | A B CLK Y | 8 | 6 |
| lode_celcg3 | A B C CLK Y | 10 | 8 |
| lode_lcdnut | D CLK Q | 44 | 42 |
| lode_lctnut | D CLK Q | 50 | 48 |
| lode_dff_lctnut | D CLK Q | 102 | 96 (2 x 48) |
| lode_dlatch_ref | D CLK Q | 10 | 8 |

(all with VDD VSS). `tests/test_latch_schematic_count.py` recomputes these from the CDL.

**Flip-flop.** Master LCTNUT transparent while CLK=0 (its CLK/NCK roles swapped), slave transparent
while CLK=1: Q takes D at the **rising edge**. One clock inverter (2 fingers) for both. A buffer (two
inverters, 4 devices) sits between the master's Q (MQ) and the slave's D (SD): without it, at the rising
edge the weak C-element output MQ shares charge with the slave's five TG-fed nodes (all at the old
value, undriven in transparent mode) and was measured at 0.55 V still 0.4 ns after the edge (tt) —
the functional bench failed. With the buffer the FF passes at tt and ss.

**Reference latch (Fig. 8, P:229-P:231).** The figure is lost; the textbook static D latch is used: TG
D->Q (same size as TG5), inverter Q->QB, clocked inverter QB->Q enabled while CLK=0, clock inverter.
Q is unbuffered like the hardened latches so the Table-5 bench compares like with like.

## Sizing for 1.2 V SG13G2 (not the paper's 22 nm sizes, P:223)

Goal, in order: (1) **no fight in any mode** — the topology already guarantees one enabled driver per
node (CG devices OFF in transparent mode, TGs OFF in hold, P:64-P:66); checked as mean supply current
< 1 uA in steady transparent and hold states, both values (measured 0.3-115 nA at tt, model leakage;
the kit's sg13g2_dlhq_1 shows 11-32 nA on the same bench; a damaged copy with a static fight draws
143 uA); (2) **D-to-Q (transparent) <= 50 ps tt / 70 ps ss** with D driven by a unit inverter
(0.74/1.12) and 4 fF on Q; (3) otherwise the **smallest single-finger devices** that fit the 6.30 um
row comfortably, to keep area (Eq. (1), P:267) and node capacitance low.
Sizes: every storage-module, C-element and TG1-4 device nMOS 0.50 um / pMOS 0.74 um (ratio ~1.5 for
similar rise/fall); TG5 (the only path D->Q when transparent) 0.74 / 1.12; the clock inverter 0.74 /
1.12 (2x in the flip-flop). Measured D-to-Q (rise/fall, schematic):

| cell | tt | ss |
|---|---|---|
| lode_lcdnut | 40.5 / 32.5 ps | 55.3 / 43.8 ps |
| lode_lctnut | 41.7 / 34.0 ps | 57.3 / 45.9 ps |
| lode_dlatch_ref | 33.5 / 28.5 ps | 42.7 / 35.4 ps |
| sg13g2_dlhq_1 (kit spice, same bench, GATE=1) | 180.6 / 153.2 ps | - |

The price of the unbuffered Q: in hold, Q is driven only by the stacked clock-gated C-element (3 pMOS
or 4 in series). That is the paper's topology; a downstream load on Q slows hold-mode recovery of Q.

## Checks (schematic level)
- `tests/test_latch_schematic_count.py`: counts above, structure of the LCTNUT core; damaged copy
  (one device removed) caught.
- `tests/test_latch_schematic_func.py`: ngspice + kit models, tt and ss: latches transparent at CLK=1 and
  holding at CLK=0 for both values; FF captures on the rising edge only; C-elements' truth sequence
  and (gated) no drive while CLK=1; the sizing goals. Damaged copies caught: D and CLK swapped; FF
  with both latches on one phase; ungated C-element; weak TG5; static fight.
- Run: `PYTHONPATH=. .venv/bin/python -m pytest -q tests/test_latch_schematic_*.py`.

## Upset behaviour
See `reports/seu_summary.md` (issue 6) for the sweep, classes, critical charges and node spacing.
