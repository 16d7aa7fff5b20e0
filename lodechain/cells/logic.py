"""Inverters and buffers in drives 1, 2, 4, 8 (kit-like widths: 0.74 / 1.12 um per unit drive)."""
from __future__ import annotations

from functools import partial

from ..rules import rule, snap
from ..template import template
from .frame import frame
from ..primitives import col_pitch, m1_hline
from ..template import m1_track_y
from .stage import (STRAP_TRACK, fingers_for, first_col_offset, input_pin, inverter_stage, middle_span, pin_on_track,
                    sites_for, stage_length, track_offset, x_for_col_on_track)

WN_UNIT = 0.74   # NMOS width per unit drive (um): sizing choice, ratio 1.5 for equal rise/fall
WP_UNIT = 1.12


def _widths(drive: float) -> tuple[float, float, int]:
    nf = fingers_for(WN_UNIT * drive, WP_UNIT * drive)
    return snap(WN_UNIT * drive / nf, "down"), snap(WP_UNIT * drive / nf, "down"), nf


def inv(drive: int):
    wn, wp, nf = _widths(drive)
    x0 = x_for_col_on_track(template().x_dev_min, first_col_offset())
    nsites = sites_for(x0 + stage_length(nf))
    c = frame(f"lode_inv_{drive}", nsites)
    st = inverter_stage(c, x0, wn, wp, nf)
    y0, y1 = middle_span(st)
    input_pin(c, st, "A")
    pin_on_track(c, "Y", min(st.drains, key=track_offset), y0, y1)
    return c


def buf(drive: int):
    """Two stages: a first stage of a quarter of the output drive (at least unit), then the output stage."""
    wn1, wp1, nf1 = _widths(max(1, drive / 4))
    wn2, wp2, nf2 = _widths(drive)
    t = template()
    x0 = x_for_col_on_track(t.x_dev_min, first_col_offset())
    x1_min = x0 + stage_length(nf1) + rule("Act_b")
    # put the output stage's first drain (one column pitch in) on a track
    x1 = x_for_col_on_track(x1_min, first_col_offset() + col_pitch(rule("Gat_a")))
    nsites = sites_for(x1 + stage_length(nf2))
    c = frame(f"lode_buf_{drive}", nsites)
    s1 = inverter_stage(c, x0, wn1, wp1, nf1)
    s2 = inverter_stage(c, x1, wn2, wp2, nf2)
    m1_hline(c, m1_track_y(STRAP_TRACK), s1.drains[-1], s2.n.cols[0])
    input_pin(c, s1, "A")
    y0, y1 = middle_span(s2)
    pin_on_track(c, "X", s2.drains[0], y0, y1)
    return c


CELLS = {f"lode_inv_{d}": partial(inv, d) for d in (1, 2, 4, 8)}
CELLS.update({f"lode_buf_{d}": partial(buf, d) for d in (1, 2, 4, 8)})
