"""Issue 4: the committed Liberty and Verilog equal the ones regenerated from source (extraction +
ngspice characterization of every library cell at typ and slow), and the datasheets equal the ones written
from the committed Liberty. Tolerance: lodechain/views/compare.py (RTOL 1e-3 on numbers, text exact)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from lodechain.char.regen import CORNERS, regenerate
from lodechain.views.compare import differences
from lodechain.views.liberty import lib_name

ROOT = Path(__file__).resolve().parents[1]
from conftest import BUILD  # noqa: E402
CHAR = BUILD / "char"
LIB = ROOT / "views" / "lib"


@pytest.fixture(scope="session")
def regen(gds_dir):
    from conftest import wait_for_background_regen
    wait_for_background_regen()           # started at collection (conftest); then this call hits its cache
    return regenerate(gds_dir, CHAR)      # (its key is the GDS content, the same as the background's)


# The full re-characterization (every cell, typ and slow) is marked `regen` so that `make test-regen` can run it
# alone; `make test` (CI) runs it too.
@pytest.mark.regen
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(regen, corner):
    _, libs, _ = regen
    committed = (LIB / f"{lib_name(corner)}.lib").read_text()
    d = differences(committed, libs[corner].read_text())
    assert not d, f"views/lib/{lib_name(corner)}.lib is stale (run `make views`):\n" + "\n".join(d)


@pytest.mark.regen
def test_committed_verilog_equals_regenerated(regen):
    _, _, vfile = regen
    d = differences((ROOT / "views" / "verilog" / "lode.v").read_text(), vfile.read_text())
    assert not d, "views/verilog/lode.v is stale (run `make views`):\n" + "\n".join(d)


def test_damaged_liberty_delay_halved_is_caught():
    """A copy of the committed Liberty with one cell_rise value halved must not pass the comparison."""
    committed = (LIB / f"{lib_name('typ')}.lib").read_text()
    head, sep, tail = committed.partition("cell_rise (")
    assert sep, "no cell_rise table in the committed Liberty"
    vals = tail.index('"', tail.index("values (")) + 1
    end = tail.index(",", vals)
    first = float(tail[vals:end])
    damaged = head + sep + tail[:vals] + f"{first / 2:.6g}" + tail[end:]
    assert differences(committed, damaged)


def test_datasheets_equal_the_ones_written_from_the_committed_liberty():
    from lodechain.views.datasheet import datasheet_cells, libs_of, load_libs, page
    libs = load_libs(LIB)
    cells = datasheet_cells()
    assert "lode_lsup_1" in cells and "lode_inv_1" in cells
    for cell in cells:
        md = ROOT / "docs" / "datasheets" / f"{cell}.md"
        assert md.exists(), f"no datasheet for {cell}"
        assert md.read_text() == page(cell, libs_of(cell, libs), f"../../build/datasheets/{cell}.png"), f"{md} is stale"


def test_damaged_datasheet_is_caught():
    from lodechain.views.datasheet import libs_of, load_libs, page
    libs = load_libs(LIB)
    text = page("lode_inv_1", libs_of("lode_inv_1", libs), "../../build/datasheets/lode_inv_1.png")
    assert text.replace("| A | input |", "| A | output |") != text


def _modules(text: str) -> dict[str, str]:
    return {m.group(1): m.group(0) for m in re.finditer(r"(?ms)^module\s+(\w+)\b.*?^endmodule", text)}


def test_every_liberty_cell_has_a_verilog_module_with_specify():
    """Issue 12: every cell of every committed Liberty has a Verilog model in views/verilog, with a specify
    path for each related pin of its timing arcs; a damaged copy without one module is caught."""
    from lodechain.views.libparse import parse
    text = "".join(p.read_text() for p in sorted((ROOT / "views" / "verilog").glob("*.v")))

    def missing(vtext: str) -> list[str]:
        mods = _modules(vtext)
        bad = []
        for lib in sorted(LIB.glob("*.lib")):
            for cell in parse(lib.read_text()).groups("cell"):
                m = mods.get(cell.name)
                if m is None:
                    bad.append(f"{lib.name}: no module {cell.name}")
                    continue
                for pin in cell.groups("pin"):
                    for t in pin.groups("timing"):
                        if not re.search(rf"\(\s*(posedge\s+|negedge\s+)?{t.attr('related_pin')}\s*[-+]?=>", m):
                            bad.append(f"{cell.name}: no specify path from {t.attr('related_pin')} to {pin.name}")
        return bad
    assert not missing(text), "\n".join(missing(text))
    damaged = re.sub(r"(?ms)^module lode_lsup_1\b.*?^endmodule", "", text)
    assert any("no module lode_lsup_1" in b for b in missing(damaged))
    damaged = re.sub(r"(?m)^\s*(if \([^)]*\) )?\(S => X\).*$", "", text)
    assert any("lode_mux2_1: no specify path from S" in b for b in missing(damaged))
