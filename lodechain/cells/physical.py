"""Physical-only cells: the well tap (contacted ptap and ntap columns) and fill cells of 1, 2, 4, 8 sites.
Every cell already carries its own rings; the tap cell adds contacted columns for rows of long cells
and gives the flow a tap it can place at a fixed pitch."""
from __future__ import annotations

from functools import partial

from ..geometry import Box
from ..primitives import contact_row, m1_vline, tap_strip
from ..rules import rule
from ..template import ROW_H, SITE_W, template
from .frame import frame

TAP_SITES = 2


def tap():
    t = template()
    c = frame("lode_tap", TAP_SITES, pmos_band=False, psd_fill=True)
    x = TAP_SITES * SITE_W / 2
    h = t.tap_act_half
    tap_strip(c, "ptap1", Box(x - h, 0, x + h, t.ptap_mid_top))
    tap_strip(c, "ntap1", Box(x - h, t.ntap_mid_bot, x + h, ROW_H))
    enc = rule("Cnt_c")
    for y0, y1, rail in ((h, t.ptap_mid_top, 0.0), (t.ntap_mid_bot, ROW_H - h, ROW_H)):
        cb = contact_row(c, x, y0 + enc, y1 - enc)
        m1_vline(c, x, min(rail, cb.y0 - rule("M1_c1")), max(rail, cb.y1 + rule("M1_c1")))
    return c


def fill(nsites: int):
    return frame(f"lode_fill_{nsites}", nsites, pmos_band=False, psd_fill=True)


CELLS = {"lode_tap": tap}
CELLS.update({f"lode_fill_{n}": partial(fill, n) for n in (1, 2, 4, 8)})
