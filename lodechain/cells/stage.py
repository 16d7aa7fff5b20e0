"""A CMOS inverter stage in the template: NMOS and PMOS with nf fingers, S/D alternating from a source.

Sources go to the rails, drains join N to P on vertical Metal1, the gates join on poly bars contacted
at the first (source) column, and the input runs on Metal1 up that column between the two bars.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..geometry import Box, Cell
from ..primitives import Mos, col_pitch, gate_bar, m1_hline, m1_vline, mos, sd_ext
from ..rules import RuleError, rule, snap
from ..template import RAIL_W, ROW_H, SITE_W, m1_track_y, template

STRAP_TRACK = 6          # Metal1 track (in the middle of the row) for straps joining drains


@dataclass
class Stage:
    n: Mos
    p: Mos
    in_line: Box          # Metal1 between the two gate contacts (input)
    drains: list[float]   # x of the drain columns
    out_lines: list[Box]  # Metal1 drain lines N to P

    @property
    def x_right(self) -> float:
        return max(self.n.act.x1, self.p.act.x1)


def fingers_for(wn_total: float, wp_total: float) -> int:
    """Fewest fingers (1 or an even number) whose widths fit the template bands."""
    t = template()
    nf = max(math.ceil(wn_total / t.wn_max - 1e-9), math.ceil(wp_total / t.wp_max - 1e-9))
    return 1 if nf == 1 else nf + (nf % 2)


def stage_length(nf: int, l: float | None = None) -> float:
    l = rule("Gat_a") if l is None else l
    return 2 * sd_ext() + nf * l + (nf - 1) * (col_pitch(l) - l)


def inverter_stage(c: Cell, x_left: float, wn: float, wp: float, nf: int) -> Stage:
    """wn, wp are per-finger widths. Drains sit on odd columns and are joined on STRAP_TRACK."""
    t = template()
    if wn > t.wn_max + 1e-9 or wp > t.wp_max + 1e-9:
        raise RuleError(f"finger widths {wn}/{wp} um exceed the template bands {t.wn_max}/{t.wp_max} um")
    n = mos(c, "sg13_lv_nmos", x_left, t.n_bot, wn, nf, grow="up")
    p = mos(c, "sg13_lv_pmos", x_left, t.p_top, wp, nf, grow="down")
    for i, x in enumerate(n.cols):
        if i % 2 == 0:   # sources to the rails
            m1_vline(c, x, 0, n.col_m1[i].y1)
            m1_vline(c, x, p.col_m1[i].y0, ROW_H)
    drains = [x for i, x in enumerate(n.cols) if i % 2 == 1]
    outs = [c.rect("Metal1", n.col_m1[i].x0, n.col_m1[i].y0, n.col_m1[i].x1, p.col_m1[i].y1)
            for i in range(1, nf + 1, 2)]
    pn = gate_bar(c, n, n.cols[0], bar_gap=t.bar_gap)
    pp = gate_bar(c, p, p.cols[0], bar_gap=t.bar_gap)
    in_line = m1_vline(c, n.cols[0], pn.cy, pp.cy)
    if len(drains) > 1:
        m1_hline(c, m1_track_y(STRAP_TRACK), drains[0], drains[-1])
    return Stage(n, p, in_line, drains, outs)


def x_for_col_on_track(x_min: float, col_offset: float) -> float:
    """Smallest Activ left edge >= x_min that puts the column at col_offset from it on a Metal2 track."""
    k = math.ceil((x_min + col_offset - SITE_W / 2) / SITE_W - 1e-9)
    return snap(SITE_W / 2 + k * SITE_W - col_offset)


def first_col_offset() -> float:
    return rule("Cnt_c") + rule("Cnt_a") / 2


def sites_for(x_right: float, margin: float | None = None) -> int:
    """Sites needed for drawing up to x_right plus margin (default: the device-to-edge distance)."""
    margin = template().x_dev_min if margin is None else margin
    return math.ceil((x_right + margin) / SITE_W - 1e-9)


def track_offset(x: float) -> float:
    """Distance from x to the nearest Metal2 track."""
    k = round((x - SITE_W / 2) / SITE_W)
    return abs(x - (SITE_W / 2 + k * SITE_W))


def pin_on_track(c: Cell, net: str, x: float, y0: float, y1: float) -> Box:
    """Pin shape over a vertical Metal1 line at x, widened to cover the nearest Metal2 track with Via1 room."""
    k = round((x - SITE_W / 2) / SITE_W)
    xt = SITE_W / 2 + k * SITE_W
    half_via = rule("V1_a") / 2 + rule("V1_c")
    half = rule("M1_a") / 2
    b = Box(snap(min(x - half, xt - half_via), "down"), y0, snap(max(x + half, xt + half_via), "up"), y1)
    return c.pin(net, "Metal1", b)


def input_pin(c: Cell, st: Stage, net: str) -> Box:
    """The stage's input line as a pin, widened to a full Via1 landing on its Metal2 track."""
    return pin_on_track(c, net, st.n.cols[0], st.in_line.y0, st.in_line.y1)


def middle_span(st: Stage) -> tuple[float, float]:
    """y range of the Metal1 between the two bands (for pin shapes)."""
    return st.n.act.y1, st.p.act.y0
