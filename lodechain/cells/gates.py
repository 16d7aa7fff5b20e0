"""Combinational gates (NAND, NOR, AND, OR, AOI, OAI, XOR, MUX), drawn by the netlist-driven builder
(cells/complex) from their hand CDL in cdl/. Sizing (in the CDL): series stacks widened by their depth
against the unit inverter (lode_inv_1: NMOS 0.74 um, PMOS 1.12 um), so each gate drives about as a unit
inverter in its worst input state; two-stage gates (AND, OR, MUX) end in a unit inverter."""
from __future__ import annotations

from functools import partial

from .complex import from_cdl

GATES = ("lode_nand2_1", "lode_nand3_1", "lode_nor2_1", "lode_nor3_1", "lode_and2_1", "lode_or2_1",
         "lode_aoi21_1", "lode_oai21_1", "lode_xor2_1", "lode_mux2_1",
         "lode_nand2_2", "lode_nor2_2", "lode_and2_2", "lode_or2_2", "lode_and3_1", "lode_or3_1", "lode_xnor2_1")
CELLS = {n: partial(from_cdl, n) for n in GATES}
