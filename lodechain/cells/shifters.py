"""Level shifters 1.2 V <-> 3.3 V and the isolation cell (issue 7). Circuits, sizing and the 3.3 V
template: docs/level_shifters.md and docs/template.md ("3.3 V cells").

lode_lsup_{1,2}  A (core, VDD) -> X (VDDH): LV inverter A->AB; HV NMOS pull-downs MN1 (gate A, drain N1)
                 and MN2 (gate AB, drain N2); cross-coupled HV PMOS MP1 (N2 -> N1), MP2 (N1 -> N2) on
                 VDDH; HV output inverter N1 -> X on VDDH. X = A.
lode_lsdn_{1,2}  A (VDDH domain) -> X (VDD): HV inverter on VDD (thick gate oxide takes 3.3 V on the
                 gate), LV output inverter. X = A.
lode_iso         X = A & !ISO on VDD: LV inverter A->AN and NOR2(AN, ISO); ISO=1 clamps X to 0.

Every HV device is drawn by primitives.mos (which adds ThickGateOx). The up-shifter uses
frame(..., island=...): its HV NMOS sit in their own ptap ring and its HV PMOS in a separate NWell
on VDDH with its own ntap ring, NW.b1 from every core NWell; VDDH arrives on a Metal3 strap.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import partial

from ..geometry import Box, Cell
from ..primitives import Mos, col_pitch, contact_row, gate_bar, m1_hline, m1_vline, mos, sd_ext, tap_strip
from ..rules import RuleError, rule, snap
from ..template import RAIL_W, ROW_H, SITE_W, m1_track_y, rail_via_keep, template
from .frame import frame
from .logic import WN_UNIT, WP_UNIT
from .stage import (STRAP_TRACK, first_col_offset, fingers_for, input_pin, inverter_stage, middle_span, pin_on_track,
                    sites_for, stage_length, x_for_col_on_track)

# ---- sizing (design choices; simulated in tests/test_ls_char.py, reasoning in docs/level_shifters.md) ----
WN_PULL = 2.6      # up-shifter pull-downs MN1/MN2 (HV NMOS, gate driven from VDD = 1.08..1.32 V)
WP_KEEP = 0.5      # cross-coupled HV PMOS MP1/MP2: narrow ...
LP_KEEP = 0.6      # ... and long, so MN1/MN2 at 1.08 V win against them at VDDH = 3.6 V
WN_OUT = 1.0       # HV output inverter per unit drive
WP_OUT = 1.15      # (about the tallest HV PMOS the VDDH NWell holds, see hv_levels())
WN_DN = 0.8        # down-shifter HV input inverter (on VDD): NMOS, tallest the NMOS band holds
WP_DN = 1.5        # ... PMOS per finger, two fingers: it has only VDD (1.08 V) of gate drive
NF_DN_P = 2
WN_NOR = 0.74      # isolation NOR2: NMOS in parallel
WP_NOR = 2.0       # PMOS in series
VDDH_M3_TRACK = 1  # the Metal3 track reserved for the VDDH strap (y = m1_track_y(1)), width Mn.a
CHANNEL_TRACKS = 4  # Metal1 tracks over the up-shifter's devices for N1, N2, X, AB


def tgo_y() -> float:
    """ThickGateOx beyond the Activ across the gates, as primitives.mos draws it (TGO.a, TGO.c past Gat.c)."""
    return max(rule("TGO_a"), rule("TGO_c") - rule("Gat_c")) + rule("Gat_c")


def tgo_clear() -> float:
    """Activ of an HV device to Activ outside ThickGateOx: TGO.a + TGO.b."""
    return rule("TGO_a") + rule("TGO_b")


def mos_len(nf: int, l: float) -> float:
    return 2 * sd_ext() + nf * l + (nf - 1) * (col_pitch(l) - l)


def col_x(x_left: float, k: int, l: float) -> float:
    """Centre of contact column k of a device whose Activ starts at x_left (as primitives.mos places it)."""
    return snap(x_left + rule("Cnt_c") + rule("Cnt_a") / 2 + k * col_pitch(l))


def pad_half() -> float:
    """Half width of the Metal1 pad over a gate contact (Cnt.a/2 + M1.c1)."""
    return rule("Cnt_a") / 2 + rule("M1_c1")


def pad_clear() -> float:
    """Gate-contact centre to the centre of a neighbouring Metal1 line: pad + M1.b + line."""
    return snap(pad_half() + rule("M1_b") + rule("M1_a") / 2, "up")


def _tgo_box(ms: list[Mos]) -> Box:
    e = tgo_y()
    return Box(min(m.act.x0 for m in ms) - rule("TGO_a"), min(m.act.y0 for m in ms) - e,
               max(m.act.x1 for m in ms) + rule("TGO_a"), max(m.act.y1 for m in ms) + e)


# ------------------------------------------------------------------ up-shifter vertical plan
# The kit deck generates nBuLay under wide NWell: NWell sized by -1.495 um, then by +0.495 um
# (libs.tech/klayout/tech/drc/ihp-sg13g2.drc, nbulay_gen_sized). Deck constants, not rule-table values.
NBL_GEN_SHRINK = 1.495
NBL_GEN_GROW = 0.495


def tgo_edge() -> float:
    """ThickGateOx to a cell edge: half of TGO.e, so two cells' ThickGateOx abutting keep TGO.e."""
    return snap(rule("TGO_e") / 2, "up")


@dataclass(frozen=True)
class HvLevels:
    n_bot: float          # HV NMOS Activ bottom (ptap island)
    ring_top: tuple       # (y0, y1) of the NMOS ring's top ptap strip
    island_nw_bot: float  # bottom of the core NWell under the VDD strip inside the island
    nw: tuple             # (y0, y1) of the VDDH NWell
    ntap: tuple           # (y0, y1) of the VDDH ntap strips (contacted, on both sides of the HV PMOS)
    p_bot: float          # HV PMOS Activ bottom
    p_top_max: float
    tracks: tuple         # Metal1 channel track centres, bottom to top
    jump_y: float         # centre of the lower Via1 of a Metal2 jumper (below the lowest track)
    ring_tie_y: float     # centre of the contacted squares on the NMOS ring sides
    vddh_y: float         # Metal3 strap centre (and the Metal1 VDDH bus under the HV PMOS)


NBL_MARGIN = 0.1   # um kept on the generated nBuLay band of the island (below)


def island_nwell_bot() -> float:
    """Bottom s of the core NWell kept under the VDD strip across the island.

    Rows share the VDD rail flipped, so two cells' NWells meet there, and the kit deck generates nBuLay
    from the merged NWell (shrink, then grow: NBL_GEN_*; its edge ends d = 1.0 um inside the NWell's).
    Keeping NWell from s to the rail gives every pair of stacked cells NWell at least 2 (ROW_H - s) tall
    about the shared rail. When that band is tall enough, its generated nBuLay joins the nBuLay of every
    region around it and no notch below NBL.b is left; with the core frame's 0.39 um (tried first), a cell
    beside an island in the next row leaves two nBuLay blocks diagonal to each other about 1 um apart
    (tests/test_ls_layout.py shows the kit DRC reporting it)."""
    d = NBL_GEN_SHRINK - NBL_GEN_GROW                  # generated nBuLay edge inside the NWell edge
    t = template()
    # (a) the band's nBuLay at least NBL.a tall: 2 (ROW_H - s) - 2 d >= NBL.a
    # (b) at a row end (no cell in the other row) the single row's NWell starts at its VDD strip
    #     (tap_act_half + NW.e past the rail); its nBuLay must overlap the band's: ROW_H - s - d >= d - that
    half = max(rule("NBL_a") / 2 + d, 2 * d - (t.tap_act_half + rule("NW_e")))
    return snap(ROW_H - half - NBL_MARGIN, "down")


def hv_levels() -> HvLevels:
    t, r = template(), rule
    ta = t.tap_act_half
    n_bot = snap(max(ta + r("TGO_b") + tgo_y(), t.tap_psd_half + r("pSD_j1"), tgo_edge() + tgo_y()), "up")
    s = island_nwell_bot()
    ring_top = (round(s - r("NW_f") - r("Act_a"), 4), round(s - r("NW_f"), 4))
    nw_bot = round(ta + r("NW_f"), 4)
    # NW.b1 from the island's core NWell (the row above's, at ROW_H - ta - NW.e, is farther)
    nw_top = round(min(s, ROW_H - ta - r("NW_e")) - r("NW_b1"), 4)
    ntap = (round(nw_bot + r("NW_e"), 4), round(nw_top - r("NW_e"), 4))
    vddh_y = m1_track_y(VDDH_M3_TRACK)
    bus_top = vddh_y + (r("V1_a") / 2 + r("V1_c1"))          # the VDDH via pads on the Metal1 bus
    p_bot = snap(max(nw_bot + r("NW_c1"), ta + r("TGO_b") + tgo_y(), tgo_edge() + tgo_y(),
                     bus_top + r("M1_b") - (r("Cnt_c") - r("M1_c1"))), "up")
    p_top_max = snap(nw_top - r("NW_c1"), "down")
    ch_w = r("V1_a") + 2 * r("V1_c")
    top = ROW_H - RAIL_W / 2 - r("M1_e") - ch_w / 2         # M1.e: the rail is wider than 0.3 um
    tracks = tuple(round(top - (CHANNEL_TRACKS - 1 - k) * (ch_w + r("M1_b")), 4) for k in range(CHANNEL_TRACKS))
    jump_y = round(tracks[0] - ch_w / 2 - r("M1_b") - r("V1_a") / 2 - r("V1_c1"), 4)
    # ring tie squares at the core ptap middle strip's height: below the core NWell (NW.f) on the left
    ring_tie_y = round((t.ptap_mid_bot + t.ptap_mid_top) / 2, 4)
    return HvLevels(n_bot, ring_top, s, (nw_bot, nw_top), ntap, p_bot, p_top_max, tracks, jump_y, ring_tie_y, vddh_y)


# ------------------------------------------------------------------ channel routing helper
class Channel:
    """Metal1 tracks over the devices; a terminal rises on Metal1 to its net's track, or, where it would
    cross another net's track, on a Metal2 jumper (Via1 below the lowest track, Via1 on its own track)."""

    def __init__(self, c: Cell, lv: HvLevels, nets: list[str]):
        self.c, self.lv, self.track = c, lv, {n: lv.tracks[i] for i, n in enumerate(nets)}
        self.terms: list[tuple[float, str, float]] = []   # (x, net, y where the terminal's Metal1 ends)
        self.extra: dict[str, list[float]] = {}           # net -> x where the track must reach (no terminal)

    def add(self, x: float, net: str, y_from: float) -> None:
        self.terms.append((x, net, y_from))

    def reach(self, net: str, x: float) -> None:
        self.extra.setdefault(net, []).append(x)

    def draw(self) -> dict[str, Box]:
        r, c = rule, self.c
        ch_w = r("V1_a") + 2 * r("V1_c")
        v_end = r("V1_a") / 2 + r("V1_c1")               # via centre to the end of an enclosing metal
        span = {}
        for x, n, _ in self.terms:
            span.setdefault(n, []).append(x)
        for n, xs in self.extra.items():
            span.setdefault(n, []).extend(xs)
        jumps = {}
        for x, n, y in self.terms:
            ty = self.track[n]
            jumps[(x, n)] = any(ty2 < ty and min(span[n2]) - 1e-9 <= x <= max(span[n2]) + 1e-9
                                for n2, ty2 in self.track.items() if n2 != n and n2 in span)
        lines = {}
        for n, xs in span.items():
            lo, hi = min(xs), max(xs)
            ends = [(x, jumps.get((x, n), False)) for x in xs]
            x0 = lo - (v_end if any(j for x, j in ends if x == lo) else ch_w / 2)
            x1 = hi + (v_end if any(j for x, j in ends if x == hi) else ch_w / 2)
            ty = self.track[n]
            lines[n] = c.rect("Metal1", x0, ty - ch_w / 2, x1, ty + ch_w / 2)
        for x, n, y in self.terms:
            ty = self.track[n]
            if not jumps[(x, n)]:
                m1_vline(c, x, y, ty)
                continue
            jy = self.lv.jump_y
            if y > jy - 1e-9:
                raise RuleError(f"{c.name}: terminal {n} at x={x} starts at y={y}, above the jumper via ({jy})")
            m1_vline(c, x, y, jy, w=r("V1_a") + 2 * r("V1_c"))      # as wide as the via pad: no notch
            # lower Via1 on a Metal1 pad (V1.c across, V1.c1 along y); upper Via1 on the track line, which
            # runs on along x; the Metal2 jumper encloses both (Mn.c across, Mn.c1 beyond each via)
            _via1(c, x, jy)
            c.rect("Via1", x - r("V1_a") / 2, ty - r("V1_a") / 2, x + r("V1_a") / 2, ty + r("V1_a") / 2)
            c.rect("Metal2", x - r("Mn_a") / 2, jy - v_end, x + r("Mn_a") / 2, ty + v_end)
        return lines


# ------------------------------------------------------------------ up-shifter
def lsup(drive: int) -> Cell:
    t, r, lv = template(), rule, hv_levels()
    l_lv, l_n, l_p = r("Gat_a"), r("Gat_a3"), r("Gat_a4")
    nf_out = drive
    # --- x plan, left to right: LV inverter | cut | NMOS ring [MN1 MN2][MN3] | VDDH NWell [MP1 MP2][MP3] | NW.b1
    x_lv = x_for_col_on_track(t.x_dev_min, first_col_offset())
    lv_col1 = col_x(x_lv, 1, l_lv)
    x_jump = snap(lv_col1 + pad_clear(), "up")                 # poly jumper contact right of the AB line
    jump_end = x_jump + r("Cnt_a") / 2 + r("Cnt_d")
    lv_act_x1 = x_lv + stage_length(1)
    # island cut: the core PMOS Activ needs pSD.c inside the band, which stops pSD.d1 short of the cut's
    # ntap side (NW.e inside the NWell end); the jumper poly clears the cut's ptap side pSD (pSD.a wide)
    x_i0 = snap(max(lv_act_x1 + r("pSD_c") + r("pSD_d1") + r("Act_a") + r("NW_e"),
                    jump_end + max(r("pSD_a"), r("Gat_d") + r("Act_a") + r("pSD_c1"))), "up")
    # NMOS ring sides: Act.a strips, each with one contacted square (tap_w) grown outwards at mid height
    # (LU.d1: the ring's top side is then within reach of a Cont); the left square's pSD keeps pSD.b
    # from the cut's ptap side, its Activ NW.f from the core NWell
    tap_w = r("Cnt_a") + 2 * r("Cnt_c")
    ring_l = snap(x_i0 + max(r("NW_f") + tap_w - r("Act_a"),
                             r("pSD_b") + r("pSD_c1") + tap_w - r("Act_a")), "up")
    x_n12 = snap(ring_l + r("Act_a") + tgo_clear(), "up")
    x_a = snap(col_x(x_n12, 0, l_n) - pad_clear(), "down")
    # A's gate contact sits left of MN1's Activ: its pad clears the N1 column, its poly clears the ring side
    if x_a - r("Cnt_a") / 2 - r("Cnt_d") < ring_l + r("Act_a") + r("Gat_d") - 1e-9:
        raise RuleError("lsup: no room for A's gate contact between the ptap ring side and MN1 (Gat.d)")
    x_n3 = snap(x_n12 + mos_len(2, l_n) + r("Act_b"), "up")
    ring_r = snap(x_n3 + mos_len(nf_out, l_n) + tgo_clear(), "up")
    nw_x0 = snap(ring_r + tap_w + r("NW_f"), "up")
    ntap_l = nw_x0 + r("NW_e")
    x_p12 = snap(ntap_l + tap_w + tgo_clear(), "up")
    x_p3 = snap(x_p12 + mos_len(2, LP_KEEP) + r("Act_b"), "up")
    ntap_r = snap(x_p3 + mos_len(nf_out, l_p) + tgo_clear(), "up")
    nw_x1 = ntap_r + tap_w + r("NW_e")
    w_min = nw_x1 + r("NW_b1") + t.nwell_overhang
    nsites = math.ceil(w_min / SITE_W - 1e-9)
    w = round(nsites * SITE_W, 4)
    name = f"lode_lsup_{drive}"
    c = frame(name, nsites, island=(x_i0, round(w - t.nwell_overhang, 4)), island_nwell_bot=lv.island_nw_bot)

    # --- LV inverter A -> AB in the core part, and the poly jumper that takes A under the AB line
    wn, wp = WN_UNIT, WP_UNIT
    st = inverter_stage(c, x_lv, wn, wp, 1)
    input_pin(c, st, "A")
    ya = st.in_line.y0                                        # NMOS gate-bar contact centre
    c.rect("GatPoly", st.n.gates[0].x0, ya - t.bar_h / 2, jump_end, ya + t.bar_h / 2)
    c.rect("Cont", x_jump - r("Cnt_a") / 2, ya - r("Cnt_a") / 2, x_jump + r("Cnt_a") / 2, ya + r("Cnt_a") / 2)
    c.rect("Metal1", x_jump - pad_half(), ya - r("Cnt_a") / 2, x_jump + pad_half(), ya + r("Cnt_a") / 2)

    # --- HV NMOS in their ptap ring (the ring's bottom side is the VSS tie strip)
    for x in (ring_l, ring_r):
        tap_strip(c, "ptap1", Box(x, 0, x + r("Act_a"), lv.ring_top[1]),
                  Box(x + r("Act_a") / 2 - t.side_psd_half, 0, x + r("Act_a") / 2 + t.side_psd_half, lv.ring_top[1]))
    ym = sum(lv.ring_top) / 2
    yc = lv.ring_tie_y
    for x0 in (ring_l + r("Act_a") - tap_w, ring_r):
        sq = Box(x0, yc - tap_w / 2, x0 + tap_w, yc + tap_w / 2)
        tap_strip(c, "ptap1", sq)
        c.rect("Cont", sq.cx - r("Cnt_a") / 2, yc - r("Cnt_a") / 2, sq.cx + r("Cnt_a") / 2, yc + r("Cnt_a") / 2)
        c.box("Metal1", sq)                                   # tap_w square: M1.d area
    tap_strip(c, "ptap1", Box(ring_l, lv.ring_top[0], ring_r + r("Act_a"), lv.ring_top[1]),
              Box(ring_l + r("Act_a") / 2 - t.side_psd_half, ym - t.side_psd_half,
                  ring_r + r("Act_a") / 2 + t.side_psd_half, ym + t.side_psd_half))
    n12 = mos(c, "sg13_hv_nmos", x_n12, lv.n_bot, WN_PULL, 2, l_n, grow="up")
    n3 = mos(c, "sg13_hv_nmos", x_n3, lv.n_bot, snap(WN_OUT), nf_out, l_n, grow="up")
    c.box("ThickGateOx", _tgo_box([n12, n3]))
    pa = gate_bar(c, n12, x_a, [0], bar_gap=t.bar_gap)                       # A
    pab = gate_bar(c, n12, _gate_cx(n12, 1), [1], bar_gap=t.bar_gap)         # AB
    pn3 = gate_bar(c, n3, _gate_cx(n3, 0), list(range(nf_out)), bar_gap=t.bar_gap)   # N1
    _sources_down(c, n12, [1])
    _sources_down(c, n3, range(0, nf_out + 1, 2))
    # A: jumper contact -> right at the jumper's height -> up to MN1's gate contact
    m1_path(c, [(x_jump, ya), (x_a, ya), (x_a, pa.cy)])

    # --- VDDH NWell with contacted ntap strips on both sides of the HV PMOS, and a Metal1 VDDH bus below them
    c.rect("NWell", nw_x0, lv.nw[0], nw_x1, lv.nw[1])
    taps = []
    for x in (ntap_l, ntap_r):
        tb = Box(x, lv.ntap[0], x + tap_w, lv.ntap[1])
        tap_strip(c, "ntap1", tb)
        cr = contact_row(c, tb.cx, tb.y0 + r("Cnt_c"), tb.y1 - r("Cnt_c"))
        taps.append(c.rect("Metal1", cr.x0, lv.vddh_y, cr.x1, cr.y1 + r("M1_c1")))
    bus_h = r("V1_a") + 2 * r("V1_c")
    bus = c.rect("Metal1", ntap_l + tap_w / 2 - r("Cnt_a") / 2, lv.vddh_y - bus_h / 2,
                 ntap_r + tap_w / 2 + r("Cnt_a") / 2, lv.vddh_y + bus_h / 2)
    wp_out = snap(WP_OUT)
    if wp_out > lv.p_top_max - lv.p_bot + 1e-9:
        raise RuleError(f"lsup: WP_OUT {wp_out} um exceeds the VDDH NWell's room {lv.p_top_max - lv.p_bot:.3f} um")
    p12 = mos(c, "sg13_hv_pmos", x_p12, lv.p_bot, WP_KEEP, 2, LP_KEEP, grow="up")
    p3 = mos(c, "sg13_hv_pmos", x_p3, lv.p_bot, wp_out, nf_out, l_p, grow="up")
    c.box("ThickGateOx", _tgo_box([p12, p3]))
    g = Box(min(p12.act.x0, p3.act.x0), lv.p_bot, max(p12.act.x1, p3.act.x1), max(p12.act.y1, p3.act.y1))
    gx = max(r("pSD_c"), r("pSD_i1") - sd_ext())
    hv_psd = c.rect("pSD", g.x0 - gx, g.y0 - r("pSD_i1"), g.x1 + gx, g.y1 + r("pSD_i1"))
    pp0 = gate_bar(c, p12, _gate_cx(p12, 0), [0], bar_gap=t.bar_gap)         # N2
    pp1 = gate_bar(c, p12, _gate_cx(p12, 1), [1], bar_gap=t.bar_gap)         # N1
    pp3 = gate_bar(c, p3, _gate_cx(p3, 0), list(range(nf_out)), bar_gap=t.bar_gap)   # N1
    vddh_cols = [p12.cols[1]] + [p3.cols[k] for k in range(0, nf_out + 1, 2)]
    for m, ks in ((p12, [1]), (p3, range(0, nf_out + 1, 2))):
        for k in ks:
            m1_vline(c, m.cols[k], bus.cy, m.col_m1[k].y1)
    # VDDH: Metal3 strap over the whole cell on its reserved track, a via stack under every PMOS source
    m2_len = snap(r("Mn_d") / r("Mn_a"), "up")               # Metal2 landing long enough for M2.d
    for x in vddh_cols:
        _via1(c, x, lv.vddh_y)
        m2_y0 = max(lv.vddh_y - m2_len / 2, rail_via_keep())   # clear of the grid's via pads on the rail
        c.rect("Metal2", x - r("Mn_a") / 2, m2_y0, x + r("Mn_a") / 2, m2_y0 + m2_len)
        # Via2 under the strap: the strap encloses it (Vn.c across, the strap runs on along x)
        c.rect("Via2", x - r("Vn_a") / 2, lv.vddh_y - r("Vn_a") / 2, x + r("Vn_a") / 2, lv.vddh_y + r("Vn_a") / 2)
    c.pin("VDDH", "Metal3", Box(0, lv.vddh_y - r("Mn_a") / 2, w, lv.vddh_y + r("Mn_a") / 2))

    # --- channel: N1, N2, X, AB on Metal1 tracks (bottom to top), Metal2 jumpers where they cross
    ch = Channel(c, lv, ["N1", "N2", "X", "AB"])
    ch.add(n12.cols[0], "N1", n12.col_m1[0].y1)
    ch.add(_gate_cx(n12, 1), "AB", pab.cy)
    ch.add(n12.cols[2], "N2", n12.col_m1[2].y1)
    ch.add(_gate_cx(n3, 0), "N1", pn3.cy)
    for k in range(1, nf_out + 1, 2):
        ch.add(n3.cols[k], "X", n3.col_m1[k].y1)
    ch.add(p12.cols[0], "N1", p12.col_m1[0].y1)
    ch.add(_gate_cx(p12, 0), "N2", pp0.cy)
    ch.add(_gate_cx(p12, 1), "N1", pp1.cy)
    ch.add(p12.cols[2], "N2", p12.col_m1[2].y1)
    ch.add(_gate_cx(p3, 0), "N1", pp3.cy)
    for k in range(1, nf_out + 1, 2):
        ch.add(p3.cols[k], "X", p3.col_m1[k].y1)
    ch.reach("AB", lv_col1)
    lines = ch.draw()
    m1_vline(c, lv_col1, st.p.col_m1[1].y1, lines["AB"].cy)     # the LV drain line up to the AB track
    c.pin("X", "Metal1", lines["X"])
    # geometry the tests damage or inspect: MP1's gate (N2) between its Activ and its gate bar, the wells
    c.marks = dict(mp1_gate=p12.gates[0], mp1_act=p12.act, mp1_bar=pp0, hv_nwell=Box(nw_x0, lv.nw[0], nw_x1, lv.nw[1]),
                   hv_psd=hv_psd, hv_pmos=g, island=(x_i0, round(w - t.nwell_overhang, 4)))
    return c


def hv_well_problems(cell: Cell) -> list[str]:
    """NW.b1 between the VDDH NWell and every core (VDD) NWell, checked here because the kit deck cannot:
    its DRC connectivity runs through Activ under the gates, so VDD, VDDH and VSS are one net to it and it
    applies only NW.b (same net, 0.62 um). Core NWell = the cell's other NWell shapes, plus what its
    neighbours bring: a left/right neighbour's NWell (ring side overhang) and the NWell under the VDD strip
    of the row above (flipped MX). The VDDH NWell is the NWell touching cell.marks['hv_nwell']."""
    import klayout.db as kdb
    t, u = template(), 1000
    def box(x0, y0, x1, y1):
        return kdb.Box(round(x0 * u), round(y0 * u), round(x1 * u), round(y1 * u))
    nw = kdb.Region()
    for lay, b in cell.shapes:
        if lay == "NWell":
            nw.insert(box(b.x0, b.y0, b.x1, b.y1))
    nw.merge()
    m = cell.marks["hv_nwell"]
    hv = nw.interacting(kdb.Region(box(m.x0, m.y0, m.x1, m.y1)))
    core = nw - hv
    w, ovh, far = cell.width, t.nwell_overhang, 50.0
    core.insert(box(-far, t.nwell_bot, ovh, t.nwell_top))                 # left neighbour
    core.insert(box(w - ovh, t.nwell_bot, w + far, t.nwell_top))          # right neighbour
    core.insert(box(-far, ROW_H - t.tap_act_half - rule("NW_e"), w + far, ROW_H + far))   # row above
    d = round(rule("NW_b1") * u)
    return [f"VDDH NWell {e.first.to_s()} to core NWell {e.second.to_s()} (nm): below NW.b1"
            for e in hv.separation_check(core.merged(), d, kdb.Region.Euclidian).each()]


def _via1(c: Cell, x: float, y: float) -> None:
    """Via1 with its Metal1 pad (V1.c across, V1.c1 above and below); the caller draws the Metal2."""
    r = rule
    a = r("V1_a")
    c.rect("Via1", x - a / 2, y - a / 2, x + a / 2, y + a / 2)
    c.rect("Metal1", x - a / 2 - r("V1_c"), y - a / 2 - r("V1_c1"), x + a / 2 + r("V1_c"), y + a / 2 + r("V1_c1"))


def m1_path(c: Cell, pts: list[tuple[float, float]]) -> None:
    """Manhattan Metal1 path of M1.a width through pts; each segment runs on by half a width so corners fill."""
    h = rule("M1_a") / 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if abs(ya - yb) < 1e-9:
            c.rect("Metal1", min(xa, xb) - h, ya - h, max(xa, xb) + h, ya + h)
        elif abs(xa - xb) < 1e-9:
            c.rect("Metal1", xa - h, min(ya, yb) - h, xa + h, max(ya, yb) + h)
        else:
            raise ValueError(f"{c.name}: path segment {(xa, ya)} -> {(xb, yb)} is not Manhattan")


def _gate_cx(m: Mos, i: int) -> float:
    return round((m.gates[i].x0 + m.gates[i].x1) / 2, 4)


def _sources_down(c: Cell, m: Mos, cols) -> None:
    for k in cols:
        m1_vline(c, m.cols[k], 0, m.col_m1[k].y1)


def _sources_up(c: Cell, m: Mos, cols) -> None:
    for k in cols:
        m1_vline(c, m.cols[k], m.col_m1[k].y0, ROW_H)


# ------------------------------------------------------------------ down-shifter
def dn_levels() -> tuple[float, float, float]:
    """(HV NMOS Activ bottom, its largest W, HV PMOS Activ top, its largest W) in the core frame."""
    t, r = template(), rule
    n_bot = snap(max(t.tap_act_half + r("TGO_b") + tgo_y(), t.tap_psd_half + r("pSD_j1"), tgo_edge() + tgo_y()), "up")
    n_top = snap(min(t.ptap_mid_bot - r("TGO_b") - tgo_y(), t.ptap_mid_bot + t.side_act_half - t.side_psd_half
                     - r("pSD_j1"), t.nwell_bot - r("NW_d1")), "down")
    p_top = snap(min(ROW_H - t.tap_act_half - r("TGO_b") - tgo_y(), t.psd_band_top - r("pSD_i1"),
                     ROW_H - tgo_edge() - tgo_y()), "down")
    p_bot = snap(max(t.ntap_mid_top + r("TGO_b") + tgo_y(), t.psd_band_bot + r("pSD_i1"),
                     t.nwell_bot + r("NW_c1"), t.ntap_mid_top + r("Gat_d") + t.bar_gap + t.bar_h), "up")
    return n_bot, round(n_top - n_bot, 4), p_top, round(p_top - p_bot, 4)


def lsdn(drive: int) -> Cell:
    t, r = template(), rule
    l_hv = max(r("Gat_a3"), r("Gat_a4"))      # one L so the NMOS and PMOS columns line up
    n_bot, wn_max, p_top, wp_max = dn_levels()
    if WN_DN > wn_max + 1e-9 or WP_DN > wp_max + 1e-9:
        raise RuleError(f"lsdn: HV widths {WN_DN}/{WP_DN} exceed the room {wn_max}/{wp_max}")
    # HV device edge: TGO.a + TGO.b from the ring side's Activ, ThickGateOx TGO.e/2 from the cell edge (a
    # neighbour's ThickGateOx keeps as much), and the first column on a Metal2 track
    x_hv = x_for_col_on_track(max(t.side_act_half + tgo_clear(), tgo_edge() + r("TGO_a")), first_col_offset())
    hv_len = max(mos_len(1, l_hv), mos_len(NF_DN_P, l_hv))
    nf = fingers_for(WN_UNIT * drive, WP_UNIT * drive)
    wn, wp = snap(WN_UNIT * drive / nf, "down"), snap(WP_UNIT * drive / nf, "down")
    x_lv = x_for_col_on_track(x_hv + hv_len + tgo_clear(), first_col_offset())
    nsites = sites_for(x_lv + stage_length(nf))
    c = frame(f"lode_lsdn_{drive}", nsites)
    n = mos(c, "sg13_hv_nmos", x_hv, n_bot, WN_DN, 1, l_hv, grow="up")
    p = mos(c, "sg13_hv_pmos", x_hv, p_top, WP_DN, NF_DN_P, l_hv, grow="down")
    _sources_down(c, n, [0])
    _sources_up(c, p, range(0, NF_DN_P + 1, 2))
    c.rect("Metal1", n.col_m1[1].x0, n.col_m1[1].y0, n.col_m1[1].x1, p.col_m1[1].y1)   # AB: drains N to P
    pn = gate_bar(c, n, n.cols[0], bar_gap=t.bar_gap)
    pp = gate_bar(c, p, p.cols[0], bar_gap=t.bar_gap)
    m1_vline(c, n.cols[0], pn.cy, pp.cy)
    pin_on_track(c, "A", n.cols[0], pn.cy, pp.cy)            # input: a full Via1 landing on its Metal2 track
    st = inverter_stage(c, x_lv, wn, wp, nf)
    m1_hline(c, m1_track_y(STRAP_TRACK), n.cols[1], st.n.cols[0])
    y0, y1 = middle_span(st)
    best = min(st.drains, key=lambda x: abs((x - SITE_W / 2) / SITE_W - round((x - SITE_W / 2) / SITE_W)))
    pin_on_track(c, "X", best, y0, y1)
    return c


# ------------------------------------------------------------------ isolation cell
def iso() -> Cell:
    """X = A & !ISO: inverter A -> AN, then NOR2(AN, ISO). NOR2: NMOS [VSS AN X ISO VSS] in parallel,
    PMOS [VDD AN m ISO X] in series; ISO's PMOS gate contact sits right of the X column."""
    t, r = template(), rule
    l = r("Gat_a")
    x_inv = x_for_col_on_track(t.x_dev_min, first_col_offset())
    # NOR2 Activ: after the inverter, with its X column (c1) on a Metal2 track
    x_nor = x_for_col_on_track(x_inv + stage_length(1) + r("Act_b"), first_col_offset() + col_pitch(l))
    x_iso = snap(col_x(x_nor, 2, l) + pad_clear(), "up")
    nsites = sites_for(x_iso + pad_half() + r("M1_b"))
    c = frame("lode_iso", nsites)
    st = inverter_stage(c, x_inv, WN_UNIT, WP_UNIT, 1)
    input_pin(c, st, "A")
    n = mos(c, "sg13_lv_nmos", x_nor, t.n_bot, WN_NOR, 2, l, grow="up")
    p = mos(c, "sg13_lv_pmos", x_nor, t.p_top, WP_NOR, 2, l, grow="down")
    _sources_down(c, n, [0, 2])
    _sources_up(c, p, [0])
    pn0 = gate_bar(c, n, n.cols[0], [0], bar_gap=t.bar_gap)
    pp0 = gate_bar(c, p, p.cols[0], [0], bar_gap=t.bar_gap)
    pn1 = gate_bar(c, n, n.cols[2], [1], bar_gap=t.bar_gap)
    pp1 = gate_bar(c, p, x_iso, [1], bar_gap=t.bar_gap)
    m1_vline(c, n.cols[0], pn0.cy, pp0.cy)                                    # AN
    m1_path(c, [(st.drains[-1], m1_track_y(STRAP_TRACK)), (n.cols[0], m1_track_y(STRAP_TRACK))])
    # X: NMOS drain (c1) up to the strap track, across to the PMOS drain (c2) and up into it
    ys = m1_track_y(STRAP_TRACK)
    m1_path(c, [(n.cols[1], n.col_m1[1].y1), (n.cols[1], ys), (p.cols[2], ys), (p.cols[2], p.col_m1[2].y0)])
    # ISO: NMOS gate contact (over the right VSS column) -> right -> up to the PMOS gate contact
    m1_path(c, [(n.cols[2], pn1.cy), (x_iso, pn1.cy), (x_iso, pp1.cy)])
    iso_line = Box(x_iso - rule("M1_a") / 2, pn1.cy, x_iso + rule("M1_a") / 2, pp1.cy)
    pin_on_track(c, "ISO", x_iso, iso_line.y0, iso_line.y1)
    pin_on_track(c, "X", n.cols[1], n.act.y1, ys)
    return c


CELLS = {f"lode_lsup_{d}": partial(lsup, d) for d in (1, 2)}
CELLS.update({f"lode_lsdn_{d}": partial(lsdn, d) for d in (1, 2)})
CELLS["lode_iso"] = iso
