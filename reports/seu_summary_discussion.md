Written by hand from the measured tables above (the report includes this file verbatim). Line numbers refer
to refs/000_5c9153c56959bcdb.txt. Node roles from cdl/lode_lctnut.cdl and cdl/lode_lcdnut.cdl: IINVk drives
I(2k) (pMOS gate I(2k-1), nMOS gate I(2k+1)); CG-IINVk drives I(2k-1) in hold through a two-device stack on
each side (pMOS gate I(2k-2), nMOS gate I(2k)).

### What holds

- Every single upset is class A, both latches, both stored values, tt and ss, both pulses (160 cases).
- No double upset corrupts Q in either latch (728 cases), no triple corrupts Q in LCTNUT (1320 cases), and
  LCDNUT fails `<I3, I5, Q>` in every corner/pulse, as the paper argues (lines 129-141 and the LCDNUT
  counter-example before Sec. III-B).
- The damaged LCTNUT (CE1's input I5 cut and tied to I1, so CE1 is an inverter of I1) loses Q in 20 of 330
  triples at tt with the paper's pulse; the intact cell loses none.
- Every struck node crosses VDD/2 in every case: the paper's 3 ps / 45 fC pulse does flip every node of this
  process (single-node flip charges 3.3-8.3 fC with that pulse, table above), so the verdicts are made on the
  paper's pulse, and repeated with the slower `slow130` pulse.
- The C-element pairing matters: with the hand-CDL variants, the pairing we use (CE1 = C(I1, I5),
  CE2 = C(I3, I7)) has no failing triple; the two other pairings each fail 8 triples, among them the paper's
  own `<I3, I5, Q>` (Table 3, line 216-217) for C(I1, I7) C(I3, I5).

### What does not hold as the issue states it

- Paper line 114 (T3, stored 0, `<I1, I2, I4>`): I5 and I8 undetermined. With the `slow130` pulse both are
  undetermined at tt and ss. With the paper's pulse I8 is undetermined and I5 ends at 0.22 V (tt) / 0.21 V (ss),
  just inside the 20 % band (0.24 V), so it counts as correct. I1-I4 flip in every corner/pulse, as the paper
  states. The check table marks this claim `partly`.

### Why 10 of the 52 table rows differ

All ten are cases the paper's prose settles by a qualitative argument ("it can be found through a simple
investigation", lines 83, 93, 103, 105) where the outcome is in fact a race between two things:
(1) the struck nodes being driven back by their own split inverter once the pulse ends, and (2) a neighbour
that the struck (wrong) values switch on through a clock-gated two-device stack. If (1) wins, the case is A;
if (2) wins, the neighbour flips and feeds the error on, and the case is B. Which side wins depends on the
node capacitances of the layout and on how long the pulse holds the struck nodes wrong, not on the
topology. The evidence, all measured in this run:

- The class moves with the pulse length: with the 50 ps `slow130` pulse the five paper-B rows that are A with
  the 3 ps pulse become B (the paper's class), and three paper-A rows that agree with the 3 ps pulse become B.
- The class moves with the charge (section "Dependence on the charge"), e.g. LCDNUT stored 0 `<I4, I6>` is A at
  15 and 45 fC and B at 180 fC.
- The class moves with a few fF on one node (section "Sensitivity"): LCDNUT stored 0 `<I4, I6>` with +8 fF on
  I4 gives exactly the paper's outcome (I5, I6 flipped; I4, I7 undetermined, line 83); LCTNUT stored 0
  `<I1, I4, I6>` with +4 fF on I6 gives exactly the paper's outcome (I6-I8 flipped, I1, I4, I5 undetermined,
  line 105).

Row by row (key = `cell table:line <nodes> stored`):

- `lode_lcdnut 1:135 <I4, I6> 0`, `lode_lctnut 2:195 <I4, I6> 0` (paper B, ours A with the paper's pulse at tt
  and ss, B with slow130). I4 and I6 are pulled from 1 to 0; CG-IINV3 (pMOS gate I4, nMOS gate I6) then
  charges I5 through its pMOS stack, while IINV2 and IINV3 (pMOS gates I3 and I5, both still 0) pull I4 and I6
  back up through one pMOS each. After a 3 ps pulse I4 and I6 are back before I5 crosses the threshold of
  the nMOS it drives. A slower I4 (+2 fF in LCDNUT) or a longer pulse lets I5 flip: then the paper's outcome.
  In LCTNUT, +8 fF on I4 is not enough (I5 there carries CE1's gates and 6.6 fF of wiring, against 3.0 fF in
  LCDNUT, from the extracted netlists), but the slow130 pulse gives B.
- `lode_lcdnut 1:139 <I3, I8> 0`, `lode_lctnut 2:199 <I3, I8> 0` (paper B, ours A with the paper's pulse at tt
  and ss, B with slow130). I3 is pushed from 0 to 1 and I8 pulled from 1 to 0: IINV1 (pMOS gate I1 = 0, nMOS
  gate I3) and CG-IINV1 (pMOS gate I8, nMOS gate I2) then have both sides on, so I2 and I1 are contended,
  while I3 is pulled back by CG-IINV2's nMOS stack (gate I4, still 1) and I8 by IINV4's pMOS (gate I7, still 0).
  After 3 ps the struck nodes return first. +4 fF on I8 gives B in LCDNUT (I2 flipped, I1 and I3
  undetermined, close to the paper's I1, I2 flipped / I3, I8 undetermined, line 93); in LCTNUT +8 fF on I8 is
  not enough, the slow130 pulse is.
- `lode_lctnut 3:214 <I1, I4, I6> 0` (paper B, ours A with the paper's pulse, B with slow130): the `<I4, I6>`
  race above with I1 added; +2 fF on I6 gives B, +4 fF the paper's exact nodes.
- `lode_lcdnut 1:135 <I4, I6> 1` (paper A, ours B everywhere: I4 flipped, I3 and I5 undetermined). With 1
  stored, I4 and I6 are pushed from 0 to 1; CG-IINV3 (pMOS gate I4 now off, nMOS gate I6 now on) actively
  discharges I5 through its nMOS stack, and I5 is the gate of the nMOS of IINV2 that must restore I4. The
  paper's argument for `<I4, I8>` (line 79: the pMOS turns off and the output keeps its value) does not carry
  over to `<I4, I6>`, where the same CG-IINV also has its nMOS on. In LCDNUT, I5 is a light node (3.0 fF of
  wiring, no C-element gate) and is discharged before I4 and I6 (which carry the 3-input C-element's gates)
  recover. +4 fF on I5 turns the case into A, the paper's class.
- `lode_lctnut 2:195 <I4, I6> 1` (paper A, ours A with the paper's pulse at tt and ss, B with slow130): the same
  race, won by recovery in LCTNUT where I5 is heavy; +8 fF on I4, or the longer pulse, loses it.
- `lode_lctnut 3:215 <I1, I4, I6> 1` (paper A, ours B everywhere: I2-I4 flipped, I1 and I5 undetermined): the
  `<I4, I6>` stored-1 race with I1 also struck. I1 going to 0 turns on IINV1's pMOS while its nMOS (gate I3) is
  still on, so I2 rises, which weakens CG-IINV2's pMOS at the moment I4 = 1 turns on its nMOS: I3 is
  discharged, then I2 and I4 stay wrong. +8 fF on I3 does not change the class. Q is held (CE1 and CE2 see one
  wrong input each at most).
- `lode_lctnut 3:209 <I1, I2, I4> 1` (paper A, ours A at tt with the paper's pulse, B at ss and with slow130)
  and `lode_lctnut 3:213 <I5, I6, I8> 1` (paper A, ours A with the paper's pulse, B with slow130): the same
  kind of race, won at tt with the 3 ps pulse and lost when the devices are slower (ss) or the pulse longer;
  `<I1, I2, I4>` also goes to B with +8 fF on I2.

The node-level outcomes that the prose states (section "Storage-module outcomes") differ in the same rows
(lines 83, 93, 103, 105) and, with the class unchanged, in three T3 stored-0 rows of line 114: `<I1, I2, I4>`
(I5 at 0.22 V, see above), `<I3, I4, I7>` (I7 not undetermined) and `<I5, I6, I8>` (I8 undetermined instead of
flipped, I1 correct instead of undetermined). These are the contended nodes of the same races: their final
voltage is set by the ratio of the two devices that fight, which is a sizing matter.

None of these rows changes Q: every disagreement is between A and B, never F, which is the property the
paper's Tables 1-3 are meant to show (both latches tolerate every DNU; LCTNUT every TNU).

### Other findings

- A floating Q. In the B cases where I9 or I10 ends wrong (53 LCTNUT triples at tt with the paper's pulse,
  `seu_summary_near.csv`), CE3 has one input wrong and is in high impedance: Q keeps its value only on its
  own capacitance (there is no keeper), and some of these end beyond the rail (down to -0.26 V for a stored
  0), pushed by coupling. The verdict is read 3 ns after the strike; one worst case (stored 0,
  `<I1, I5, I7>`, tt) rerun with a 20 ns settle still had Q at -0.19 V (measured once by hand, not part of the
  sweep). How long Q survives leakage in that state was not simulated.
- A very large single strike corrupts LCDNUT: with the paper's pulse, 638 fC (tt) and 583 fC (ss) on I8
  (stored 0), 13-14 times the paper's charge, are the least charges that corrupt Q (table above); every other
  node of both latches keeps Q up to 1000 fC, and nothing does with the slow130 pulse. The ideal current source then drives the node far beyond the rails: I8 reached
  -21.5 V at ss with 600 fC (-1.7 V with 45 fC; measured once by hand with the sweep's own deck): a node
  driven that far is not a single-node upset of a real strike, and the model says nothing reliable there.
- For comparison, the unhardened reference latch (lode_dlatch_ref) loses Q at 9-25 fC with the paper's pulse.
