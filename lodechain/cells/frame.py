"""Every cell's frame: boundary, Metal1 rails, the ptap ring around NMOS and the ntap ring around PMOS,
NWell and the fixed pSD band. Ring sides sit centred on the cell edges, so abutting cells share them."""
from __future__ import annotations

from ..geometry import Box, Cell
from ..primitives import contact_line, tap_strip
from ..rules import rule
from ..template import RAIL_W, ROW_H, SITE_W, template


def frame(name: str, nsites: int, *, pmos_band: bool = True, psd_fill: bool = False) -> Cell:
    """Start a cell of nsites sites. pmos_band=False leaves out the PMOS pSD band (cells without PMOS);
    psd_fill=True covers the NMOS ring interior with pSD (cells without NMOS, where a narrow
    interior would leave a pSD notch below pSD.b)."""
    if nsites < 1:
        raise ValueError(f"{name}: a cell needs at least one site, got {nsites}")
    t = template()
    c = Cell(name)
    w = round(nsites * SITE_W, 4)
    c.width = w
    c.rect("prBoundary.boundary", 0, 0, w, ROW_H)
    # rails: pins with the ABUTMENT shape in the LEF
    c.pin("VSS", "Metal1", Box(0, -RAIL_W / 2, w, RAIL_W / 2))
    c.pin("VDD", "Metal1", Box(0, ROW_H - RAIL_W / 2, w, ROW_H + RAIL_W / 2))
    sa, sp, ta = t.side_act_half, t.side_psd_half, t.tap_act_half
    # ptap ring: contacted strip under VSS, uncontacted sides and middle strip
    tap_strip(c, "ptap1", Box(-sa, -ta, w + sa, ta))
    mid = (t.ptap_mid_bot + t.ptap_mid_top) / 2
    tap_strip(c, "ptap1", Box(-sa, t.ptap_mid_bot, w + sa, t.ptap_mid_top), Box(-sp, mid - sp, w + sp, mid + sp))
    for x in (0.0, w):
        tap_strip(c, "ptap1", Box(x - sa, 0, x + sa, t.ptap_mid_top), Box(x - sp, 0, x + sp, mid))
    # ntap ring: contacted strip under VDD, uncontacted sides and middle strip, all in NWell
    tap_strip(c, "ntap1", Box(-sa, ROW_H - ta, w + sa, ROW_H + ta))
    tap_strip(c, "ntap1", Box(-sa, t.ntap_mid_bot, w + sa, t.ntap_mid_top))
    for x in (0.0, w):
        tap_strip(c, "ntap1", Box(x - sa, t.ntap_mid_bot, x + sa, ROW_H))
    contact_line(c, 0.0, SITE_W / 2, w - SITE_W / 2, SITE_W)
    contact_line(c, ROW_H, SITE_W / 2, w - SITE_W / 2, SITE_W)
    c.rect("NWell", -t.nwell_overhang, t.nwell_bot, w + t.nwell_overhang, t.nwell_top)
    if pmos_band:
        c.rect("pSD", t.psd_band_inset, t.psd_band_bot, w - t.psd_band_inset, t.psd_band_top)
    if psd_fill:
        c.rect("pSD", 0, 0, w, mid)
    return c
