"""Latch layout builder (lodechain/cells/complex), checks that need no kit runner: every issue-5 cell is
generated from its hand CDL with one device per CDL finger, the paper's node names labelled on the net's
Metal1, signal pins on Metal1 over a Metal2 track with the track free to a cell edge, nothing on Metal4 and
up, a routing that passes the grid checker, and a deterministic result. Damaged copies: a routing with two
nets on one node, an unroutable channel, a CDL body off its rail."""
from __future__ import annotations

import re

import pytest

from lodechain.cells import CELLS
from lodechain.cells.complex import CELEMENTS, cdl_path, read_circuit
from lodechain.cells.complex import route as R
from lodechain.cells.complex.netlist import NetlistError
from lodechain.cells.latches import CELLS as LATCH_CELLS
from lodechain.rules import rule
from lodechain.template import SITE_W, m2_track_x

NAMES = list(CELEMENTS) + sorted(LATCH_CELLS)
LABELS = {
    "lode_lcdnut": {f"I{i}" for i in range(1, 9)},
    "lode_lctnut": {f"I{i}" for i in range(1, 11)},
    "lode_dlatch_ref": {"QB"},
    "lode_dff_lctnut": {f"{p}I{i}" for p in "MS" for i in range(1, 11)} | {"MQ"},
}


@pytest.fixture(scope="module")
def built(cells):
    return {n: cells[n] for n in NAMES}      # the session's cells (conftest), generated once


def test_registered():
    assert set(NAMES) <= set(CELLS)


@pytest.mark.parametrize("name", NAMES)
def test_one_gate_per_cdl_finger(built, name):
    c = read_circuit(cdl_path(name))
    lay = built[name].layout
    gates = [e for row in (lay.placement.bottom, lay.placement.top) for e in row if e is not None and e.kind == "gate"]
    text = cdl_path(name).read_text()
    fingers = sum(int(re.search(r"ng=(\d+)", l).group(1)) * int(re.search(r"\bm=(\d+)", l).group(1))
                  for l in text.splitlines() if l.startswith("M"))
    assert len(gates) == fingers == len(c.devices)


@pytest.mark.parametrize("name", sorted(LABELS))
def test_paper_node_names_labelled_on_metal1(built, name):
    cell = built[name]
    labels = {l.text: l for l in cell.gds_cell.labels if (l.layer, l.texttype) == (8, 25)}
    assert LABELS[name] <= set(labels), f"missing labels {LABELS[name] - set(labels)}"
    m1 = [b for lay, b in cell.shapes if lay == "Metal1"]
    for t in LABELS[name]:
        x, y = labels[t].origin
        assert any(b.x0 <= x <= b.x1 and b.y0 <= y <= b.y1 for b in m1), f"label {t} not on Metal1"


@pytest.mark.parametrize("name", NAMES)
def test_pins_on_metal1_over_a_free_metal2_track(built, name):
    cell = built[name]
    lay = cell.layout
    owner = lay.routing.m2_owner()
    sig = [p for p in cell.pins if p not in ("VDD", "VSS")]
    assert sig, "no signal pins"
    half_via = rule("V1_a") / 2 + rule("V1_c")
    for net in sig:
        (metal, b), = [x for x in cell.pins[net]]
        assert metal == "Metal1"
        k = round((b.cx - SITE_W / 2) / SITE_W)
        x = m2_track_x(k)
        assert b.x0 <= x - half_via + 1e-9 and x + half_via <= b.x1 + 1e-9, f"{net}: pin not over track {x}"
        col = lay.pin_cols[net].col
        others = [t for (c, t), n in owner.items() if c == col and n != net]
        from lodechain.template import m1_track_y
        room = 2 * (rule("V1_a") / 2 + rule("Vn_c1")) + rule("Mn_b")
        assert all(m1_track_y(t) - b.y0 >= room for t in others) or all(b.y1 - m1_track_y(t) >= room for t in others), \
            f"{net}: other nets' Metal2 on both sides of the pin"


@pytest.mark.parametrize("name", NAMES)
def test_no_metal4_and_routing_passes_the_grid_check(built, name):
    cell = built[name]
    used = {lay for lay, _ in cell.shapes}
    assert not used & {"Metal4", "Metal5", "TopMetal1", "TopMetal2", "Via3", "Via4"}
    assert R.check(cell.layout.routing) == []


def test_grid_check_catches_a_shared_node(built):
    """Damaged copy: move one Metal3 node of a net onto another net's node."""
    import copy
    r = copy.deepcopy(built["lode_lctnut"].layout.routing)
    a, b = [n for n in r.nets if any(nd[0] == R.M3 for nd in r.nets[n].nodes)][:2]
    nd = next(nd for nd in r.nets[b].nodes if nd[0] == R.M3)
    r.nets[a].nodes.add(nd)
    assert any(v.startswith("node") for v in R.check(r))


def test_router_reports_an_unroutable_channel():
    """Damaged copy: three nets that must all cross in two columns of three tracks."""
    T = R.Term
    terms = [T("a", 0, "b", 0, 0, 0), T("a", 1, "t", 2, 2, 2),
             T("b", 0, "t", 2, 2, 2), T("b", 1, "b", 0, 0, 0),
             T("c", 0, "bt", 1, 1, 1), T("c", 1, "bt", 1, 1, 1)]
    with pytest.raises(R.RouteError):
        R.route(terms, 2, 3, iterations=10)


def test_builder_is_deterministic():
    from lodechain.cells.complex.build import build
    c = read_circuit(cdl_path("lode_dlatch_ref"))
    a, b = build(c), build(c)
    assert a.shapes == b.shapes


def test_cdl_body_off_its_rail_is_refused(tmp_path):
    bad = tmp_path / "lode_cel2.cdl"
    bad.write_text(cdl_path("lode_cel2").read_text().replace("MNA yb A VSS VSS", "MNA yb A VSS yb"))
    with pytest.raises(NetlistError):
        read_circuit(bad)
