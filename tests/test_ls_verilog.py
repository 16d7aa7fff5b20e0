"""Verilog models of the level shifters and the isolation cell (views/verilog/lode_ls.v, `make ls-views`):
the committed file is what lodechain.views.verilog_ls writes from the committed typical Liberty; a small netlist
with every shifter, the isolation cell and a core cell (tests/cases/ls_all.v) compiles with Icarus Verilog
(`iverilog -g2012`, with lode.v) with and without USE_POWER_PINS, and simulates to the cells' logic on every
input combination; with `-gspecify` each shifter's output moves the Liberty's cell_rise / cell_fall (at
verilog.SPECIFY_POINT) after its input. Damaged twins: a Liberty with one delay changed (stale file), a copy
of lode_ls.v with lode_iso as A | ISO (logic), a copy without lode_lsup_2 ("Unknown module type")."""
from __future__ import annotations

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lodechain.views import verilog_ls
from lodechain.views.libparse import parse
from lodechain.views.verilog import SPECIFY_POINT, _interp

from conftest import BUILD, ROOT

OUT = BUILD / "ls" / "verilog"
LS_V = ROOT / "views" / "verilog" / "lode_ls.v"
CORE_V = ROOT / "views" / "verilog" / "lode.v"
NETLIST = ROOT / "tests" / "cases" / "ls_all.v"
LIB = verilog_ls.default_lib()
SOURCE = str(LIB.relative_to(ROOT))
PORTS = ["x_up1", "x_up2", "x_dn1", "x_dn2", "x_iso"]
SHIFTERS = {"x_up1": ("lode_lsup_1", "a"), "x_up2": ("lode_lsup_2", "a"), "x_dn1": ("lode_lsdn_1", "ah"),
            "x_dn2": ("lode_lsdn_2", "ah")}



@pytest.fixture(scope="module", autouse=True)
def iverilog_on_path():
    """A missing simulator fails (as .ci/run's tool check does), never skips."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog / vvp not on PATH"


def want(a: int, ah: int, en: int) -> dict:
    return dict(x_up1=a, x_up2=a, x_dn1=ah, x_dn2=ah, x_iso=a & (1 - en))


def tb(power: bool, timing: bool) -> str:
    L = ["`timescale 1ns/1ps", "module tb;", "  reg a = 0, ah = 0, en = 0;", f"  wire {', '.join(PORTS)};"]
    conn = ", ".join([".a(a)", ".ah(ah)", ".en(en)"] + [f".{p}({p})" for p in PORTS])
    if power:
        L += ["  supply1 vdd, vddh;", "  supply0 vss;"]
        conn += ", .VDD(vdd), .VDDH(vddh), .VSS(vss)"
    L.append(f"  ls_all dut ({conn});")
    if timing:
        L += [f'  always @({p}) $display("T {p} %0d %0t", {p}, $realtime);' for p in PORTS]
        L += ["  initial begin", "    #10 a = 1; ah = 1;", "    #10 a = 0; ah = 0;", "    #10 $finish;", "  end"]
    else:
        L.append("  initial begin")
        for a, ah, en in itertools.product((0, 1), repeat=3):
            L += [f"    a = {a}; ah = {ah}; en = {en};",
                  f'    #5 $display("R {a}{ah}{en} ' + " ".join(f"{p}=%b" for p in PORTS) + f'", {", ".join(PORTS)});']
        L.append("  end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def simulate(ls_v: Path, work: Path, power: bool, timing: bool = False) -> tuple[int, str, str]:
    """(iverilog exit code, its messages, vvp output) for the netlist with lode.v and ls_v."""
    work.mkdir(parents=True, exist_ok=True)
    t = work / f"tb_{int(power)}{int(timing)}.v"
    t.write_text(tb(power, timing))
    exe = work / f"tb_{int(power)}{int(timing)}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe)] + (["-gspecify"] if timing else []) + \
        (["-DUSE_POWER_PINS"] if power else []) + [str(CORE_V), str(ls_v), str(NETLIST), str(t)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        return p.returncode, p.stdout + p.stderr, ""
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    return 0, p.stdout + p.stderr, r.stdout


def logic_problems(out: str) -> list[str]:
    got = {}
    for line in out.splitlines():
        if line.startswith("R "):
            _, bits, *vals = line.split()
            got[bits] = dict(v.split("=") for v in vals)
    bad = []
    for a, ah, en in itertools.product((0, 1), repeat=3):
        g = got.get(f"{a}{ah}{en}")
        if g is None:
            bad.append(f"no result for a={a} ah={ah} en={en}")
            continue
        bad += [f"a={a} ah={ah} en={en}: {p} = {g[p]}, want {v}" for p, v in want(a, ah, en).items() if g[p] != str(v)]
    return bad


def compile_problems(code: int, msgs: str) -> list[str]:
    """Messages other than lode.v's `Timing checks are not supported` (its $setuphold under -gspecify)."""
    bad = [l for l in msgs.splitlines() if l.strip() and not
           (l.startswith(str(CORE_V)) and "Timing checks are not supported" in l)]
    return ([f"iverilog exit {code}"] if code else []) + bad


def timing_problems(out: str) -> list[str]:
    """Each shifter's X moves cell_rise after A rises (t = 10 ns) and cell_fall after it falls (20 ns)."""
    lib = parse(LIB.read_text())
    ev = {}
    for line in out.splitlines():
        if line.startswith("T "):
            _, p, v, t = line.split()
            ev.setdefault(p, []).append((int(v), int(t)))
    bad = []
    for p, (cell, _) in SHIFTERS.items():
        g = lib.group("cell", cell).group("pin", "X").groups("timing")[0]
        exp = []
        for table, t0, v in (("cell_rise", 10_000, 1), ("cell_fall", 20_000, 0)):
            i1, i2, rows = g.table(table)
            exp.append((v, t0 + round(_interp(i1, i2, rows, *SPECIFY_POINT) * 1000)))
        got = [e for e in ev.get(p, []) if e[1] >= 10_000]      # after the settling from x at time 0
        if got != exp:
            bad.append(f"{p} ({cell}): events {got}, Liberty {exp} (ps)")
    return bad


def test_committed_verilog_is_the_liberty_s():
    assert verilog_ls.verilog(LIB.read_text(), SOURCE) == LS_V.read_text(), \
        "views/verilog/lode_ls.v is stale: run `make ls-views` (or python -m lodechain.views.verilog_ls)"


def test_stale_check_catches_a_changed_delay():
    """lode_lsup_1's cell_rise x 1.5 in a copy of the Liberty: the file written from it is not the committed one."""
    text = LIB.read_text()
    b = text.index("  cell (lode_lsup_1) {")
    m = re.compile(r'cell_rise \(\w+\) \{.*?values \( \\\n(.*?)\);', re.S).search(text, b)
    rows = re.sub(r"[-+0-9.e]+", lambda x: f"{float(x.group(0)) * 1.5:.6g}", m.group(1))
    bad = text[:m.start(1)] + rows + text[m.end(1):]
    assert verilog_ls.verilog(bad, SOURCE) != LS_V.read_text()


@pytest.mark.parametrize("power", [False, True], ids=["no_power_pins", "power_pins"])
def test_every_shifter_and_iso_simulates_to_its_logic(power):
    code, msgs, out = simulate(LS_V, OUT / "good", power)
    assert compile_problems(code, msgs) == []
    assert logic_problems(out) == []


def test_specify_delays_are_the_liberty_s():
    code, msgs, out = simulate(LS_V, OUT / "good", True, timing=True)
    assert compile_problems(code, msgs) == []
    assert timing_problems(out) == []


def test_logic_check_catches_an_iso_as_or():
    bad = OUT / "iso_or" / "lode_ls.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    text = LS_V.read_text()
    assert "assign X = A & !ISO;" in text
    bad.write_text(text.replace("assign X = A & !ISO;", "assign X = A | ISO;"))
    code, msgs, out = simulate(bad, OUT / "iso_or", False)
    assert compile_problems(code, msgs) == []
    assert logic_problems(out)


def test_compile_check_catches_a_missing_module():
    bad = OUT / "no_lsup_2" / "lode_ls.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(re.sub(r"module lode_lsup_2 \(.*?endmodule\n", "", LS_V.read_text(), flags=re.S))
    code, msgs, _ = simulate(bad, OUT / "no_lsup_2", False)
    assert code != 0 and "Unknown module type" in msgs
