"""Tie cells. One two-transistor loop drives both levels: the PMOS (gate LO) pulls HI up, the NMOS
(gate HI) pulls LO down, so the only stable state is HI=1, LO=0 and no gate sees a rail directly.
lode_tiehi exposes HI, lode_tielo exposes LO."""
from __future__ import annotations

from functools import partial

from ..primitives import col_pitch, gate_bar, m1_hline, m1_vline, mos
from ..rules import rule
from ..template import ROW_H, m1_track_y, template
from .frame import frame
from .logic import WN_UNIT, WP_UNIT
from .stage import first_col_offset, pin_on_track, sites_for, x_for_col_on_track

LO_TRACK, HI_TRACK = 5, 8   # middle-region Metal1 tracks of the two crossing nets


def tie(out: str):
    t = template()
    x0 = x_for_col_on_track(t.x_dev_min, first_col_offset())
    l = rule("Gat_a")
    x_lo = round(x0 + first_col_offset() + 2 * col_pitch(l), 4)     # column beyond the drain for the P gate contact
    pad_half = rule("Cnt_a") / 2 + rule("Cnt_d")
    nsites = sites_for(x_lo + pad_half, rule("Gat_d") + t.side_act_half)   # P gate pad to the ring side
    c = frame(f"lode_tie{out.lower()}", nsites)
    n = mos(c, "sg13_lv_nmos", x0, t.n_bot, WN_UNIT, 1, grow="up")      # gate HI, drain LO
    p = mos(c, "sg13_lv_pmos", x0, t.p_top, WP_UNIT, 1, grow="down")    # gate LO, drain HI
    m1_vline(c, n.cols[0], 0, n.col_m1[0].y1)
    m1_vline(c, p.cols[0], p.col_m1[0].y0, ROW_H)
    pad_hi = gate_bar(c, n, n.cols[0], bar_gap=t.bar_gap)
    pad_lo = gate_bar(c, p, x_lo, bar_gap=t.bar_gap)
    y_lo, y_hi = m1_track_y(LO_TRACK), m1_track_y(HI_TRACK)
    w = rule("M1_a")
    # LO: NMOS drain up to y_lo, right to x_lo, up to the PMOS gate contact
    m1_vline(c, n.cols[1], n.col_m1[1].y0, y_lo + w / 2)
    m1_hline(c, y_lo, n.cols[1] - w / 2, x_lo + w / 2)
    lo = m1_vline(c, x_lo, y_lo - w / 2, pad_lo.cy)
    # HI: PMOS drain down to y_hi, left to the first column, down to the NMOS gate contact
    m1_vline(c, p.cols[1], y_hi - w / 2, p.col_m1[1].y1)
    m1_hline(c, y_hi, n.cols[0] - w / 2, p.cols[1] + w / 2)
    hi = m1_vline(c, n.cols[0], pad_hi.cy, y_hi + w / 2)
    if out == "HI":
        pin_on_track(c, "L_HI", n.cols[0], hi.y0, hi.y1)
    else:
        pin_on_track(c, "L_LO", x_lo, lo.y0, lo.y1)
    return c


CELLS = {"lode_tiehi": partial(tie, "HI"), "lode_tielo": partial(tie, "LO")}
