"""Device primitives: MOS fingers, contacts, gate bars, vias and tap strips, each checked against rules.

A parameter below a rule raises RuleError naming the rule; nothing draws a silent violation.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .geometry import Box, Cell
from .rules import RuleError, require, rule, snap

DEVICES = {
    # name: (polarity, thick gate oxide, minimum L rule)
    "sg13_lv_nmos": ("n", False, "Gat_a1"),
    "sg13_lv_pmos": ("p", False, "Gat_a2"),
    "sg13_hv_nmos": ("n", True, "Gat_a3"),
    "sg13_hv_pmos": ("p", True, "Gat_a4"),
}


def col_pitch(l: float) -> float:
    """Contacted gate pitch: Cont + Cont-to-gate on both sides + L."""
    return snap(rule("Cnt_a") + 2 * rule("Cnt_f") + l, "up")


def sd_ext() -> float:
    """Activ beyond the outermost gate: Cnt.f + Cnt.a + Cnt.c (>= Act.c)."""
    return max(rule("Cnt_f") + rule("Cnt_a") + rule("Cnt_c"), rule("Act_c"))


def w_min() -> float:
    """Narrowest contacted device: one Cont enclosed by Activ (Cnt.a + 2 Cnt.c)."""
    return rule("Cnt_a") + 2 * rule("Cnt_c")


def contact_row(cell: Cell, x: float, y0: float, y1: float) -> Box:
    """Contacts stacked along x = const inside [y0, y1] (already inset by the enclosure); returns their extent."""
    a, b = rule("Cnt_a"), rule("Cnt_b")
    n = max(1, int(math.floor((y1 - y0 + b) / (a + b) + 1e-6)))
    if y1 - y0 + 1e-6 < a:
        raise RuleError(f"no room for one Cont ({a} um, rule Cnt.a) between y={y0} and y={y1}")
    span = n * a + (n - 1) * b
    ys = snap((y0 + y1 - span) / 2, "down")
    for i in range(n):
        yc = ys + i * (a + b)
        cell.rect("Cont", x - a / 2, yc, x + a / 2, yc + a)
    return Box(snap(x - a / 2), ys, snap(x + a / 2), snap(ys + span))


def contact_line(cell: Cell, y: float, x0: float, x1: float, pitch: float) -> None:
    """Contacts along y = const at a fixed pitch (tap strips), each centred on x0 + k*pitch."""
    a = rule("Cnt_a")
    require(pitch - a, "Cnt_b", "Cont pitch minus Cont width")
    x = x0
    while x <= x1 + 1e-6:
        cell.rect("Cont", x - a / 2, y - a / 2, x + a / 2, y + a / 2)
        x = round(x + pitch, 4)


@dataclass
class Mos:
    device: str
    w: float
    l: float
    nf: int
    act: Box
    cols: list[float]                    # contact-column centres, left to right (nf + 1)
    gates: list[Box]                     # GatPoly over Activ, one per finger
    col_m1: list[Box] = field(default_factory=list)
    bar_side: str = "up"                 # where the gate bar goes: 'up' (NMOS) or 'down' (PMOS)

    @property
    def polarity(self) -> str:
        return DEVICES[self.device][0]


def mos(cell: Cell, device: str, x_left: float, y_edge: float, w: float, nf: int = 1,
        l: float | None = None, grow: str = "up") -> Mos:
    """Draw an nf-finger MOS: Activ from x_left, from y_edge growing 'up' or 'down', contacts in every column.

    Gates extend Gat.c beyond the Activ on the far side; on the bar side they stop at Gat.c too and
    gate_bar() extends them. PMOS needs the template's pSD band; HV devices get ThickGateOx here.
    """
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; the kit's devices are {sorted(DEVICES)}")
    _, thick, l_rule = DEVICES[device]
    l = rule(l_rule) if l is None else l
    require(l, l_rule, f"{device} channel length L")
    require(w, "Act_a", f"{device} width W")
    if w + 1e-9 < w_min():
        raise RuleError(f"{device} width W = {w} um is below {w_min()} um: one Cont (Cnt.a) enclosed by Activ (Cnt.c)")
    if nf < 1:
        raise ValueError(f"{device}: fingers nf = {nf} must be >= 1")
    pitch = col_pitch(l)
    ext = sd_ext()
    x0 = snap(x_left)
    length = 2 * ext + nf * l + (nf - 1) * (pitch - l)
    y0, y1 = (y_edge, y_edge + w) if grow == "up" else (y_edge - w, y_edge)
    act = cell.rect("Activ", x0, y0, x0 + length, y1)
    first_gate = x0 + ext
    gates, cols = [], [snap(x0 + rule("Cnt_c") + rule("Cnt_a") / 2)]
    for i in range(nf):
        gx = snap(first_gate + i * pitch)
        gates.append(cell.rect("GatPoly", gx, act.y0 - rule("Gat_c"), gx + l, act.y1 + rule("Gat_c")))
        cols.append(snap(gx + l + rule("Cnt_f") + rule("Cnt_a") / 2))
    m = Mos(device, w, l, nf, act, cols, gates, bar_side="up" if grow == "up" else "down")
    for x in cols:
        c = contact_row(cell, x, act.y0 + rule("Cnt_c"), act.y1 - rule("Cnt_c"))
        m.col_m1.append(cell.rect("Metal1", c.x0, c.y0 - rule("M1_c1"), c.x1, c.y1 + rule("M1_c1")))
    if thick:
        e = max(rule("TGO_a"), rule("TGO_c") - rule("Gat_c"))
        cell.rect("ThickGateOx", act.x0 - rule("TGO_a"), act.y0 - e - rule("Gat_c"),
                  act.x1 + rule("TGO_a"), act.y1 + e + rule("Gat_c"))
    return m


def gate_bar(cell: Cell, m: Mos, x_contact: float, gates: list[int] | None = None,
             bar_gap: float | None = None) -> Box:
    """Join the chosen gates by a GatPoly bar beside the Activ and contact it at x_contact.

    Returns the Metal1 pad over the contact (horizontal, so its endcaps are left and right).
    """
    gates = list(range(m.nf)) if gates is None else gates
    a, d = rule("Cnt_a"), rule("Cnt_d")
    gap = rule("Gat_d") if bar_gap is None else bar_gap
    require(gap, "Gat_d", "gate bar to Activ")
    h = a + 2 * d
    if m.bar_side == "up":
        by0 = m.act.y1 + gap
    else:
        by0 = m.act.y0 - gap - h
    by1 = by0 + h
    xs = [m.gates[i].x0 for i in gates] + [m.gates[i].x1 for i in gates]
    bx0, bx1 = min(min(xs), x_contact - a / 2 - d), max(max(xs), x_contact + a / 2 + d)
    cell.rect("GatPoly", bx0, by0, bx1, by1)
    for i in gates:  # extend each gate from the Activ to the bar
        g = m.gates[i]
        if m.bar_side == "up":
            cell.rect("GatPoly", g.x0, g.y1, g.x1, by0 + d)
        else:
            cell.rect("GatPoly", g.x0, by1 - d, g.x1, g.y0)
    cy = by0 + h / 2
    if m.bar_side == "up" and cy - a / 2 - m.act.y1 + 1e-9 < rule("Cnt_e"):
        raise RuleError(f"gate contact {cy - a/2 - m.act.y1:.3f} um from Activ is below rule Cnt.e ({rule('Cnt_e')} um)")
    cell.rect("Cont", x_contact - a / 2, cy - a / 2, x_contact + a / 2, cy + a / 2)
    return cell.rect("Metal1", x_contact - a / 2 - rule("M1_c1"), cy - a / 2, x_contact + a / 2 + rule("M1_c1"), cy + a / 2)


def m1_vline(cell: Cell, x: float, y0: float, y1: float, w: float | None = None) -> Box:
    w = rule("M1_a") if w is None else w
    require(w, "M1_a", "Metal1 line width")
    return cell.rect("Metal1", x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def m1_hline(cell: Cell, y: float, x0: float, x1: float, w: float | None = None) -> Box:
    w = rule("M1_a") if w is None else w
    require(w, "M1_a", "Metal1 line width")
    return cell.rect("Metal1", min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


VIA_STACK = [("Via1", "Metal1", "Metal2", "V1"), ("Via2", "Metal2", "Metal3", "Vn"),
             ("Via3", "Metal3", "Metal4", "Vn"), ("Via4", "Metal4", "Metal5", "Vn")]


def via_stack(cell: Cell, x: float, y: float, bottom: str = "Metal1", top: str = "Metal2") -> list[Box]:
    """Vias from `bottom` to `top` metal at (x, y), each metal enclosing with its side/endcap rule."""
    out, on = [], False
    for via, lo, hi, key in VIA_STACK:
        if lo == bottom:
            on = True
        if not on:
            continue
        a, c, c1 = rule(f"{key}_a"), rule(f"{key}_c"), rule(f"{key}_c1")
        cell.rect(via, x - a / 2, y - a / 2, x + a / 2, y + a / 2)
        for metal in (lo, hi):
            enc_w = max(a + 2 * c, rule("M1_a") if metal == "Metal1" else rule("Mn_a"))
            out.append(cell.rect(metal, x - enc_w / 2, y - a / 2 - c1, x + enc_w / 2, y + a / 2 + c1))
        if hi == top:
            return out
    raise ValueError(f"no via stack from {bottom} to {top}")


def tap_strip(cell: Cell, kind: str, box: Box, psd: Box | None = None) -> None:
    """A ptap1/ntap1 strip: Activ, plus pSD for ptap (given, or the Activ grown by pSD.c1)."""
    if kind not in ("ptap1", "ntap1"):
        raise ValueError(f"unknown tap {kind!r}: ptap1 or ntap1")
    require(min(box.w, box.h), "Act_a", f"{kind} strip width")
    cell.box("Activ", box)
    if kind == "ptap1":
        cell.box("pSD", psd if psd is not None else box.grow(rule("pSD_c1")))
