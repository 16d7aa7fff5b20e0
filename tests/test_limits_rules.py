"""Issue 12, the generator's own rule checks at their limits (lodechain.rules.RuleError: "a dimension below a rule
stops it with an error"): every check of lodechain/primitives.py and the template band check of
lodechain/cells/stage.py, fed a parameter one manufacturing-grid step (GRID = 5 nm) past its limit, raises
RuleError naming the rule; fed exactly the limit, it draws.

Limits (values from lodechain.rules by kit rule name, or the template's bands):
- mos L >= Gat.a1 / Gat.a2 / Gat.a3 / Gat.a4 (lv nmos / lv pmos / hv nmos / hv pmos);
- mos W >= w_min() = Cnt.a + 2 Cnt.c (one Cont enclosed by Activ);
- mos W >= Act.a: one step under raises Act.a; exactly at Act.a the Act.a check passes, and W = Act.a is then
  stopped by the next, larger limit (w_min, which names Cnt.a / Cnt.c, not Act.a);
- tap_strip width >= Act.a;
- gate_bar gap to Activ >= Gat.d (at Gat.d its contact is exactly Cnt.e from the Activ, which passes too);
- contact_line pitch - Cnt.a >= Cnt.b;
- contact_row room >= Cnt.a;
- m1_vline / m1_hline width >= M1.a;
- inverter_stage finger width <= the template's wn_max / wp_max (a maximum: one step over raises).
"""
from __future__ import annotations

import pytest

from lodechain.geometry import Box, Cell
from lodechain.primitives import (contact_line, contact_row, gate_bar, m1_hline, m1_vline, mos, tap_strip,
                                  w_min)
from lodechain.rules import GRID, RuleError, rule


def _mos_l(device, l):
    mos(Cell("x"), device, 0.5, 0.5, 0.74, l=l)


def _gate_bar(gap):
    c = Cell("x")
    m = mos(c, "sg13_lv_nmos", 0.5, 0.5, 0.74)
    gate_bar(c, m, m.cols[0], bar_gap=gap)


def _stage(wn=None, wp=None):
    from lodechain.cells.frame import frame
    from lodechain.cells.stage import inverter_stage
    from lodechain.template import template
    t = template()
    inverter_stage(frame("x", 8), 0.57, t.wn_max if wn is None else wn, t.wp_max if wp is None else wp, 1)


def _band(which):
    from lodechain.template import template
    return getattr(template(), which)


# (id, draw(value), limit (a callable, read at run time), +1 for a maximum / -1 for a minimum, the error's text)
LIMITS = [
    ("mos L lv_nmos Gat.a1", lambda v: _mos_l("sg13_lv_nmos", v), lambda: rule("Gat_a1"), -1, r"Gat\.a1"),
    ("mos L lv_pmos Gat.a2", lambda v: _mos_l("sg13_lv_pmos", v), lambda: rule("Gat_a2"), -1, r"Gat\.a2"),
    ("mos L hv_nmos Gat.a3", lambda v: _mos_l("sg13_hv_nmos", v), lambda: rule("Gat_a3"), -1, r"Gat\.a3"),
    ("mos L hv_pmos Gat.a4", lambda v: _mos_l("sg13_hv_pmos", v), lambda: rule("Gat_a4"), -1, r"Gat\.a4"),
    ("mos W w_min Cnt.a+2Cnt.c", lambda v: mos(Cell("x"), "sg13_lv_nmos", 0.5, 0.5, v), w_min, -1,
     r"Cnt\.a\).*Cnt\.c"),
    ("tap_strip Act.a", lambda v: tap_strip(Cell("x"), "ptap1", Box(0, 0, 1.0, v)), lambda: rule("Act_a"), -1,
     r"Act\.a"),
    ("gate_bar Gat.d", _gate_bar, lambda: rule("Gat_d"), -1, r"Gat\.d"),
    ("contact_line Cnt.b", lambda v: contact_line(Cell("x"), 0.5, 0.5, 2.0, v),
     lambda: rule("Cnt_a") + rule("Cnt_b"), -1, r"Cnt\.b"),
    ("contact_row Cnt.a", lambda v: contact_row(Cell("x"), 0.5, 0.5, 0.5 + v), lambda: rule("Cnt_a"), -1,
     r"Cnt\.a"),
    ("m1_vline M1.a", lambda v: m1_vline(Cell("x"), 0.5, 0.0, 1.0, v), lambda: rule("M1_a"), -1, r"M1\.a"),
    ("m1_hline M1.a", lambda v: m1_hline(Cell("x"), 0.5, 0.0, 1.0, v), lambda: rule("M1_a"), -1, r"M1\.a"),
    ("stage wn_max", lambda v: _stage(wn=v), lambda: _band("wn_max"), +1, "template bands"),
    ("stage wp_max", lambda v: _stage(wp=v), lambda: _band("wp_max"), +1, "template bands"),
]


@pytest.mark.parametrize("draw, limit, side, match", [x[1:] for x in LIMITS], ids=[x[0] for x in LIMITS])
def test_one_grid_step_past_the_limit_raises(draw, limit, side, match):
    """The limit plus (maximum) or minus (minimum) one GRID step (5 nm): RuleError naming the rule."""
    with pytest.raises(RuleError, match=match):
        draw(round(limit() + side * GRID, 4))


@pytest.mark.parametrize("draw, limit, side, match", [x[1:] for x in LIMITS], ids=[x[0] for x in LIMITS])
def test_exactly_at_the_limit_draws(draw, limit, side, match):
    """Exactly the limit (as the rule table gives it, unrounded): no error."""
    draw(limit())


def test_mos_width_at_act_a_passes_the_act_a_check():
    """mos W: Act.a - GRID raises Act.a; W = Act.a passes the Act.a check and is stopped by w_min instead (the
    larger limit, Cnt.a + 2 Cnt.c), whose error does not name Act.a."""
    assert w_min() > rule("Act_a")
    with pytest.raises(RuleError, match=r"Act\.a"):
        mos(Cell("x"), "sg13_lv_nmos", 0.5, 0.5, round(rule("Act_a") - GRID, 4))
    with pytest.raises(RuleError) as e:
        mos(Cell("x"), "sg13_lv_nmos", 0.5, 0.5, rule("Act_a"))
    assert "Act.a" not in str(e.value) and "Cnt.c" in str(e.value)
