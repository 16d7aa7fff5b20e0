"""Unit checks of the upset sweep's pieces (issue 6), each with a damaged input it must catch."""
import math
from pathlib import Path

import pytest

from lodechain.seu import spacing, sweep
from lodechain.seu.netlist import NetlistError, read_subckt

CDL = Path(__file__).resolve().parents[1] / "cdl"


def _pulse_ok(pts, q, tr, tf) -> bool:
    """Integral equals q and the sampled peak sits near the Messenger peak tr*tf/(tf-tr)*ln(tf/tr)."""
    got = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(pts, pts[1:]))
    t_pk = tr * tf / (tf - tr) * math.log(tf / tr)
    t_max = max(pts, key=lambda p: p[1])[0]
    return abs(got - q) / q < 1e-6 and 0.8 * t_pk < t_max < 1.25 * t_pk


@pytest.mark.parametrize("pulse", sorted(sweep.PULSES))
def test_pulse_shape_and_charge(pulse):
    tr, tf = sweep.PULSES[pulse]
    assert _pulse_ok(sweep.pulse_points(45e-15, tr, tf), 45e-15, tr, tf)
    # damaged: too coarse a sampling misplaces the peak (the fast edge is not resolved)
    assert not _pulse_ok(sweep.pulse_points(45e-15, tr, tf, n=3), 45e-15, tr, tf)


def test_classify():
    cell = sweep.Cell(CDL / "lode_lctnut.cdl", "lode_lctnut")
    ref = {n: (1 if n in ("I1", "I3", "I5", "I7", "Q") else 0) for n in cell.nodes}
    case = sweep.Case("lode_lctnut", "tt", 1, ("I3", "I5"), "paper", 45e-15)
    res = {f"f0_{n.lower()}": 1.2 * ref[n] for n in cell.nodes}
    res.update({"e0_i3": 0.1, "e0_i5": 0.1, "q0_i3": 45e-15, "q0_i5": 45e-15})
    assert sweep.classify(cell, case, res, 0, ref).cls == "A"
    res["f0_i4"] = 1.2            # flipped storage node, Q fine -> B
    res["f0_i6"] = 0.6            # undetermined
    r = sweep.classify(cell, case, res, 0, ref)
    assert (r.cls, r.flipped, r.undetermined, r.tested) == ("B", ["I4"], ["I6"], True)
    res["f0_q"] = 1.45            # Q beyond its correct rail (floating, pushed by coupling): still correct
    assert sweep.classify(cell, case, res, 0, ref).cls == "B"
    res["f0_q"] = 0.7             # Q undetermined -> F (damaged Q is caught)
    assert sweep.classify(cell, case, res, 0, ref).cls == "F"
    res["e0_i5"] = 0.9            # I5 never crossed VDD/2: the case did not test I5
    assert not sweep.classify(cell, case, res, 0, ref).tested


def test_expose_unknown_net_is_an_error():
    sub = read_subckt(CDL / "lode_lctnut.cdl")
    assert "I10" in sub.text(expose=["I10"]).splitlines()[0]
    with pytest.raises(NetlistError):
        sub.text(expose=["I11"])


def test_polygon_distance():
    a = [(0, 0), (0, 1), (1, 1), (1, 0)]
    b = [(3, 0), (3, 1), (4, 1), (4, 0)]
    c = [(4, 5), (4, 6), (5, 6), (5, 5)]
    assert spacing._poly_dist(a, b) == pytest.approx(2.0)
    assert spacing._poly_dist(a, c) == pytest.approx(math.hypot(3, 4))
    assert spacing._poly_dist(b, c) == pytest.approx(4.0)


def _caps(lines):
    from collections import defaultdict
    from lodechain.seu.netlist import _num
    tot = defaultdict(float)
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "Cc":
            tot[tuple(sorted(t[1:3]))] += _num(t[3])
    return tot


def test_merge_parallel_caps_keeps_every_pair_total():
    from lodechain.seu.netlist import merge_parallel_caps
    lines = ["C1 a VSS 1f", "C2 VSS a 0.5f", "C3 a b 2e-15", "R1 a b 10", "C4 b b 1f", "C5 b a 1f"]
    got = merge_parallel_caps(lines)
    assert "R1 a b 10" in got and sum(1 for x in got if x.startswith("C")) == 2
    want = {("VSS", "a"): 1.5e-15, ("a", "b"): 3e-15}
    assert _caps(got) == pytest.approx(want, rel=1e-9, abs=0)
    # damaged: a merge that drops the reversed-order capacitor C2 is caught by the same comparison
    assert _caps([x for x in got if "VSS" not in x] + ["Cx a VSS 1f"]) != pytest.approx(want, rel=1e-9, abs=0)
