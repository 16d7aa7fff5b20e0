"""Transistor counts recomputed from the hand-written CDL (issue 5).

"Paper's sense" (refs/000_5c9153c56959bcdb.txt line 276: LCTNUT has 48) counts the latch core and
leaves out what the paper's latch does not contain: our clock inverter (gate CLK, drain NCK; the paper
takes NCK as an input, line 62) and the flip-flop's master-to-slave buffer (drains MQB/SD).
"""
from pathlib import Path

import pytest

from lodechain.seu.netlist import read_subckt

CDL = Path(__file__).resolve().parents[1] / "cdl"

# cell: (total devices in the CDL, devices in the paper's sense)
EXPECTED = {
    "lode_cel2": (4, 4),
    "lode_cel3": (6, 6),
    "lode_celcg2": (8, 6),
    "lode_celcg3": (10, 8),
    "lode_lcdnut": (44, 42),     # 8 IINV + 16 CG-IINV + 8 TG1-4 + 2 TG5 + 8 CG 3-input C-element
    "lode_lctnut": (50, 48),     # ... + 2 x 4 C-element + 6 CG 2-input C-element = 48 (line 276)
    "lode_dff_lctnut": (102, 96),
    "lode_dlatch_ref": (10, 8),
}


def counts(path: Path) -> tuple[int, int]:
    devs = read_subckt(path).devices()
    total = sum(d.mult for d in devs)
    extra = [d for d in devs if (d.g.upper() == "CLK" and d.d.upper() == "NCK")
             or d.d.upper() in ("MQB", "SD")]
    return total, total - sum(d.mult for d in extra)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_transistor_count(cell):
    assert counts(CDL / f"{cell}.cdl") == EXPECTED[cell]


def test_lctnut_structure():
    """The LCTNUT core: 4 TGs into I1,I3,I5,I7, TG5 into Q, C-elements on I9/I10, all L = 0.13 um."""
    devs = read_subckt(CDL / "lode_lctnut.cdl").devices()
    tg = [d for d in devs if {d.s.upper(), d.d.upper()} & {"D"}]
    assert sorted({d.d if d.s.upper() == "D" else d.s for d in tg}) == ["I1", "I3", "I5", "I7", "Q"]
    gates = {d.g for d in devs}
    assert {"I9", "I10"} <= gates and all(abs(d.l - 0.13e-6) < 1e-12 for d in devs)


def test_count_catches_missing_device(tmp_path):
    """Damaged copy: one storage-module device deleted -> the count no longer matches."""
    src = (CDL / "lode_lctnut.cdl").read_text().splitlines()
    bad = tmp_path / "lode_lctnut.cdl"
    bad.write_text("\n".join(l for l in src if not l.startswith("MNI2 ")) + "\n")
    assert counts(bad) != EXPECTED["lode_lctnut"]
