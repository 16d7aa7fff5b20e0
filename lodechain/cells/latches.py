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

# first placement seed tried per cell (the builder falls back to the following seeds when one does not
# route). Measured with build/plan per seed: LCTNUT seeds 1 and 6 do not route, seed 4 routes in 4 s;
# the flip-flop's seed 4 routes first (seeds 1 and 3 do not). Only the time to a layout depends on it.
SEED = {"lode_dlatch_ref": 1, "lode_lcdnut": 1, "lode_lctnut": 4, "lode_dff_lctnut": 4}
LATCHES = ("lode_dlatch_ref", "lode_lcdnut", "lode_lctnut")
CELLS = {n: partial(from_cdl, n, None, SEED[n]) for n in LATCHES}
CELLS["lode_dff_lctnut"] = partial(from_cdl, "lode_dff_lctnut", DFF_GROUPS, SEED["lode_dff_lctnut"])
