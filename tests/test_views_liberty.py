"""Issue 4: the committed Liberty and Verilog equal the ones regenerated from source (extraction +
ngspice characterization of every library cell at typ and slow), and the datasheets equal the ones written
from the committed Liberty. Tolerance: lodechain/views/compare.py (RTOL 1e-3 on numbers, text exact)."""
from __future__ import annotations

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
