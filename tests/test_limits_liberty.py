"""Issue 12, the two Liberty checks at their limits, on the committed Liberty (no simulation):

1. The re-simulation check (tests/test_char_arcs.py check_arc, TOL = 10 %): a measured point that is the table's
   own bilinear interpolation at off_grid_point() times 1.11 or 0.89 (11 % off, either side) fails for that
   table, and times 1.09 or 0.91 (9 % off) passes; for each of cell_rise, cell_fall, rise_transition,
   fall_transition of lode_inv_1 A->Y at typ and slow.
2. The committed-vs-regenerated comparison (lodechain/views/compare.py differences: |a - b| > ATOL + RTOL max(|a|,
   |b|), RTOL = 1e-3, ATOL = 1e-6): one number of the committed Liberty moved by 1.01 x its own tolerance (just
   past) either way is reported, by 0.99 x (just inside) either way is not. Once on a delay (RTOL dominates) and
   once on a value that is 0 (ATOL alone).
"""
from __future__ import annotations

import re

from functools import lru_cache
from pathlib import Path

import pytest

from lodechain.char.characterize import comb_arcs
from lodechain.views.compare import ATOL, RTOL, differences
from lodechain.views.liberty import lib_name
from lodechain.views.libparse import parse
import test_char_arcs
from test_char_arcs import TOL, check_arc, interp, off_grid_point

ROOT = Path(__file__).resolve().parents[1]
CELL = "lode_inv_1"
TABLES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall", "rise_transition": "tran_rise",
          "fall_transition": "tran_fall"}


@lru_cache(maxsize=None)
def lib_text(corner: str) -> str:
    return (ROOT / "views" / "lib" / f"{lib_name(corner)}.lib").read_text()


@pytest.fixture(autouse=True)
def parse_each_liberty_once(monkeypatch):
    """check_arc parses the whole Liberty on every call (40 ms); here the same two texts are parsed once each."""
    monkeypatch.setattr(test_char_arcs, "parse", _parse)


@lru_cache(maxsize=4)
def _parse(text: str):
    return parse(text)


def table_point(text: str, arc) -> dict[str, float]:
    """measured-dict keys -> the table's bilinear interpolation at off_grid_point (what check_arc compares to)."""
    pin = _parse(text).group("cell", CELL).group("pin", arc.pin)
    t = next(t for t in pin.groups("timing") if t.attr("related_pin") == arc.related
             and (t.attr("when") or "") == arc.when)
    s, c = off_grid_point()
    return {key: interp(*t.table(table), s, c) for table, key in TABLES.items()}


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("table", list(TABLES))
@pytest.mark.parametrize("factor, flagged", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)],
                         ids=["+11%", "-11%", "+9%", "-9%"])
def test_resimulation_check_at_its_10_percent_limit(corner, table, factor, flagged):
    """check_arc's TOL = 10 %: a point 11 % above or below the interpolated table value is flagged for that table
    (and only that one), 9 % above or below is not."""
    assert TOL == 0.10
    text = lib_text(corner)
    arc = comb_arcs(CELL)[0]
    measured = table_point(text, arc)
    assert not check_arc(text, CELL, arc, measured), "the table's own interpolation must pass"
    measured[TABLES[table]] *= factor
    bad = check_arc(text, CELL, arc, measured)
    assert [b.split()[2] for b in bad] == ([f"{table}:"] if flagged else []), bad


def moved_by(a: float, sign: int, k: float) -> float:
    """a moved by k times compare.py's tolerance, ATOL + RTOL * max(|a|, |b|), where b is the moved value: when
    the move takes b away from zero, |b| = |a| + d is the larger and the tolerance grows with the move d."""
    d = k * (ATOL + RTOL * abs(a))
    if abs(a + sign * d) > abs(a):
        d = k * (ATOL + RTOL * abs(a)) / (1 - k * RTOL)
    return a + sign * d


def replace_number(text: str, start: int, old: str, new: str) -> str:
    """text with the first `old` at or after position `start` replaced by `new`."""
    i = text.index(old, start)
    return text[:i] + new + text[i + len(old):]


@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("k, caught", [(1.01, True), (0.99, False)], ids=["1.01xtol", "0.99xtol"])
@pytest.mark.parametrize("where", ["delay", "zero"])
def test_liberty_comparison_at_its_tolerance(sign, k, caught, where):
    """compare.differences with RTOL 1e-3 and ATOL 1e-6: a number moved by 1.01 x (ATOL + RTOL max(|a|, |b|)) up or
    down is reported, by 0.99 x it is not. 'delay': the first cell_rise value of lode_inv_1 at typ (~0.022 ns,
    tolerance ~2.3e-5 ns); 'zero': the library's default_cell_leakage_power 0 (tolerance ATOL = 1e-6)."""
    committed = lib_text("typ")
    if where == "delay":     # the first number of that table, read from the file (it moves when the cell is re-characterized)
        start = committed.index("values (", committed.index("cell_rise (", committed.index(f"cell ({CELL})")))
        old = re.search(r'"([-0-9.e]+),', committed[start:]).group(1)
        start = committed.index(old, start)
    else:
        start, old = committed.index("default_cell_leakage_power : ") + len("default_cell_leakage_power : "), "0"
    assert committed[committed.index(old, start):].startswith(old + ("," if where == "delay" else ";"))
    a = float(old)
    b = moved_by(a, sign, k)
    damaged = replace_number(committed, start, old, repr(b))
    assert damaged != committed and len(damaged.splitlines()) == len(committed.splitlines())
    tol = ATOL + RTOL * max(abs(a), abs(b))
    assert abs(abs(a - b) / tol - k) < 1e-6, (a, b, tol)
    d = differences(committed, damaged)
    assert bool(d) == caught, d
    if caught:
        assert len(d) == 1 and old in d[0] and repr(b) in d[0], d
