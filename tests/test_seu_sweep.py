"""The upset sweep's claims (issue 6) on the EXTRACTED latches (kit LVS + kpex 2.5D RC,
lodechain/extract.py), reduced set for CI.

Reduced set (the full sweep is `make seu`, summary in reports/seu_summary.md):
- paper pulse (tau 0.1 ps / 3 ps, 45 fC per struck node, refs/000_5c9153c56959bcdb.txt:201);
- every single node, both stored values, tt and ss, both latches;
- every pair, both stored values, tt and ss, both latches;
- the triples of the paper's Table 3 and of the storage-module cases T1-T3 (prose), LCDNUT <I3, I5, Q>,
  and the LCTNUT triples that came nearest to losing Q in the full sweep (CLOSE_TRIPLES, read from
  reports/seu_summary_near.csv), tt;
- every row of the paper's Tables 1-3 at tt: reproduced, or named in reports/seu_summary_discussion.md;
- T3 stored 0 <I1, I2, I4> also with the slow130 pulse (5 ps / 50 ps);
- the damaged copy: the extracted LCTNUT with CE1's input I5 cut and tied to I1 (variants.cut_gate);
- the strike check's own damaged copy: a 1 fC strike must be reported as not flipping its node;
- critical charge (flip) by bisection for a few nodes at tt and ss, against the committed table;
- node spacing from the kit LVS database, against the committed table.
"""
from __future__ import annotations

import csv
import os
from pathlib import Path

import pytest

from lodechain.extract import extract, lvsdb
from lodechain.seu import paper, report, variants
from lodechain.seu.qcrit import RATIO, Chain, bisect_chain
from lodechain.seu.spacing import spacing
from lodechain.seu.sweep import LATCH_NODES, Q_PAPER, Case, enumerate_cases, references, sweep

from conftest import BUILD, PEX, ROOT, parallel

LAT = ("lode_lcdnut", "lode_lctnut")
JOBS = len(os.sched_getaffinity(0))     # the cores this run may use (taskset), not the machine's
REPORT = ROOT / "reports"
# The 0-stored triple of Case T3 (refs/000_5c9153c56959bcdb.txt:114): I5 and I8 end undetermined.
T3 = ("I1", "I2", "I4")


# LCTNUT triples that came nearest to losing Q in the full sweep: I9 or I10 wrong at the end, so CE3 is
# in high impedance (reports/seu_summary_near.csv, section "Nearest to failing"; the tt/paper ones).
def _close_triples() -> list[tuple[tuple[str, ...], int]]:
    with open(REPORT / "seu_summary_near.csv") as fh:
        return sorted({(tuple(r["nodes"].split()), int(r["stored"])) for r in csv.DictReader(fh)
                       if r["corner"] == "tt" and r["pulse"] == "paper"})


CLOSE_TRIPLES = _close_triples()
# triples through CE1's remaining input I1 and CE2's inputs: with CE1 = inverter of I1 they corrupt Q
DAMAGE_TRIPLES = [("I1", "I3", "I7"), ("I1", "I7", "I8"), ("I1", "I2", "I3"), ("I1", "I3", "I4")]
QCRIT_NODES = [("lode_lctnut", "I1", 1), ("lode_lctnut", "Q", 0), ("lode_lcdnut", "I4", 0)]


def _triples(cell: str) -> list[Case]:
    want = set()
    for row in paper.tables():
        if row["cell"] == cell and len(row["nodes"]) == 3:
            want.add((row["nodes"], row["stored"]))
    if cell == "lode_lctnut":
        want |= {(p[0], p[1]) for p in paper.PROSE if len(p[0]) == 3}
        want |= set(CLOSE_TRIPLES)
        want |= {(t, v) for t in DAMAGE_TRIPLES for v in (0, 1)}
    else:
        want |= {(("I3", "I5", "Q"), v) for v in (0, 1)}
    return [Case(cell, "tt", v, ns, "paper", Q_PAPER) for ns, v in sorted(want)]


@pytest.fixture(scope="module")
def nets(gds):
    return dict(parallel(lambda n: (n, extract(gds[n], n, PEX)), LAT))


@pytest.fixture(scope="module")
def res(nets, tmp_path_factory):
    out = {}
    for c in LAT:
        n = LATCH_NODES[c]
        cases = enumerate_cases(c, n, corners=("tt", "ss"), sizes=(1,))
        cases += enumerate_cases(c, n, corners=("tt", "ss"), sizes=(2,))
        cases += _triples(c)
        out[c] = sweep(nets[c], c, cases, jobs=JOBS)
    bad = variants.cut_gate(nets["lode_lctnut"], tmp_path_factory.mktemp("cut") / "lctnut_cut.sp")
    dcases = [Case("lode_lctnut", "tt", v, t, "paper", Q_PAPER) for v in (0, 1) for t in DAMAGE_TRIPLES]
    out["damaged"] = sweep(bad, "lode_lctnut", dcases, jobs=JOBS)
    out["t3"] = sweep(nets["lode_lctnut"], "lode_lctnut", [Case("lode_lctnut", "tt", 0, T3, "slow130", Q_PAPER)],
                      jobs=JOBS)
    out["weak"] = sweep(nets["lode_lctnut"], "lode_lctnut",
                        [Case("lode_lctnut", "tt", v, ("I3",), "paper", 1e-15) for v in (0, 1)], jobs=JOBS)
    return out


def _sel(rs, n):
    return [r for r in rs if len(r.case.nodes) == n]


def _one(rs, nodes, value, corner="tt"):
    got = [r for r in rs if r.case.nodes == tuple(nodes) and r.case.value == value and r.case.corner == corner]
    assert len(got) == 1, (nodes, value)
    return got[0]


@pytest.mark.parametrize("cell", LAT)
def test_every_strike_flips_its_nodes(res, cell):
    """A case tests its nodes only if each struck node crosses VDD/2; the simulator delivers the charge."""
    bad = [r.row() for r in res[cell] if not r.tested or r.charge_error > 1e-3]
    assert not bad


def test_weak_strike_is_reported_as_not_flipping(res):
    """Damaged copy of the strike check: 1 fC does not flip I3, and the sweep must say so."""
    assert [r.tested for r in res["weak"]] == [False, False]


@pytest.mark.parametrize("cell", LAT)
def test_singles_class_a(res, cell):
    rs = _sel(res[cell], 1)
    assert len(rs) == 2 * 2 * len(LATCH_NODES[cell])
    assert [r.row() for r in rs if r.cls != "A"] == []


@pytest.mark.parametrize("cell", LAT)
def test_doubles_hold_q(res, cell):
    rs = _sel(res[cell], 2)
    n = len(LATCH_NODES[cell])
    assert len(rs) == 2 * 2 * n * (n - 1) // 2
    assert [r.row() for r in rs if r.cls == "F"] == []


def test_lctnut_triples_hold_q(res):
    rs = _sel(res["lode_lctnut"], 3)
    assert len(rs) >= 20
    assert CLOSE_TRIPLES and set(CLOSE_TRIPLES) <= {(r.case.nodes, r.case.value) for r in rs}
    assert [r.row() for r in rs if r.cls == "F"] == []


def test_lcdnut_fails_i3_i5_q(res):
    rs = [r for r in res["lode_lcdnut"] if r.case.nodes == ("I3", "I5", "Q")]
    assert len(rs) == 2 and all(r.cls == "F" for r in rs), [r.row() for r in rs]


def test_t3_zero_stored_i5_i8_undetermined(res):
    """Stored 0, strike <I1, I2, I4> (paper line 114): I5 and I8 end undetermined (20-80 % of VDD) with
    the slow130 pulse. With the paper's 3 ps pulse I8 is undetermined and I5 ends just inside the 20 %
    band (0.22 V at tt in the full sweep, reports/seu_summary.md): asserted as measured; the gap to the paper (I5 at 0.22 V, not undetermined) is a row of KNOWN_GAPS.md."""
    r = _one(res["t3"], T3, 0)
    assert r.case.pulse == "slow130" and {"I5", "I8"} <= set(r.undetermined), r.row()
    p = _one(res["lode_lctnut"], T3, 0)
    assert "I8" in p.undetermined and {"I1", "I2", "I3", "I4"} <= set(p.flipped), p.row()


def test_damaged_cut_input_corrupts_q(res):
    """The same triples on the intact extracted LCTNUT hold Q; on the cut copy some do not."""
    intact = [r for r in res["lode_lctnut"] if r.case.nodes in DAMAGE_TRIPLES]
    assert len(intact) == 2 * len(DAMAGE_TRIPLES) and all(r.cls != "F" for r in intact)
    assert any(r.cls == "F" for r in res["damaged"]), [r.row() for r in res["damaged"]]


def _unexplained(res, disc: str) -> list[str]:
    """Rows of the paper's Tables 1-3 whose class differs from ours (tt, paper pulse) and that the
    discussion does not name by their key."""
    out = []
    for row in paper.tables():
        r = _one(res[row["cell"]], row["nodes"], row["stored"])
        if r.cls != row["cls"] and report.disagreement_key(row) not in disc:
            out.append(f"{report.disagreement_key(row)}: paper {row['cls']}, ours {r.cls}")
    return out


def test_paper_tables_case_by_case(res):
    """Every row of Tables 1-3 (refs/000_5c9153c56959bcdb.txt:129-217) is reproduced at tt with the
    paper's pulse, or it is named and explained in reports/seu_summary_discussion.md; our classes equal
    the committed full-sweep table."""
    rows = paper.tables()
    assert len(rows) == 52
    committed = {(r["cell"], int(r["table"]), int(r["line"]), r["nodes"], int(r["stored"])): r
                 for r in _committed("tables")}
    for row in rows:
        r = _one(res[row["cell"]], row["nodes"], row["stored"])
        want = committed[(row["cell"], row["table"], row["line"], " ".join(row["nodes"]), row["stored"])]
        assert r.cls == want["tt_paper"].rstrip("!"), (row, r.row())
    assert _unexplained(res, (REPORT / "seu_summary_discussion.md").read_text()) == []
    # damaged: without the discussion every disagreement is reported as unexplained
    assert _unexplained(res, "")


def _committed(name):
    p = REPORT / f"seu_summary_{name}.csv"
    with open(p) as fh:
        return list(csv.DictReader(fh))


@pytest.fixture(scope="module")
def qcrit(nets):
    from concurrent.futures import ProcessPoolExecutor
    work = [(c, node, v, k) for c, node, v in QCRIT_NODES for k in ("tt", "ss")]
    refs = {(c, k): references(str(nets[c]), c, None, k) for c in {w[0] for w in work} for k in ("tt", "ss")}
    with ProcessPoolExecutor(max_workers=JOBS) as ex:
        futs = {w: ex.submit(bisect_chain, str(nets[w[0]]), w[0], None, w[3], "paper", Chain(w[1], w[2], "flip"),
                             refs[(w[0], w[3])]) for w in work}
        return {w: f.result() for w, f in futs.items()}


def test_critical_charge_by_bisection(qcrit):
    """Flip charge found at both corners, below the paper's 45 fC, equal to the committed table
    within two bisection steps."""
    rows = {(r["cell"], r["corner"], r["pulse"], r["node"], int(r["stored"])): r for r in _committed("qcrit")}
    for (c, node, v, k), ch in qcrit.items():
        assert ch.value_fc is not None and ch.value_fc < Q_PAPER * 1e15, (c, node, v, k, ch)
        want = float(rows[(c, k, "paper", node, v)]["flip_fC"])
        assert abs(ch.value_fc / want - 1) < RATIO ** 2 - 1, (c, node, v, k, ch.value_fc, want)


def test_node_spacing_from_layout(gds):
    """Every pair of storage nodes has a positive diffusion distance, equal to the committed table."""
    got, db = {}, {}
    for c in LAT:
        db[c] = lvsdb(gds[c], c, PEX)       # the kit LVS run of the extraction
        got[c] = spacing(db[c], LATCH_NODES[c], c)
    want = {(r["cell"], r["a"], r["b"]): float(r["distance_um"]) for r in _committed("spacing")}
    for c, sp in got.items():
        n = len(LATCH_NODES[c])
        assert len(sp) == n * (n - 1) // 2
        for (a, b), d in sp.items():
            assert d > 0 and d == pytest.approx(want[(c, a, b)], abs=1e-3), (c, a, b, d)
    with pytest.raises(ValueError):      # damaged: a node with no label in the layout is an error
        spacing(db["lode_lctnut"], ["I1", "I11"], "lode_lctnut")
