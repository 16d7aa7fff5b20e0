"""Issue 12, kit DRC at its limits: a drawn value one manufacturing-grid step (GRID = 5 nm) past a rule must give
that rule's violation in the kit's own run_drc.py --no_density (default rules + extra rules), and the same
structure exactly at the rule must be clean of every rule.

Rules (values from lodechain.rules by their kit names, never typed here):
- M1.b, Metal1 space: two Metal1 bars (M1.a wide) M1.b - GRID apart fail, M1.b apart pass;
- M1.a, Metal1 width: a bar M1.a - GRID wide fails, M1.a wide passes;
- Cnt.f, Cont on Activ to GatPoly space: an NMOS with its contacts Cnt.f - GRID from the gate fails, Cnt.f passes;
- Gat.a1, the 1.2 V NFET channel length (GatPoly width on Activ; Gat.a, the GatPoly width, comes with it):
  L = Gat.a1 - GRID fails, Gat.a1 passes;
- Cnt.c, Activ enclosure of Cont: Cnt.c - GRID fails, Cnt.c passes;
- Cnt.a, Cont width, a minimum and a maximum: Cnt.a - GRID and Cnt.a + GRID fail, Cnt.a passes.

All structures are drawn by us (lodechain.geometry), flat in one top cell, side by side PITCH apart, and checked by
one kit DRC run; each violation marker is assigned to its structure by its x coordinate.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import pytest

from lodechain.checks.kit import run_drc
from lodechain.geometry import Box, Cell, write_gds
from lodechain.rules import GRID, rule, snap

from conftest import BUILD

PITCH = 6.0          # um between structure origins: more than every spacing rule of these layers (NW.b1 = 1.8 um)
BAR_L = 1.0          # um: Metal1 bar length (M1.a x BAR_L >= M1.d, the Metal1 minimum area)
W = 0.50             # um: NMOS width (Activ height); Cont 0.15 um above its lower edge
CONT_Y = 0.15


def m1_pair(c: Cell, x: float, space: float) -> None:
    """Two Metal1 bars, M1.a wide and BAR_L long, `space` apart."""
    w = rule("M1_a")
    c.rect("Metal1", x, 0, x + w, BAR_L)
    c.rect("Metal1", x + w + space, 0, x + 2 * w + space, BAR_L)


def m1_bar(c: Cell, x: float, width: float) -> None:
    c.rect("Metal1", x, 0, x + width, BAR_L)


def nmos(c: Cell, x: float, l: float | None = None, cnt_f: float | None = None, cnt_c: float | None = None,
         cnt_a: float | None = None) -> None:
    """A one-finger NMOS with a contact each side and a ptap below it; each named dimension defaults to its rule.
    Along x: Activ | Cnt.c | Cont (Cnt.a) | Cnt.f | GatPoly (L) | Cnt.f | Cont | Cnt.c | Activ. GatPoly ends Gat.c
    beyond the Activ; Metal1 encloses each Cont by M1.c1 across and extends along y to meet M1.d."""
    l = rule("Gat_a1") if l is None else l
    f = rule("Cnt_f") if cnt_f is None else cnt_f
    e = rule("Cnt_c") if cnt_c is None else cnt_c
    a = rule("Cnt_a") if cnt_a is None else cnt_a
    m1 = rule("M1_c1")
    x_c0 = x + e
    x_g0 = x_c0 + a + f
    x_c1 = x_g0 + l + f
    act = c.rect("Activ", x, 0, x_c1 + a + e, W)
    c.rect("GatPoly", x_g0, -rule("Gat_c"), x_g0 + l, W + rule("Gat_c"))
    for xc in (x_c0, x_c1):
        c.rect("Cont", xc, CONT_Y, xc + a, CONT_Y + a)
        c.rect("Metal1", xc - m1, CONT_Y - 0.15, xc + a + m1, CONT_Y + a + 0.15)
    # substrate tie (ptap): Activ 0.30 x 0.60 (>= Act.d) under pSD grown by 0.05 (>= pSD.k), one Cont with its
    # Metal1, 0.42 um below the gate's end cap
    a0 = rule("Cnt_a")
    tap = Box(act.x0, snap(-rule("Gat_c") - 0.42 - 0.30), act.x0 + 0.60, snap(-rule("Gat_c") - 0.42))
    c.box("Activ", tap)
    c.box("pSD", tap.grow(0.05))
    cx0, cy0 = tap.x0 + rule("Cnt_c"), tap.y0 + rule("Cnt_c")
    c.rect("Cont", cx0, cy0, cx0 + a0, cy0 + a0)
    c.rect("Metal1", cx0 - m1, cy0 - 0.1, cx0 + a0 + m1, cy0 + a0 + 0.1)


@dataclass(frozen=True)
class Case:
    rule: str          # the kit's rule name as the DRC reports it, e.g. 'M1.b'
    value: float       # the drawn value (um)
    passes: bool       # exactly at the rule (True) or one grid step past it (False)
    draw: object       # draw(cell, x, value)
    also: frozenset = frozenset()   # other rules the same one-step defect must give (the measured set)

    @property
    def id(self) -> str:
        return f"{self.rule}={self.value:.3f}"


def _cases() -> list[Case]:
    g = GRID
    out = []

    def pair(name, key, draw, sides=((-1, ()),)):
        """sides: (direction, the other rules that step must bring along) per failing side."""
        v = rule(key)
        out.append(Case(name, round(v, 4), True, draw))
        for s, also in sides:
            out.append(Case(name, round(v + s * g, 4), False, draw, frozenset(also)))

    pair("M1.b", "M1_b", m1_pair)
    pair("M1.a", "M1_a", m1_bar)
    pair("Cnt.f", "Cnt_f", lambda c, x, v: nmos(c, x, cnt_f=v))
    pair("Gat.a1", "Gat_a1", lambda c, x, v: nmos(c, x, l=v), sides=((-1, ("Gat.a",)),))
    pair("Cnt.c", "Cnt_c", lambda c, x, v: nmos(c, x, cnt_c=v))
    # a Cont wider than Cnt.a is a ContBar to the maximal deck: too narrow (CntB.a) and too short (CntB.a1) a bar
    pair("Cnt.a", "Cnt_a", lambda c, x, v: nmos(c, x, cnt_a=v), sides=((-1, ()), (+1, ("CntB.a", "CntB.a1"))))
    return out


CASES = _cases()


def slot_of(value: str) -> int | None:
    """The structure a .lyrdb marker lies on: the first x coordinate of its value text, in PITCH slots."""
    m = re.search(r"\(?(-?[\d.]+),(-?[\d.]+)", value)
    return None if not m else int((float(m.group(1)) + PITCH / 2) // PITCH)


@pytest.fixture(scope="module")
def limit_drc():
    """One GDS with every case, one kit DRC run: {case index: set of rules reported on it}."""
    top = Cell("lode_limits_drc")
    for i, case in enumerate(CASES):
        case.draw(top, i * PITCH, case.value)
    gds = write_gds(BUILD / "limits" / "limits_drc.gds", top)
    r = run_drc(gds, BUILD / "limits" / "drc")
    found: dict[int | None, set] = {}
    for name, value in r.items:
        found.setdefault(slot_of(value), set()).add(name)
    return found, r.run_dir


@pytest.mark.parametrize("case", [c for c in CASES if not c.passes], ids=lambda c: c.id)
def test_kit_drc_flags_one_grid_step_past_the_rule(limit_drc, case):
    """One GRID step (5 nm) past the rule: the kit DRC reports that rule on this structure (and only the
    rules a defect of that kind must bring along, e.g. Gat.a with Gat.a1)."""
    found, run_dir = limit_drc
    got = found.get(CASES.index(case), set())
    assert got == {case.rule} | case.also, f"{case.id}: kit DRC reported {sorted(got)}; see {run_dir}"


@pytest.mark.parametrize("case", [c for c in CASES if c.passes], ids=lambda c: c.id)
def test_kit_drc_clean_exactly_at_the_rule(limit_drc, case):
    """Exactly at the rule value: no violation of any rule on this structure."""
    found, run_dir = limit_drc
    got = found.get(CASES.index(case), set())
    assert not got, f"{case.id}: kit DRC reported {sorted(got)}; see {run_dir}"


def test_every_marker_lies_on_a_structure(limit_drc):
    """No marker outside the structures (a marker there would be silently unassigned)."""
    found, run_dir = limit_drc
    assert set(found) <= set(range(len(CASES))), f"markers off the structures: {found}; see {run_dir}"
