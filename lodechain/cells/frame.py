"""Every cell's frame: boundary, Metal1 rails, the ptap ring around NMOS and the ntap ring around PMOS,
NWell and the fixed pSD band. Ring sides sit centred on the cell edges, so abutting cells share them."""
from __future__ import annotations

from ..geometry import Box, Cell
from ..primitives import contact_line, tap_strip
from ..rules import rule
from ..template import RAIL_W, ROW_H, SITE_W, template


def frame(name: str, nsites: int, *, pmos_band: bool = True, psd_fill: bool = False,
          island: tuple[float, float] | None = None, island_nwell_bot: float | None = None) -> Cell:
    """Start a cell of nsites sites. pmos_band=False leaves out the PMOS pSD band (cells without PMOS);
    psd_fill=True covers the NMOS ring interior with pSD (cells without NMOS, where a narrow
    interior would leave a pSD notch below pSD.b).

    island=(x0, x1) (3.3 V cells, docs/template.md "3.3 V cells"): between x0 and x1 the frame leaves out
    the middle ptap and ntap strips, the core NWell below the VDD tie strip and the pSD band, so the cell
    can put its own wells there; rails, rail tie strips, ring sides and the NWell under the VDD strip stay.
    island_nwell_bot: bottom of that NWell inside the island (default: NW.e below the VDD strip's Activ).
    Without island every shape is exactly as before."""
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
    if island is None:
        tap_strip(c, "ptap1", Box(-sa, t.ptap_mid_bot, w + sa, t.ptap_mid_top), Box(-sp, mid - sp, w + sp, mid + sp))
    for x in (0.0, w):
        tap_strip(c, "ptap1", Box(x - sa, 0, x + sa, t.ptap_mid_top), Box(x - sp, 0, x + sp, mid))
    # ntap ring: contacted strip under VDD, uncontacted sides and middle strip, all in NWell
    tap_strip(c, "ntap1", Box(-sa, ROW_H - ta, w + sa, ROW_H + ta))
    if island is None:
        tap_strip(c, "ntap1", Box(-sa, t.ntap_mid_bot, w + sa, t.ntap_mid_top))
    for x in (0.0, w):
        tap_strip(c, "ntap1", Box(x - sa, t.ntap_mid_bot, x + sa, ROW_H))
    contact_line(c, 0.0, SITE_W / 2, w - SITE_W / 2, SITE_W)
    contact_line(c, ROW_H, SITE_W / 2, w - SITE_W / 2, SITE_W)
    if island is not None:
        _island_pieces(c, t, w, island, pmos_band, island_nwell_bot)
    else:
        c.rect("NWell", -t.nwell_overhang, t.nwell_bot, w + t.nwell_overhang, t.nwell_top)
    if pmos_band and island is None:
        c.rect("pSD", t.psd_band_inset, t.psd_band_bot, w - t.psd_band_inset, t.psd_band_top)
    if psd_fill:
        c.rect("pSD", 0, 0, w, mid)
    return c


def _island_pieces(c: Cell, t, w: float, island: tuple[float, float], pmos_band: bool,
                   nwell_bot: float | None = None) -> None:
    """Core wells and strips left and right of the island (x0, x1), cut at its edges.

    A cut at x0 = NWell overhang (or x1 = w - overhang) is an edge cut: the part outside is only the ring
    side already on the cell edge (its NWell, middle strips and side strips), no pSD band. Any other cut
    closes both rings there with side strips, like a cell edge: ntap side NW.e inside the NWell end, ptap
    side pSD.c1 inside the pSD end, the pSD band stopping pSD.d1 short of the ntap side.
    Inside the island only the NWell under the VDD tie strip remains (NW.e round the strip's Activ)."""
    x0, x1 = island
    sa, sp, ta = t.side_act_half, t.side_psd_half, t.tap_act_half
    ovh = t.nwell_overhang
    if not (ovh - 1e-9 <= x0 < x1 <= w - ovh + 1e-9):
        raise ValueError(f"{c.name}: island {island} must lie in [{ovh}, {w - ovh}]")
    mid = (t.ptap_mid_bot + t.ptap_mid_top) / 2
    r = rule
    for side in (-1, 1):                     # -1: part left of x0, +1: part right of x1
        cut = x0 if side < 0 else x1
        edge = abs(cut - (ovh if side < 0 else w - ovh)) < 1e-9

        def span(a: float, b: float) -> tuple[float, float]:
            return (min(a, b), max(a, b))

        nw = span(cut, (-ovh if side < 0 else w + ovh))
        c.rect("NWell", nw[0], t.nwell_bot, nw[1], t.nwell_top)
        edge_act = -sa if side < 0 else w + sa
        edge_psd = -sp if side < 0 else w + sp
        ptap_end = cut + side * r("pSD_c1")   # Activ end, pSD.c1 inside the pSD end at the cut
        ntap_end = cut + side * r("NW_e")     # Activ end, NW.e inside the NWell end at the cut
        a, p = span(ptap_end, edge_act), span(cut, edge_psd)
        tap_strip(c, "ptap1", Box(a[0], t.ptap_mid_bot, a[1], t.ptap_mid_top), Box(p[0], mid - sp, p[1], mid + sp))
        a = span(ntap_end, edge_act)
        tap_strip(c, "ntap1", Box(a[0], t.ntap_mid_bot, a[1], t.ntap_mid_top))
        if edge:
            continue
        # side strips closing both rings at the cut
        a = span(ntap_end, ntap_end + side * r("Act_a"))
        tap_strip(c, "ntap1", Box(a[0], t.ntap_mid_bot, a[1], ROW_H))
        a = span(ptap_end, ptap_end + side * r("Act_a"))
        p = span(cut, cut + side * max(r("pSD_a"), r("Act_a") + r("pSD_c1")))
        tap_strip(c, "ptap1", Box(a[0], 0, a[1], t.ptap_mid_top), Box(p[0], 0, p[1], mid))
        if pmos_band:
            band_end = ntap_end + side * (r("Act_a") + r("pSD_d1"))
            b = span(band_end, (t.psd_band_inset if side < 0 else w - t.psd_band_inset))
            if b[1] - b[0] + 1e-9 >= r("pSD_a"):
                c.rect("pSD", b[0], t.psd_band_bot, b[1], t.psd_band_top)
    top_bot = ROW_H - ta - r("NW_e")
    if nwell_bot is not None and nwell_bot > top_bot + 1e-9:
        raise ValueError(f"{c.name}: island NWell bottom {nwell_bot} leaves the VDD strip's Activ without NW.e")
    c.rect("NWell", x0, top_bot if nwell_bot is None else nwell_bot, x1, t.nwell_top)
