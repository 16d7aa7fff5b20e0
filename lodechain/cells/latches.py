"""The latches of issue 5 and the flip-flop, drawn by the netlist-driven builder (cells/complex) from
their hand CDL: LCDNUT and LCTNUT (refs/000_5c9153c56959bcdb.txt Sec. III), the unhardened reference
latch of Fig. 8 (line 229), and a master-slave flip-flop of two LCTNUT latches.
Internal nodes I1..I10 (MI*/SI*/MQ in the flip-flop) are labelled on Metal1 so extraction keeps them."""
from __future__ import annotations

from functools import partial

from .complex import from_cdl

# flip-flop: master devices (suffix _M) left, clock inverter and master-to-slave buffer in the middle,
# slave (suffix _S) right, so each latch's nets stay local (place.anneal groups)
DFF_GROUPS = (r"_M$", r"^M[NP](CK|BF)", r"_S$")

LATCHES = ("lode_dlatch_ref", "lode_lcdnut", "lode_lctnut")
CELLS = {n: partial(from_cdl, n) for n in LATCHES}
# first placement seed tried (the builder falls back to the following seeds); seed 1 of the flip-flop
# leaves a few contested grid nodes, seed 2 routes (measured), so generation starts there
CELLS["lode_dff_lctnut"] = partial(from_cdl, "lode_dff_lctnut", DFF_GROUPS, 2)
