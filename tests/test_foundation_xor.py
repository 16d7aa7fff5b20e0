"""No cell of ours equals a kit cell (KLayout XOR of Activ, GatPoly and Metal1), or comes near one at any placement
tried (lodechain.checks.xor: contained below CONTAIN and similarity below NEAR; the near-copy, moved, mirrored and
embedded limit pairs are in tests/test_limits_xor.py)."""
from __future__ import annotations

from lodechain.checks import damage
from lodechain.checks.xor import KIT_GDS, equal_pairs, near_pairs
from lodechain.rules import kit_file

from conftest import BUILD


def test_no_cell_equals_a_kit_cell(gds):
    assert equal_pairs(list(gds.values())) == []
    assert near_pairs(list(gds.values())) == []


def test_xor_catches_a_renamed_kit_cell():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit_file(KIT_GDS)))
    keep = ly.cell("sg13g2_inv_1")
    for c in list(ly.each_cell()):
        if c.cell_index() != keep.cell_index() and c.name != "sg13g2_inv_1":
            ly.delete_cell(c.cell_index())
    src = BUILD / "damaged" / "kit_inv_1.gds"
    src.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(src))
    dst = BUILD / "damaged" / "lode_inv_1.gds"
    damage.rename_cell(src, dst, "sg13g2_inv_1", "lode_inv_1")
    assert ("lode_inv_1", "sg13g2_inv_1") in equal_pairs([dst])
