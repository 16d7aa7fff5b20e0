"""Issue 4: OpenSTA reads every Liberty we write without error or warning, and report_checks through a small
netlist of our cells (inv_1 -> buf_2 -> inv_4 -> buf_1) gives, at every stage, the delay and output slew of
the committed tables at STA's own input slew and load (bilinear interpolation, within STA_RTOL)."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from lodechain.char.regen import CORNERS
from lodechain.jobs import run_tool
from lodechain.views.liberty import lib_name
from lodechain.views.libparse import parse

ROOT = Path(__file__).resolve().parents[1]
STA_RTOL = 0.01      # OpenSTA interpolates the same tables; 1 % + STA_ATOL covers its 6-digit report
STA_ATOL = 2e-6      # ns
CASES = ROOT / "tests" / "cases"
CHAIN = (CASES / "chain.v").read_text()      # inv_1 -> buf_2 -> inv_4 -> buf_1


def sta(script: str, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.tcl").write_text(script)
    p = run_tool(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=work, capture_output=True, text=True)
    return p.stdout + p.stderr


def read_problems(lib: Path, work: Path) -> list[str]:
    out = sta(f"read_liberty {lib}\nputs LIBERTY_READ_OK\n", work)
    bad = [l for l in out.splitlines() if re.search(r"(?i)warning|error", l)]
    if "LIBERTY_READ_OK" not in out:
        bad.append("sta did not finish reading")
    return bad


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_liberty_without_warnings(corner, tmp_path):
    lib = ROOT / "views" / "lib" / f"{lib_name(corner)}.lib"
    assert not read_problems(lib, tmp_path), read_problems(lib, tmp_path)


def test_damaged_liberty_sta_warning_is_caught(tmp_path):
    text = (ROOT / "views" / "lib" / f"{lib_name('typ')}.lib").read_text()
    bad = tmp_path / "damaged.lib"
    bad.write_text(text.replace("timing_sense : negative_unate;", "timing_sense : sideways_unate;", 1))
    assert read_problems(bad, tmp_path / "run")


def chain_report(lib: Path, work: Path) -> str:
    (work / "chain.v").parent.mkdir(parents=True, exist_ok=True)
    (work / "chain.v").write_text(CHAIN)
    return sta(f"""read_liberty {lib}
read_verilog chain.v
link_design chain
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition 0.1 [get_ports in]
set_load 0.02 [get_ports out]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 6 -rise_from [get_ports in]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 6 -fall_from [get_ports in]
""", work)


def _interp(idx1, idx2, rows, x, y):
    def seg(idx, v):
        k = max([i for i in range(len(idx) - 1) if idx[i] <= v] or [0])
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, fx = seg(idx1, x)
    j, fy = seg(idx2, y)
    return ((1 - fx) * (1 - fy) * rows[i][j] + fx * (1 - fy) * rows[i + 1][j]
            + (1 - fx) * fy * rows[i][j + 1] + fx * fy * rows[i + 1][j + 1])


def stage_mismatches(report: str, lib_text: str) -> tuple[int, list[str]]:
    """Compare every cell output line of the report with the tables. Returns (stages checked, problems)."""
    lib = parse(lib_text)
    line_re = re.compile(r"^\s*(?:([\d.]+)\s+)?([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)")
    prev_slew, n, bad = None, 0, []
    for line in report.splitlines():
        m = line_re.match(line)
        if not m:
            continue
        cap, slew, delay, _, edge, pin, cell = m.groups()
        if "/" in pin and cap is not None and cell.startswith("lode_") and prev_slew is not None:
            inst, opin = pin.split("/")
            cg = lib.group("cell", cell)
            t = cg.group("pin", opin).groups("timing")[0]
            d_tab, s_tab = ("cell_rise", "rise_transition") if edge == "^" else ("cell_fall", "fall_transition")
            for name, tab, got in ((d_tab, d_tab, float(delay)), (s_tab, s_tab, float(slew))):
                i1, i2, rows = t.table(tab)
                want = _interp(i1, i2, rows, prev_slew, float(cap))
                if abs(got - want) > STA_ATOL + STA_RTOL * abs(want):
                    bad.append(f"{pin} ({cell}) {name}: sta {got:.6g}, table {want:.6g} "
                               f"(slew {prev_slew}, load {cap})")
            n += 1
        prev_slew = float(slew)
    return n, bad


@pytest.mark.parametrize("corner", CORNERS)
def test_report_checks_delays_match_the_tables(corner, tmp_path):
    lib = ROOT / "views" / "lib" / f"{lib_name(corner)}.lib"
    n, bad = stage_mismatches(chain_report(lib, tmp_path), lib.read_text())
    assert n == 8 and not bad, (n, bad)


def test_damaged_liberty_halved_delay_inconsistent_with_the_tables(tmp_path):
    """STA run on a copy with lode_inv_1's cell_rise table halved disagrees with the committed tables."""
    lib = ROOT / "views" / "lib" / f"{lib_name('typ')}.lib"
    text = lib.read_text()
    start = text.index("cell (lode_inv_1)")
    a = text.index("cell_rise (", start)
    v = text.index("values (", a)
    b = text.index(");", v)
    vals = re.sub(r"\d+\.?\d*(?:e-?\d+)?", lambda x: f"{float(x.group(0)) / 2:.6g}", text[v + 8:b])
    bad_lib = tmp_path / "damaged.lib"
    bad_lib.write_text(text[:v + 8] + vals + text[b:])
    n, bad = stage_mismatches(chain_report(bad_lib, tmp_path), text)
    assert any("u1/Y" in x and "cell_rise" in x for x in bad), bad


# ------------------------------------------------------------------ flip-flop: clock -> Q, setup and hold in STA
FF_NET = (CASES / "ffpath.v").read_text()    # one lode_dff_lctnut between ports
FF = "lode_dff_lctnut"
FF_SLEW = 0.1      # ns, on D and on the clock (inside the 2 x 2 constraint axis 0.0186 ... 1.263)


def ff_report(lib: Path, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    (work / "ff.v").write_text(FF_NET)
    rep = "report_checks -fields {slew cap input_pins} -digits 6"
    return sta(f"""read_liberty {lib}
read_verilog ff.v
link_design ffpath
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition {FF_SLEW} [get_clocks clk]
set_input_transition {FF_SLEW} [get_ports d]
set_input_delay 1 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
set_load 0.02 [get_ports q]
{rep} -path_delay max -rise_to [get_pins u1/D]
{rep} -path_delay max -fall_to [get_pins u1/D]
{rep} -path_delay min -rise_to [get_pins u1/D]
{rep} -path_delay min -fall_to [get_pins u1/D]
{rep} -path_delay max -rise_to [get_ports q]
{rep} -path_delay max -fall_to [get_ports q]
""", work)


def ff_mismatches(report: str, lib_text: str) -> tuple[int, list[str]]:
    """Setup / hold times STA takes from the flip-flop's tables (D rising: rise_constraint) at FF_SLEW on D and
    CLK, and its CLK -> Q delay and slew (stage_mismatches), against bilinear interpolation of the tables."""
    pin = parse(lib_text).group("cell", FF).group("pin", "D")
    n, bad = stage_mismatches(report, lib_text)
    edges = re.findall(r"^\s+(?:-?[\d.]+\s+)+([\^v]) u1/D \(", report, re.M)
    checks = re.findall(r"^\s+(-?[\d.]+)\s+-?[\d.]+\s+library (setup|hold) time", report, re.M)
    if len(edges) != 4 or len(checks) != 4:
        return n, bad + [f"expected 4 setup/hold checks on u1/D, found {len(edges)} D edges, {len(checks)} checks"]
    for edge, (val, what) in zip(edges, checks):
        t = next(t for t in pin.groups("timing") if t.attr("timing_type") == f"{what}_rising")
        table = "rise_constraint" if edge == "^" else "fall_constraint"
        i1, i2, rows = t.table(table)
        want = _interp(i1, i2, rows, FF_SLEW, FF_SLEW)
        got = -float(val) if what == "setup" else float(val)   # setup is subtracted from the required time
        if abs(got - want) > STA_ATOL + STA_RTOL * abs(want):
            bad.append(f"{FF} {what} {table}: sta {got:.6g}, table {want:.6g}")
        n += 1
    return n, bad


@pytest.mark.parametrize("corner", CORNERS)
def test_flip_flop_setup_hold_and_clock_to_q_match_the_tables(corner, tmp_path):
    lib = ROOT / "views" / "lib" / f"{lib_name(corner)}.lib"
    n, bad = ff_mismatches(ff_report(lib, tmp_path), lib.read_text())
    assert n == 6 and not bad, (n, bad)


def test_damaged_flip_flop_setup_table_is_caught(tmp_path):
    """STA on a copy whose flip-flop setup rise_constraint table is halved disagrees with the committed tables."""
    lib = ROOT / "views" / "lib" / f"{lib_name('typ')}.lib"
    text = lib.read_text()
    start = text.index("timing_type : setup_rising;", text.index(f"cell ({FF})"))
    a = text.index("rise_constraint (", start)
    v = text.index("values (", a)
    b = text.index(");", v)
    vals = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?", lambda x: f"{float(x.group(0)) / 2:.6g}", text[v + 8:b])
    bad_lib = tmp_path / "damaged.lib"
    bad_lib.write_text(text[:v + 8] + vals + text[b:])
    n, bad = ff_mismatches(ff_report(bad_lib, tmp_path), text)
    assert any("setup rise_constraint" in x for x in bad), bad
