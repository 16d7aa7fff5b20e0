"""Issue 4: one arc per characterized cell (combinational: the first arc; latch / flip-flop: CLK -> Q; C-element:
CLK -> Y (three_state_enable) if gated, else the first data input -> Y),
re-simulated on the extracted netlist at a point BETWEEN the table's grid points (off_grid_point) with twice
the time resolution of the characterization, lands within 10 % of the committed Liberty table (bilinear
interpolation, as STA does) for cell_rise, cell_fall, rise_transition and fall_transition, at typ and slow."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from lodechain.char.bench import STEPS_PER_WINDOW, ArcSpec, simulate_arc
from lodechain.char.characterize import comb_arcs, drive_of, library_cells
from lodechain.extract import extract, subckt_ports
from lodechain.char.kitlib import kit_axes
from lodechain.cells.meta import meta, signal_pins
from lodechain.views.liberty import lib_name
from lodechain.views.libparse import parse

ROOT = Path(__file__).resolve().parents[1]
from conftest import BUILD, PEX  # noqa: E402
TOL = 0.10
KINDS = ("comb",)
SEQ_KINDS = ("latch", "ff")
CEL_KINDS = ("celem",)


def interp(idx1, idx2, rows, x, y):
    """Bilinear interpolation in a Liberty table (x on index_1, y on index_2), x/y inside the ranges."""
    i = max(k for k in range(len(idx1) - 1) if idx1[k] <= x)
    j = max(k for k in range(len(idx2) - 1) if idx2[k] <= y)
    fx = (x - idx1[i]) / (idx1[i + 1] - idx1[i])
    fy = (y - idx2[j]) / (idx2[j + 1] - idx2[j])
    return ((1 - fx) * (1 - fy) * rows[i][j] + fx * (1 - fy) * rows[i + 1][j]
            + (1 - fx) * fy * rows[i][j + 1] + fx * fy * rows[i + 1][j + 1])


def off_grid_point(kind="comb"):
    """Half way (geometrically) between the kit grid points 2 and 3 of slew and load (0.239 ns, 0.0503 pF).
    Measured: between points 0 and 1 bilinear interpolation itself is off by up to 12 % for the NUT latches'
    CLK->Q fall transition (16.6 / 18.6 / 30.7 ps at slew 0.0186 / 0.042 / 0.0966 ns, 1 fF: concave), so
    a point there would test the kit grid, not our tables. That 12 % is a row of KNOWN_GAPS.md."""
    ax = kit_axes()
    a, b = 2, 3
    return math.sqrt(ax.slews[a] * ax.slews[b]), math.sqrt(ax.loads[a] * ax.loads[b])


def check_arc(lib_text: str, cell: str, arc: ArcSpec, measured: dict, kind: str = "comb") -> list[str]:
    """Differences > TOL between a re-simulated point and the Liberty table of that arc."""
    lib = parse(lib_text)
    pin = lib.group("cell", cell).group("pin", arc.pin)
    t = next(t for t in pin.groups("timing") if t.attr("related_pin") == arc.related
             and (t.attr("when") or "") == arc.when)
    s, c = off_grid_point(kind)
    bad = []
    for table, key in (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
                       ("rise_transition", "tran_rise"), ("fall_transition", "tran_fall")):
        i1, i2, rows = t.table(table)
        want = interp(i1, i2, rows, s, c)
        got = measured[key]
        if abs(got - want) > TOL * want:
            bad.append(f"{cell} {arc.related}->{arc.pin} {table}: simulated {got:.4g} ns, table {want:.4g} ns")
    return bad


@pytest.fixture(scope="module")
def resim(gds_dir):
    """cell -> corner -> (arc, measured point) for the first arc of every combinational library cell."""
    from conftest import parallel
    cells = [c for c in library_cells() if meta(c).kind in KINDS + SEQ_KINDS + CEL_KINDS]
    jobs = [(c, corner) for c in cells for corner in ("typ", "slow")]

    def one(job):
        cell, corner = job
        net = extract(gds_dir / f"{cell}.gds", cell, PEX)
        inputs, outputs = signal_pins(cell)
        kind = meta(cell).kind
        pt = off_grid_point(kind)
        rd = BUILD / "arcs" / corner / cell
        if kind in SEQ_KINDS:   # the clock -> Q arc (rising_edge)
            from lodechain.char.seq import pins_of, sim_netlist, simulate_clkq
            d, clk, q = pins_of(meta(cell).seq, kind)
            arc = ArcSpec(clk, q, True)
            r = simulate_clkq(sim_netlist(net), cell, subckt_ports(net, cell), (d, clk, q), kind, corner, rd, drive_of(cell),
                              points=[pt], steps=2 * STEPS_PER_WINDOW)
            return job, (arc, r[pt], kind)
        if kind in CEL_KINDS:   # C-element: the first data input -> Y (and the gate -> Y where there is one)
            from lodechain.char.celem import CEL_STEPS, simulate_arc as cel_arc
            m = meta(cell).seq
            p = m.get("gate") or m["inputs"][0]
            r = cel_arc(net, cell, subckt_ports(net, cell), m, p, corner, rd, points=[pt], steps=2 * CEL_STEPS)
            return job, (ArcSpec(p, m["out"], False), r[pt], kind)
        arc = comb_arcs(cell)[0]
        r = simulate_arc(net, cell, subckt_ports(net, cell), inputs, outputs, arc, corner, rd, drive_of(cell),
                         points=[pt], steps=2 * STEPS_PER_WINDOW)
        return job, (arc, r[pt], kind)

    return dict(parallel(one, jobs))


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_one_arc_per_cell_within_10_percent_of_the_table(resim, corner):
    lib_text = (ROOT / "views" / "lib" / f"{lib_name(corner)}.lib").read_text()
    bad = []
    for (cell, c), (arc, m, kind) in resim.items():
        if c == corner:
            bad += check_arc(lib_text, cell, arc, m, kind)
    assert resim and not bad, "\n".join(bad)


def test_damaged_liberty_delay_halved_fails_the_arc_check(resim):
    """Every cell_rise value of lode_inv_1's table halved: the re-simulated arc must be flagged."""
    lib_text = (ROOT / "views" / "lib" / f"{lib_name('typ')}.lib").read_text()
    cell = "lode_inv_1"
    arc, m, _ = resim[(cell, "typ")]
    start = lib_text.index(f"cell ({cell})")
    a = lib_text.index("cell_rise (", start)
    v = lib_text.index("values (", a) + len("values (")
    b = lib_text.index(");", v)
    vals = re.sub(r"\d+\.?\d*(?:e-?\d+)?", lambda x: f"{float(x.group(0)) / 2:.6g}", lib_text[v:b])
    damaged = lib_text[:v] + vals + lib_text[b:]
    assert not check_arc(lib_text, cell, arc, m)
    bad = check_arc(damaged, cell, arc, m)
    assert any("cell_rise" in x for x in bad), bad


def merged_differences(plain: Path, merged: Path) -> list[str]:
    """Capacitance sums per net pair and all other lines of a merged netlist against its extracted original."""
    from lodechain.char.seq import capacitance_sums
    (a, la), (b, lb) = capacitance_sums(plain), capacitance_sums(merged)
    bad = [f"{k}: {a.get(k, 0):.6g} F vs {b.get(k, 0):.6g} F" for k in sorted(set(a) | set(b))
           if abs(a.get(k, 0) - b.get(k, 0)) > 1e-6 * max(abs(a.get(k, 0)), 1e-18)]
    if [l for l in la if l.strip()] != [l for l in lb if l.strip()]:
        bad.append("lines other than capacitors differ")
    return bad


def test_merged_netlists_keep_every_capacitance(resim, gds_dir, tmp_path):
    """Every cell is simulated on merged_netlist (parallel capacitors summed, KLU): the same total capacitance
    between every pair of nets and every other line unchanged; a copy with one capacitor left out is caught."""
    from lodechain.char.seq import sim_netlist
    simulated = [c for c in library_cells() if meta(c).kind in KINDS + SEQ_KINDS + CEL_KINDS]
    assert {meta(c).kind for c in simulated} >= {"comb", "latch", "ff", "celem"}
    for cell in simulated:
        plain = extract(gds_dir / f"{cell}.gds", cell, PEX)      # extracted once: the cached netlist
        merged = sim_netlist(plain)
        assert merged != plain and not merged_differences(plain, merged)
        lines = merged.read_text().splitlines()
        k = next(i for i, l in enumerate(lines) if l.startswith("Cm"))
        damaged = tmp_path / f"{cell}_damaged.spice"
        damaged.write_text("\n".join(lines[:k] + lines[k + 1:]) + "\n")
        assert merged_differences(plain, damaged)
