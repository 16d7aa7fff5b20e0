"""Issue 12, the LEF pin check at its limit (lodechain.views.lef.compare_with_layout: the LEF pin shapes XOR the
layout's pin shapes, in the layout's database unit of 1 nm, must be empty; the LEF SIZE must equal the
prBoundary within 1e-6 um): a LEF pin one manufacturing-grid step (GRID = 5 nm) off its layout shape, moved
either way along x or y or with one edge moved out or in, is caught; the pin exactly on its shape passes. The same
for SIZE, one step larger or smaller than the prBoundary. Only lode_inv_1's GDS is generated."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from lodechain.geometry import write_gds
from lodechain.rules import GRID
from lodechain.views import lef as L

REPO = Path(__file__).resolve().parents[1]
COMMITTED = REPO / "views" / "lef" / L.LIBRARY_LEF
CELL = "lode_inv_1"


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    from lodechain.cells import generate
    return {CELL: write_gds(tmp_path_factory.mktemp("limlef") / f"{CELL}.gds", generate(CELL))}


@pytest.fixture(scope="module")
def lef_text():
    return COMMITTED.read_text()


def pin_rect(text: str, pin: str) -> re.Match:
    """The first RECT line of `pin` in the MACRO of CELL."""
    start = text.index(f"MACRO {CELL}\n")
    p = text.index(f"  PIN {pin}\n", start)
    return re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, p)


def edited(text: str, pin: str, d: tuple[float, float, float, float]) -> str:
    """The LEF with the pin's first RECT edges (x0, y0, x1, y1) moved by d (um)."""
    m = pin_rect(text, pin)
    v = [float(x) + dx for x, dx in zip(m.groups(), d)]
    return text[:m.start()] + "RECT " + " ".join(f"{x:.3f}" for x in v) + " ;" + text[m.end():]


g = GRID
STEPS = {"+x": (g, 0, g, 0), "-x": (-g, 0, -g, 0), "+y": (0, g, 0, g), "-y": (0, -g, 0, -g),
         "x1 out": (0, 0, g, 0), "x1 in": (0, 0, -g, 0), "y0 out": (0, -g, 0, 0), "y0 in": (0, g, 0, 0)}


@pytest.mark.parametrize("pin", ["A", "Y", "VDD"])
@pytest.mark.parametrize("step", list(STEPS))
def test_lef_pin_one_grid_step_off_its_shape_is_caught(lef_text, inv, pin, step):
    """A LEF pin RECT moved (or one edge moved) by one GRID step (5 nm): the pin check reports that pin."""
    errs = L.compare_with_layout(edited(lef_text, pin, STEPS[step]), inv)
    assert any(e.startswith(f"{CELL}: pin {pin} ") for e in errs), errs


@pytest.mark.parametrize("pin", ["A", "Y", "VDD"])
def test_lef_pin_exactly_on_its_shape_passes(lef_text, inv, pin):
    """The same RECT rewritten with a zero move (so the edit itself is shown harmless), and the committed LEF:
    no difference."""
    assert edited(lef_text, pin, (0, 0, 0, 0)) == lef_text
    assert L.compare_with_layout(lef_text, inv) == []


@pytest.mark.parametrize("dw", [GRID, -GRID, 0.0], ids=["+5nm", "-5nm", "exact"])
def test_lef_size_one_grid_step_off_the_boundary_is_caught(lef_text, inv, dw):
    """SIZE width one GRID step larger or smaller than the prBoundary is caught; the exact SIZE passes."""
    w = L.parse_lef(lef_text)[CELL]["size"][0]
    start = lef_text.index(f"MACRO {CELL}\n")
    i = lef_text.index(f"SIZE {w:.3f} BY", start)
    text = lef_text[:i] + f"SIZE {w + dw:.3f} BY" + lef_text[i + len(f"SIZE {w:.3f} BY"):]
    errs = [e for e in L.compare_with_layout(text, inv) if "SIZE" in e]
    assert bool(errs) == (dw != 0), errs
