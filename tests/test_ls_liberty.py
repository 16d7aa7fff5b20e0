"""The committed level-shifter Liberty (views/lib/lode_ls_*.lib): its power-intent attributes, OpenSTA reads
it and times a path through an up/down pair with it, and table points re-simulated from the extracted
cells equal the committed numbers. Damaged copies: a library without the VDDH voltage_map (attribute
check), a library with a broken group (OpenSTA), a table number changed by 5 % (spot check)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from lodechain.char.bench import simulate_arc
from lodechain.char.kitlib import kit_axes
from lodechain.jobs import run_tool
from lodechain.views import ls_char as L
from lodechain.views.liberty_ls import lib_name

from conftest import BUILD, PEX, ROOT, parallel

OUT = BUILD / "ls" / "lib"
CORNERS = ["typ", "slow"]
SPOT = [(0, 0), (L.SWEEP_SLEW_IDX, L.SWEEP_LOAD_IDX), (4, 5)]   # table points re-simulated
SPOT_CELLS = ["lode_lsup_1", "lode_lsdn_1", "lode_iso"]
REL_TOL = 1e-3          # as the main library (lodechain/views/compare.py): the same bench on the same extracted
                        # netlist gives the same numbers, and the Liberty prints 6 digits
LS = SPOT_CELLS


@pytest.fixture(scope="module")
def cells():
    """Only the level-shifter cells, generated here (not every registered cell)."""
    from lodechain.cells import generate
    return {n: generate(n) for n in LS}


@pytest.fixture(scope="module")
def gds(cells):
    from lodechain.geometry import write_gds
    return {n: write_gds(BUILD / "ls" / "gds" / f"{n}.gds", c) for n, c in cells.items()}


def lib(corner: str) -> Path:
    return ROOT / "views" / "lib" / f"{lib_name(corner)}.lib"


def cell_block(text: str, cell: str) -> str:
    i = text.index(f"  cell ({cell}) {{")
    j = text.find("\n  cell (", i + 1)
    return text[i:j if j > 0 else len(text)]


def attribute_problems(text: str) -> list[str]:
    """Power-intent attributes each cell needs, and every voltage it names present in a voltage_map."""
    out = []
    volts = set(re.findall(r"voltage_map \((\w+),", text))
    for v in re.findall(r"(?:voltage_name|input_signal_level) : (\w+);", text):
        if v not in volts:
            out.append(f"voltage {v} is not in a voltage_map")
    for c in L.LS_CELLS:
        b = cell_block(text, c)
        need = ["is_level_shifter : true;", f"level_shifter_type : {'LH' if c in L.UP else 'HL'};",
                "input_voltage_range (", "output_voltage_range (", "std_cell_main_rail : true;",
                f"input_signal_level : {'VDD' if c in L.UP else 'VDDH'};", "level_shifter_data_pin : true;",
                "pg_pin (VDD)", "pg_pin (VSS)"] + (["pg_pin (VDDH)"] if c in L.UP else [])
        out += [f"{c}: no {n!r}" for n in need if n not in b]
    b = cell_block(text, L.ISO)
    out += [f"lode_iso: no {n!r}" for n in ("is_isolation_cell : true;", "isolation_cell_enable_pin : true;",
                                             "isolation_cell_data_pin : true;", 'function : "A & !ISO";') if n not in b]
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_has_the_power_intent(corner):
    assert attribute_problems(lib(corner).read_text()) == []


def test_attribute_check_catches_a_missing_voltage_map():
    text = re.sub(r"  voltage_map \(VDDH, [^)]*\);\n", "", lib("typ").read_text())
    assert attribute_problems(text)


VERILOG = (ROOT / "tests" / "cases" / "ls_pair.v").read_text()   # up -> down -> iso


def sta(libfile: Path, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / "ls_pair.v").write_text(VERILOG)
    (work / "run.tcl").write_text(
        f"read_liberty {libfile}\nread_verilog {work / 'ls_pair.v'}\nlink_design ls_pair\n"
        "set_input_delay 0 [get_ports {a en}]\nset_output_delay 0 [get_ports y]\n"
        "set_load 0.01 [get_ports y]\nreport_checks -from [get_ports a] -to [get_ports y] -unconstrained\n")
    p = run_tool([shutil.which("sta") or "sta", "-no_init", "-no_splash", "-exit", str(work / "run.tcl")],
                 capture_output=True, text=True)
    return p.stdout + p.stderr


def sta_problems(log: str) -> list[str]:
    bad = [l for l in log.splitlines() if re.search(r"(?i)\b(error|warning)\b", l)]
    if not re.search(r"u_iso/X \(lode_iso\)", log) or "data arrival time" not in log:
        bad.append("no timed path a -> u_up -> u_dn -> u_iso -> y")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_library_and_times_the_pair(corner):
    assert sta_problems(sta(lib(corner), OUT / f"sta_{corner}")) == []


def test_opensta_check_catches_a_broken_library():
    bad = OUT / "damaged.lib"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(lib("typ").read_text().replace("  cell (lode_lsdn_1) {", "  cell (lode_lsdn_1) \n", 1))
    assert sta_problems(sta(bad, OUT / "sta_damaged"))


# ---------------------------------------------------------------- committed numbers equal re-simulated ones
def table(text: str, cell: str, group: str, pg: str | None = None) -> list[list[float]]:
    """Values of the first `group` table of the cell's X pin (the internal_power with related_pg_pin pg)."""
    b = cell_block(text, cell)
    if pg:   # the internal_power group of that supply
        groups = b.split("      internal_power () {")[1:]
        b = next(g for g in groups if f"related_pg_pin : {pg};" in g.split("rise_power", 1)[0])
    m = re.search(rf"{group} \(\w+\) \{{.*?values \( \\\n(.*?)\);", b, re.S)
    rows = re.findall(r'"([^"]*)"', m.group(1))
    return [[float(x) for x in r.split(",")] for r in rows]


def spot_problems(text: str, cell: str, pts: dict) -> list[str]:
    out = []
    pg = "VDDH" if cell in L.UP else "VDD"
    energy = "energy_rise" if cell == L.ISO else f"energy_{pg.lower()}_rise"     # iso: A -> X, the first arc
    for key, group, p in (("delay_rise", "cell_rise", None), ("delay_fall", "cell_fall", None),
                          ("tran_rise", "rise_transition", None), ("tran_fall", "fall_transition", None),
                          (energy, "rise_power", pg)):
        t = table(text, cell, group, p)
        for (i, j), v in pts.items():
            if abs(t[i][j] - v[key]) > REL_TOL * max(abs(v[key]), 1e-6):
                out.append(f"{cell} {group}[{i}][{j}] = {t[i][j]} in the Liberty, {v[key]:.6g} simulated")
    return out


@pytest.fixture(scope="module")
def spots(gds):
    duts = {c: L.dut(c, gds[c].parent, PEX) for c in SPOT_CELLS}
    jobs = [(c, k) for c in SPOT_CELLS for k in CORNERS]

    def sim(ck):
        c, k = ck
        d, rd = duts[c], OUT / "spot" / k / c
        if c == L.ISO:
            return ck, simulate_arc(d.netlist, c, d.ports, ["A", "ISO"], ["X"], L.ISO_ARCS[0], k, rd, 1.0, points=SPOT)
        return ck, L.simulate_ls_arc(d, k, rd, SPOT)
    return dict(parallel(sim, jobs))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", SPOT_CELLS)
def test_committed_tables_equal_the_extracted_cells(spots, cell, corner):
    assert len(kit_axes().slews) == 7
    assert spot_problems(lib(corner).read_text(), cell, spots[(cell, corner)]) == []


def test_spot_check_catches_a_changed_number(spots):
    text = lib("typ").read_text()
    t = table(text, "lode_lsup_1", "cell_rise")
    old = f"{t[0][0]:.6g}"
    b = cell_block(text, "lode_lsup_1")
    bad = text.replace(b, b.replace(f'"{old},', f'"{float(old) * 1.05:.6g},', 1))
    assert spot_problems(bad, "lode_lsup_1", spots[("lode_lsup_1", "typ")])
