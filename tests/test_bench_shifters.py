"""Issue 12 (1/2): the independent bench (tests/bench/shifters.py) re-measures the level-shifter Liberty
(views/lib/lode_ls_*.lib) on the kpex netlists of the five cells at typ and slow, and the committed files
agree with it. Each damaged copy of the committed Liberty must fail, beside its twin (the same cell and corner,
undamaged) that passes: one cell_fall value x2, cell_rise and cell_fall swapped in one timing group,
timing_sense swapped (a level shifter and the isolation cell's ISO arc), one VDDH internal_power value halved,
one leakage value x2, and three power-intent attributes (level_shifter_type, std_cell_main_rail, an input's
related_power_pin). The bench measures each cell and corner once; a damaged copy asks for the same stimulus,
so it is compared with the same measurement (shifters.stimulus, checked). Nothing under tests/bench imports
the characterizer (lodechain.char, lodechain.views.ls_char)."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lodechain.extract import extract
from tests.bench import libview, shifters

from conftest import BUILD, PEX, ROOT, parallel

OUT = BUILD / "bench" / "shifters"
CELLS = ["lode_lsup_1", "lode_lsup_2", "lode_lsdn_1", "lode_lsdn_2", "lode_iso"]
CORNERS = ["typ", "slow"]
LIBS = {"typ": ROOT / "views" / "lib" / "lode_ls_typ_1p20V_3p30V_25C.lib",
        "slow": ROOT / "views" / "lib" / "lode_ls_slow_1p08V_3p00V_125C.lib"}


@pytest.fixture(scope="module")
def gds():
    """The five cells generated here (not every registered cell)."""
    from lodechain.cells import generate
    from lodechain.geometry import write_gds
    return {n: write_gds(BUILD / "ls" / "gds" / f"{n}.gds", generate(n)) for n in CELLS}


@pytest.fixture(scope="module")
def measured(gds):
    """(cell, corner) -> shifters.Measurement, every cell and corner measured once (in parallel)."""
    nets = dict(parallel(lambda c: (c, extract(gds[c], c, PEX)), CELLS))

    def one(job):
        c, k = job
        return job, shifters.measure(libview.read(LIBS[k]), c, nets[c], gds[c], k, OUT / "runs" / k)
    return dict(parallel(one, [(c, k) for k in CORNERS for c in CELLS]))


def check(text: str, cell: str, corner: str, measured) -> list[str]:
    return shifters.problems(libview.parse(text), cell, corner, measured[(cell, corner)])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_committed_liberty_agrees_with_the_bench(measured, cell, corner):
    assert check(LIBS[corner].read_text(), cell, corner, measured) == []


# ---------------------------------------------------------------- damaged copies
def cell_span(text: str, cell: str) -> tuple[int, int]:
    i = text.index(f"  cell ({cell}) {{")
    j = text.find("\n  cell (", i + 1)
    return i, (j if j > 0 else len(text))


def in_cell(text: str, cell: str, fn) -> str:
    i, j = cell_span(text, cell)
    new = fn(text[i:j])
    assert new != text[i:j], f"the damage did not apply to {cell}"
    return text[:i] + new + text[j:]


def scale_table(block: str, table: str, factor: float, pg: str | None = None, row: int = 0, col: int = 0) -> str:
    """block with value [row][col] of the first `table` (of the internal_power group of supply pg) x factor."""
    start = 0
    if pg:
        start = next(m.start() for m in re.finditer(r"internal_power \(\) \{", block)
                     if f"related_pg_pin : {pg};" in block[m.start():m.start() + 200])
    m = re.compile(rf"{table} \(\w+\) \{{.*?values \( \\\n(.*?)\);", re.S).search(block, start)
    rows = list(re.finditer(r'"([^"]*)"', m.group(1)))
    vals = rows[row].group(1).split(", ")
    vals[col] = f"{float(vals[col]) * factor:.6g}"
    a, b = m.start(1) + rows[row].start(1), m.start(1) + rows[row].end(1)
    return block[:a] + ", ".join(vals) + block[b:]


def swap_rise_fall(block: str) -> str:
    """cell_rise and cell_fall values exchanged in the first timing group."""
    get = {t: re.compile(rf"({t} \(\w+\) \{{.*?)(values \( \\\n.*?\);)", re.S).search(block)
           for t in ("cell_rise", "cell_fall")}
    r, f = get["cell_rise"], get["cell_fall"]
    assert r.end() < f.start()
    return block[:r.start(2)] + f.group(2) + block[r.end(2):f.start(2)] + r.group(2) + block[f.end(2):]


def scale_leakage(block: str, when: str, pg: str, factor: float) -> str:
    m = re.compile(rf'leakage_power \(\) \{{\s*when : "{re.escape(when)}";\s*value : ([^;]+);\s*related_pg_pin : {pg};').search(block)
    return block[:m.start(1)] + f"{float(m.group(1)) * factor:.6g}" + block[m.end(1):]


def swap_sense(block: str, related: str) -> str:
    m = re.compile(rf'related_pin : "{related}";\s*timing_sense : (\w+);').search(block)
    other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[m.group(1)]
    return block[:m.start(1)] + other + block[m.end(1):]


DAMAGES = {
    # name: (cell, corner, edit of the cell's block, what the bench must say)
    "cell_fall_x2": ("lode_lsup_1", "slow", lambda b: scale_table(b, "cell_fall", 2.0),
                     "A->X cell_fall at (slew 0.0186 ns, load 0.001 pF)"),
    "cell_rise_fall_swapped": ("lode_lsdn_1", "typ", swap_rise_fall, "A->X cell_rise at"),
    "timing_sense_swapped_shifter": ("lode_lsup_2", "typ", lambda b: swap_sense(b, "A"),
                                     "A->X in state {}: no timing group covers it"),
    "timing_sense_swapped_iso": ("lode_iso", "slow", lambda b: swap_sense(b, "ISO"),
                                 "ISO->X in state {'A': 1} (negative): no timing group covers it"),
    "vddh_internal_power_halved": ("lode_lsup_1", "slow", lambda b: scale_table(b, "fall_power", 0.5, pg="VDDH"),
                                   "A->X VDDH fall_power at (slew 0.0186 ns, load 0.001 pF)"),
    "leakage_x2": ("lode_lsup_1", "typ", lambda b: scale_leakage(b, "A", "VDDH", 2.0), "leakage VDDH when A"),
    "level_shifter_type_swapped": ("lode_lsdn_2", "typ", lambda b: b.replace("level_shifter_type : HL;",
                                                                                 "level_shifter_type : LH;"),
                                   "level_shifter_type LH"),
    "main_rail_on_vddh": ("lode_lsup_1", "typ", lambda b: b.replace(
        "voltage_name : VDD;\n      std_cell_main_rail : true;", "voltage_name : VDD;").replace(
        "voltage_name : VDDH;", "voltage_name : VDDH;\n      std_cell_main_rail : true;"),
        "std_cell_main_rail on ['VDDH']"),
    "input_related_power_pin_vddh": ("lode_lsup_2", "slow", lambda b: b.replace(
        "direction : input;\n      related_power_pin : VDD;", "direction : input;\n      related_power_pin : VDDH;"),
        "A related_power_pin VDDH"),
}


@pytest.mark.parametrize("name", sorted(DAMAGES))
def test_damaged_copy_fails_beside_its_twin(measured, name):
    cell, corner, edit, says = DAMAGES[name]
    good = LIBS[corner].read_text()
    bad = in_cell(good, cell, edit)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"damaged_{name}.lib").write_text(bad)      # for a look after a failure
    assert check(good, cell, corner, measured) == [], "the twin (undamaged) must pass"
    found = check(bad, cell, corner, measured)
    assert any(says in f for f in found), f"damaged copy {name}: the bench says {found}, not {says!r}"


# ---------------------------------------------------------------- independence
def test_bench_does_not_import_the_characterizer():
    """Nothing under tests/bench imports lodechain.char or lodechain.views.ls_char, directly or through
    another module (a fresh interpreter imports every bench module and lists what got loaded)."""
    mods = [f"tests.bench.{p.stem}" for p in sorted((ROOT / "tests" / "bench").glob("*.py")) if p.stem != "__init__"]
    code = ("import importlib, sys\n" + "".join(f"importlib.import_module({m!r})\n" for m in mods) +
            "print('\\n'.join(m for m in sys.modules if m.startswith('lodechain.char') "
            "or m in ('lodechain.views.ls_char', 'lodechain.views.liberty_ls')))\n")
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert p.returncode == 0, p.stderr
    assert p.stdout.split() == [], f"the bench loads the characterizer: {p.stdout.split()}"
    for f in (ROOT / "tests" / "bench").glob("*.py"):
        assert not re.search(r"^\s*(from|import)\s+lodechain\.(char|views\.ls_char|views\.liberty_ls)\b",
                             f.read_text(), re.M), f
