"""The 6.30 um row template: every y level and edge of a cell, derived once from the rule table.

Template choices (ours, not kit rules) are the four named constants below; every other number
is computed from kit rules here, so cell code never holds a raw dimension. See docs/template.md.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from .rules import rule, snap

TRACK_PITCH_Y = 0.42   # horizontal routing pitch (Metal1/3/5), tech LEF Metal1 PITCH
TRACKS_PER_ROW = 15    # row height = 15 tracks
SITE_W = 0.48          # site width = vertical routing pitch (Metal2/4), tech LEF Metal2 PITCH
RAIL_W = 0.48          # Metal1 VDD/VSS rail width, centred on the row edge
ROW_H = round(TRACK_PITCH_Y * TRACKS_PER_ROW, 4)   # 6.30 um


def m2_track_x(k: int) -> float:
    """x of the k-th vertical (Metal2) track in cell coordinates: site centres."""
    return round(SITE_W / 2 + k * SITE_W, 4)


def m1_track_y(k: int) -> float:
    """y of the k-th horizontal (Metal1) track: 15 per row, half a pitch off the rails."""
    return round(TRACK_PITCH_Y / 2 + k * TRACK_PITCH_Y, 4)


def rail_via_keep() -> float:
    """How far from a row edge a cell's Metal2 and Metal3 must stay. The block's power grid joins the Metal1
    rails to its vertical straps with via arrays (Via1..Via3) centred on the rail, at any x; their Metal2 and
    Metal3 pads reach Vn_a/2 + Vn_c1 off the rail centre (the larger enclosure, along the rail or across it),
    and a cell shape keeps Mn.b beyond them (measured: kit DRC M2.b in the routed block, docs/template.md)."""
    return snap(rule("Vn_a") / 2 + rule("Vn_c1") + rule("Mn_b"), "up")


@dataclass(frozen=True)
class Template:
    # rail tie strips (contacted) centred on y = 0 (ptap, VSS) and y = ROW_H (ntap, VDD)
    tap_act_half: float      # Cnt.a/2 + Cnt.c
    tap_psd_half: float      # + pSD.c1
    # uncontacted ring sides, centred on the cell edges x = 0 and x = W
    side_act_half: float     # Act.a/2
    side_psd_half: float     # pSD.a/2
    # NMOS band (devices bottom-aligned at n_bot)
    n_bot: float
    n_top: float
    # gate bar above NMOS / below PMOS: offsets from the activ edge
    bar_gap: float           # activ edge to poly bar (>= Gat.d), set so the bar contact clears source Metal1
    bar_h: float             # Cnt.a + 2 Cnt.d
    # middle ptap strip of the NMOS ring
    ptap_mid_bot: float
    ptap_mid_top: float
    nwell_bot: float
    # middle ntap strip of the PMOS ring
    ntap_mid_bot: float
    ntap_mid_top: float
    # PMOS band (devices top-aligned at p_top)
    p_bot: float
    p_top: float
    psd_band_bot: float      # fixed pSD band over the PMOS region
    psd_band_top: float
    psd_band_inset: float    # band x edges, inset from the cell edge (pSD.b across an abutment)
    nwell_top: float
    nwell_overhang: float    # NWell beyond the left/right cell edge (NW.e around the ring sides)
    x_dev_min: float         # nearest activ edge of a device to a cell edge

    @property
    def wn_max(self) -> float:
        return round(self.n_top - self.n_bot, 4)

    @property
    def wp_max(self) -> float:
        return round(self.p_top - self.p_bot, 4)


# share of the free height that goes to the NMOS band; the rest is PMOS (mobility ratio ~ 1.5)
N_SHARE = 0.4


@lru_cache(maxsize=None)
def template() -> Template:
    r = rule
    tap_act_half = r("Cnt_a") / 2 + r("Cnt_c")
    tap_psd_half = tap_act_half + r("pSD_c1")
    side_act_half = snap(r("Act_a") / 2, "up")
    side_psd_half = snap(r("pSD_a") / 2, "up")
    # NMOS bottom: pSD of the VSS strip must clear N+ Activ (pSD.d) and the NFET gate (pSD.j)
    n_bot = snap(tap_psd_half + max(r("pSD_d"), r("pSD_j")), "up")
    # gate bar: its contact's Metal1 must clear the source Metal1 that ends Cnt.c - M1.c1 below the activ top
    cont_above = max(r("Cnt_e"), r("M1_b") + 2 * r("M1_c1") - r("Cnt_c"))
    bar_gap = snap(cont_above - r("Cnt_d"), "up")
    bar_h = r("Cnt_a") + 2 * r("Cnt_d")
    bar_reach = bar_gap + bar_h            # activ edge to far side of the bar
    # fixed stack between the two bands, bottom to top
    ptap_gap = snap(max(bar_reach + r("Gat_d"), r("pSD_j") + side_psd_half - side_act_half), "up")
    ntap_to_p = snap(max(bar_reach + r("Gat_d"), r("pSD_i") + r("pSD_d1"), r("Act_b")), "up")
    middle = ptap_gap + r("Act_a") + r("NW_f") + r("NW_e") + r("Act_a") + ntap_to_p
    # PMOS top: its pSD (pSD.i beyond the gate) must clear the VDD ntap (pSD.d1) and its Cont (Cnt.g1)
    p_top = snap(ROW_H - max(tap_act_half + r("pSD_d1"), r("Cnt_a") / 2 + r("Cnt_g1")) - r("pSD_i"), "down")
    free = p_top - n_bot - middle
    n_top = snap(n_bot + free * N_SHARE, "down")
    ptap_mid_bot = round(n_top + ptap_gap, 4)
    ptap_mid_top = round(ptap_mid_bot + r("Act_a"), 4)
    nwell_bot = round(ptap_mid_top + r("NW_f"), 4)
    ntap_mid_bot = round(nwell_bot + r("NW_e"), 4)
    ntap_mid_top = round(ntap_mid_bot + r("Act_a"), 4)
    p_bot = round(ntap_mid_top + ntap_to_p, 4)
    side_psd_clear = side_psd_half + r("pSD_d")           # N+ activ from the ptap ring side's pSD
    x_dev_min = snap(max(side_psd_clear, side_act_half + r("Act_b")), "up")
    return Template(
        tap_act_half=tap_act_half, tap_psd_half=tap_psd_half,
        side_act_half=side_act_half, side_psd_half=side_psd_half,
        n_bot=n_bot, n_top=n_top, bar_gap=bar_gap, bar_h=bar_h,
        ptap_mid_bot=ptap_mid_bot, ptap_mid_top=ptap_mid_top, nwell_bot=nwell_bot,
        ntap_mid_bot=ntap_mid_bot, ntap_mid_top=ntap_mid_top,
        p_bot=p_bot, p_top=p_top,
        psd_band_bot=round(p_bot - r("pSD_i"), 4), psd_band_top=round(p_top + r("pSD_i"), 4),
        psd_band_inset=snap(r("pSD_b") / 2, "up"),
        nwell_top=round(ROW_H + tap_act_half + r("NW_e"), 4),
        nwell_overhang=round(side_act_half + r("NW_e"), 4),
        x_dev_min=x_dev_min,
    )
