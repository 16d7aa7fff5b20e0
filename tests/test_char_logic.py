"""Issue 4: ngspice on the extracted netlist matches the Verilog model's logic on every input combination
(latches and flip-flops: on a walk through every reachable CLK, D, Q state, lodechain.char.seq.state_steps),
at typ and slow (DC operating points; an output is 1 above 90 % of VDD, 0 below 10 %, anything else fails).
The Verilog side is simulated with Icarus Verilog from views/verilog/lode.v, both without and with
USE_POWER_PINS. Cells without logic (tap, fill) have a stated DC test instead: with VDD applied, the supply
current of the extracted netlist is below NO_LOGIC_MAX_A (no path between VDD and VSS)."""
from __future__ import annotations

import itertools
import subprocess
from pathlib import Path

import pytest

from lodechain.char.bench import simulate_dc
from lodechain.char.characterize import NO_DEVICE_KINDS, library_cells
from lodechain.extract import extract, subckt_ports
from lodechain.char.spice import CORNERS
from lodechain.cells.meta import meta, signal_pins

ROOT = Path(__file__).resolve().parents[1]
from conftest import BUILD, PEX  # noqa: E402
VERILOG = ROOT / "views" / "verilog" / "lode.v"
LOGIC_KINDS = ("comb", "tie")
NO_LOGIC_MAX_A = 1e-12
HI, LO = 0.9, 0.1


def verilog_truth(vfile: Path, cells: list[str], power_pins: bool, work: Path) -> dict:
    """(cell, input bits) -> {output: 0/1/x} from an Icarus simulation of every input combination."""
    L = ["`timescale 1ns/1ps", "module tb;", "  supply1 vdd;", "  supply0 vss;"]
    for n, cell in enumerate(cells):
        ins, outs = signal_pins(cell)
        for p in ins:
            L.append(f"  reg c{n}_{p};")
        for p in outs:
            L.append(f"  wire c{n}_{p};")
        conns = [f".{p}(c{n}_{p})" for p in ins + outs]
        if power_pins:
            conns += [".VDD(vdd)", ".VSS(vss)"]
        L.append(f"  {cell} u{n} ({', '.join(conns)});")
    L.append("  initial begin")
    for n, cell in enumerate(cells):
        ins, outs = signal_pins(cell)
        for bits in itertools.product((0, 1), repeat=len(ins)):
            for p, b in zip(ins, bits):
                L.append(f"    c{n}_{p} = {b};")
            fmt = " ".join(f"{p}=%b" for p in outs)
            args = ", ".join(f"c{n}_{p}" for p in outs)
            L.append(f'    #1 $display("R {cell} {"".join(map(str, bits)) or "-"} {fmt}", {args});')
    L += ["  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tb_{int(power_pins)}.v"
    tb.write_text("\n".join(L) + "\n")
    exe = work / f"tb_{int(power_pins)}.vvp"
    cmd = ["iverilog", "-g2005", "-o", str(exe)] + (["-DUSE_POWER_PINS"] if power_pins else []) + [str(vfile), str(tb)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), f"iverilog: {p.stdout}{p.stderr}"
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    out = {}
    for line in p.stdout.splitlines():
        if line.startswith("R "):
            _, cell, bits, *vals = line.split()
            out[(cell, bits)] = dict(v.split("=") for v in vals)
    return out


def spice_truth(dc, outputs, vdd) -> dict:
    out = {}
    for st, _, vo in dc:
        bits = "".join(str(st[p]) for p in st) or "-"
        out[bits] = {o: "1" if v > HI * vdd else "0" if v < LO * vdd else f"x({v:.3f} V)" for o, v in vo.items()}
    return out


@pytest.fixture(scope="module")
def dc_results(gds_dir):
    from conftest import parallel
    cells = [c for c in library_cells() if meta(c).kind in LOGIC_KINDS + NO_DEVICE_KINDS]

    def one(job):
        cell, corner = job
        kind = meta(cell).kind
        net = extract(gds_dir / f"{cell}.gds", cell, PEX,
                      lvs=kind not in NO_DEVICE_KINDS)
        ins, outs = signal_pins(cell)
        states = [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))]
        return job, simulate_dc(net, cell, subckt_ports(net, cell), ins, outs, corner, states,
                                BUILD / "logic" / corner / cell)

    return dict(parallel(one, [(c, k) for c in cells for k in ("typ", "slow")]))


def mismatches(vt: dict, dc_results: dict, corner: str) -> list[str]:
    bad = []
    for (cell, c), dc in dc_results.items():
        if c != corner or meta(cell).kind not in LOGIC_KINDS:
            continue
        st = spice_truth(dc, signal_pins(cell)[1], CORNERS[corner].vdd)
        for bits, outs in st.items():
            if vt.get((cell, bits)) != outs:
                bad.append(f"{cell} inputs {bits}: ngspice {outs}, Verilog {vt.get((cell, bits))}")
    return bad


@pytest.mark.parametrize("power_pins", [False, True])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_netlist_matches_verilog(dc_results, corner, power_pins, tmp_path):
    cells = sorted({c for c, _ in dc_results if meta(c).kind in LOGIC_KINDS})
    vt = verilog_truth(VERILOG, cells, power_pins, tmp_path)
    bad = mismatches(vt, dc_results, corner)
    assert cells and not bad, "\n".join(bad)


def test_damaged_verilog_is_caught(dc_results, tmp_path):
    """lode_buf_1 modelled as an inverter in a copy of lode.v: the comparison must fail."""
    text = VERILOG.read_text()
    start = text.index("module lode_buf_1 ")
    a = text.index("assign X = A;", start)
    damaged = tmp_path / "lode_damaged.v"
    damaged.write_text(text[:a] + "assign X = !A;" + text[a + len("assign X = A;"):])
    cells = sorted({c for c, _ in dc_results if meta(c).kind in LOGIC_KINDS})
    bad = mismatches(verilog_truth(damaged, cells, False, tmp_path), dc_results, "typ")
    assert any(b.startswith("lode_buf_1 ") for b in bad), bad


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_no_logic_cells_draw_no_supply_current(dc_results, corner):
    cells = [(c, dc) for (c, k), dc in dc_results.items() if k == corner and meta(c).kind in NO_DEVICE_KINDS]
    bad = [f"{c}: {dc[0][1] / CORNERS[corner].vdd * 1e-12:.3g} A" for c, dc in cells
           if dc[0][1] / CORNERS[corner].vdd * 1e-12 > NO_LOGIC_MAX_A]
    assert cells and not bad, bad


def test_damaged_tap_with_supply_leak_is_caught(dc_results, gds_dir, tmp_path):
    """A copy of the tap's extracted netlist with 1 Mohm between VDD and VSS must fail the DC test."""
    net = extract(gds_dir / "lode_tap.gds", "lode_tap", PEX, lvs=False)   # cached
    text = net.read_text().replace(".ENDS", "Rdamage VDD VSS 1e6\n.ENDS", 1)
    bad_net = tmp_path / "lode_tap_damaged.spice"
    bad_net.write_text(text)
    dc = simulate_dc(bad_net, "lode_tap", subckt_ports(bad_net, "lode_tap"), [], [], "typ", [{}], tmp_path / "run")
    assert dc[0][1] / CORNERS["typ"].vdd * 1e-12 > NO_LOGIC_MAX_A


# ------------------------------------------------------------------ latches and flip-flops
SEQ_KINDS = ("latch", "ff")


def verilog_seq_trace(vfile: Path, cell: str, power_pins: bool, work: Path) -> list[str]:
    """Q after every step of lodechain.char.seq.state_steps (D moves at the step start, CLK half a step later),
    from an Icarus simulation of the model."""
    from lodechain.char.seq import pins_of, state_steps
    m = meta(cell)
    d, c, q = pins_of(m.seq, m.kind)
    steps = state_steps(m.kind)
    conns = [f".{d}(d)", f".{c}(c)", f".{q}(q)"] + ([".VDD(vdd)", ".VSS(vss)"] if power_pins else [])
    L = ["`timescale 1ns/1ps", "module tb;", "  supply1 vdd;", "  supply0 vss;", "  reg d, c;", "  wire q;",
         f"  {cell} u ({', '.join(conns)});", "  initial begin", f"    c = {steps[0][0]}; d = {steps[0][1]};",
         '    #2 $display("Q %b", q);']
    for cc, dd, _ in steps[1:]:
        L += [f"    d = {dd};", f"    #1 c = {cc};", '    #1 $display("Q %b", q);']
    L += ["  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tbs_{cell}_{int(power_pins)}.v"
    tb.write_text("\n".join(L) + "\n")
    exe = tb.with_suffix(".vvp")
    cmd = ["iverilog", "-g2005", "-o", str(exe)] + (["-DUSE_POWER_PINS"] if power_pins else []) + [str(vfile), str(tb)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), f"iverilog: {p.stdout}{p.stderr}"
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    return [l.split()[1] for l in p.stdout.splitlines() if l.startswith("Q ")]


@pytest.fixture(scope="module")
def seq_traces(gds_dir):
    """(cell, corner) -> [(clk, d, expected q, v(Q))] on the extracted netlist."""
    from conftest import parallel
    from lodechain.char.seq import pins_of, sim_netlist, simulate_states
    cells = [c for c in library_cells() if meta(c).kind in SEQ_KINDS]

    def one(job):
        cell, corner = job
        m = meta(cell)
        net = extract(gds_dir / f"{cell}.gds", cell, PEX)
        return job, simulate_states(sim_netlist(net), cell, subckt_ports(net, cell), pins_of(m.seq, m.kind), m.kind, corner,
                                    BUILD / "logic" / corner / cell)

    return dict(parallel(one, [(c, k) for c in cells for k in ("typ", "slow")]))


def seq_mismatches(traces: dict, vfile: Path, power_pins: bool, work: Path, corner: str) -> list[str]:
    bad = []
    for (cell, c), trace in traces.items():
        if c != corner:
            continue
        vq = verilog_seq_trace(vfile, cell, power_pins, work)
        vdd = CORNERS[corner].vdd
        for n, ((clk, d, q, v), vv) in enumerate(zip(trace, vq)):
            sq = "1" if v > HI * vdd else "0" if v < LO * vdd else f"x({v:.3f} V)"
            if q is not None and (sq != vv or vv != str(q)):
                bad.append(f"{cell} step {n} (CLK={clk} D={d}): ngspice Q={sq}, Verilog Q={vv}")
    return bad


@pytest.mark.parametrize("power_pins", [False, True])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_sequential_cells_match_verilog(seq_traces, corner, power_pins, tmp_path):
    bad = seq_mismatches(seq_traces, VERILOG, power_pins, tmp_path, corner)
    assert seq_traces and not bad, "\n".join(bad)


def test_damaged_latch_model_is_caught(seq_traces, tmp_path):
    """A copy of lode.v whose latch is transparent while CLK=0 must disagree with ngspice."""
    text = VERILOG.read_text()
    latch = next(c for c, _ in seq_traces if meta(c).kind == "latch")
    start = text.index(f"module {latch} ")
    a = text.index("always @* if (CLK)", start)
    damaged = tmp_path / "lode_damaged.v"
    damaged.write_text(text[:a] + "always @* if (!CLK)" + text[a + len("always @* if (CLK)"):])
    bad = seq_mismatches({k: v for k, v in seq_traces.items() if k[0] == latch}, damaged, False, tmp_path, "typ")
    assert bad


def test_flip_flop_is_in_the_walk_and_captures_on_the_rising_edge(seq_traces):
    """The flip-flop is walked at both corners, and its walk (state_steps) has D changes while CLK = 1 and while
    CLK = 0 that must not reach Q, and rising CLK edges that must (test_sequential_cells_match_verilog checks
    every step against ngspice)."""
    from lodechain.char.seq import state_steps
    ffs = sorted({c for c, _ in seq_traces if meta(c).kind == "ff"})
    assert ffs and all((c, k) in seq_traces for c in ffs for k in ("typ", "slow"))
    st = state_steps("ff")
    held = [n for n in range(1, len(st)) if st[n][1] != st[n - 1][1] and st[n][0] == st[n - 1][0]
            and st[n][2] is not None and st[n][2] != st[n][1]]
    captured = [n for n in range(1, len(st)) if (st[n - 1][0], st[n][0]) == (0, 1) and st[n][2] == st[n][1]
                and st[n - 1][2] != st[n][2]]
    assert {st[n][0] for n in held} == {0, 1} and captured, (held, captured)


@pytest.mark.parametrize("old,new", [
    ("always @(posedge CLK) Q_state <= D;", "always @(negedge CLK) Q_state <= D;"),   # wrong edge
    ("always @(posedge CLK) Q_state <= D;", "always @* if (CLK) Q_state = D;")])      # a latch, not a flip-flop
def test_damaged_flip_flop_model_is_caught(seq_traces, old, new, tmp_path):
    text = VERILOG.read_text()
    ff = next(c for c, _ in seq_traces if meta(c).kind == "ff")
    start = text.index(f"module {ff} ")
    a = text.index(old, start)
    damaged = tmp_path / "lode_damaged.v"
    damaged.write_text(text[:a] + new + text[a + len(old):])
    bad = seq_mismatches({k: v for k, v in seq_traces.items() if k[0] == ff}, damaged, False, tmp_path, "typ")
    assert bad


# ------------------------------------------------------------------ C-elements (no keeper, lodechain.char.celem)
def verilog_celem_trace(vfile: Path, cell: str, power_pins: bool, work: Path) -> list[tuple[str, str]]:
    """(Y as the model drives it, Y as the net holds it) after every step of lodechain.char.celem.walk_steps
    (data inputs move at the step start, the gate half a step later). The testbench keeps the last driven value
    of the net (the load capacitance of the ngspice bench; Icarus has no trireg)."""
    from lodechain.char.celem import all_inputs, walk_steps
    m = meta(cell)
    ins, g, y = all_inputs(m.seq), m.seq.get("gate"), m.seq["out"]
    steps = walk_steps(m.seq)
    conns = [f".{p}(i_{p})" for p in ins] + [f".{y}(y)"] + ([".VDD(vdd)", ".VSS(vss)"] if power_pins else [])
    L = ["`timescale 1ns/1ps", "module tb;", "  supply1 vdd;", "  supply0 vss;"]
    L += [f"  reg i_{p};" for p in ins]
    L += ["  wire y;", "  reg yh;", "  always @(y) if (y !== 1'bz) yh = y;", f"  {cell} u ({', '.join(conns)});",
          "  initial begin"]
    L += [f"    i_{p} = {steps[0][0][p]};" for p in ins]
    L.append('    #2 $display("Y %b %b", y, yh);')
    for vals, _ in steps[1:]:
        L += [f"    i_{p} = {vals[p]};" for p in ins if p != g]
        L.append(f"    #1 i_{g} = {vals[g]};" if g else "    #1;")
        L.append('    #1 $display("Y %b %b", y, yh);')
    L += ["  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    tb = work / f"tbc_{cell}_{int(power_pins)}.v"
    tb.write_text("\n".join(L) + "\n")
    exe = tb.with_suffix(".vvp")
    cmd = ["iverilog", "-g2005", "-o", str(exe)] + (["-DUSE_POWER_PINS"] if power_pins else []) + [str(vfile), str(tb)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), f"iverilog: {p.stdout}{p.stderr}"
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    return [tuple(l.split()[1:3]) for l in p.stdout.splitlines() if l.startswith("Y ")]


@pytest.fixture(scope="module")
def celem_walks(gds_dir):
    """(cell, corner) -> [(input values, expected Y, v(Y))] on the extracted netlist."""
    from conftest import parallel
    from lodechain.char.celem import simulate_walk
    cells = [c for c in library_cells() if meta(c).kind == "celem"]

    def one(job):
        cell, corner = job
        net = extract(gds_dir / f"{cell}.gds", cell, PEX)
        return job, simulate_walk(net, cell, subckt_ports(net, cell), meta(cell).seq, corner,
                                  BUILD / "logic" / corner / cell)

    return dict(parallel(one, [(c, k) for c in cells for k in ("typ", "slow")]))


def celem_mismatches(walks: dict, vfile: Path, power_pins: bool, work: Path, corner: str) -> list[str]:
    """ngspice level vs the value the Verilog net holds, at every step; and the model must drive Y (not z)
    exactly when the cell drives it (all data inputs equal and gate 0) or holds it (plain cells: always
    driven by the model's state), and float (z) exactly while the gate is 1."""
    from lodechain.char.celem import driven
    bad = []
    for (cell, c), walk in walks.items():
        if c != corner:
            continue
        m = meta(cell)
        g = m.seq.get("gate")
        vt = verilog_celem_trace(vfile, cell, power_pins, work)
        vdd = CORNERS[corner].vdd
        if len(vt) != len(walk):
            bad.append(f"{cell}: Verilog gave {len(vt)} steps, ngspice {len(walk)}")
            continue
        for n, ((vals, y, v), (raw, held)) in enumerate(zip(walk, vt)):
            sy = "1" if v > HI * vdd else "0" if v < LO * vdd else f"x({v:.3f} V)"
            st = " ".join(f"{p}={x}" for p, x in vals.items())
            if sy != held or held != str(y):
                bad.append(f"{cell} step {n} ({st}): ngspice Y={sy}, Verilog net Y={held}, expected {y}")
            if (raw == "z") != bool(g and vals[g]):
                bad.append(f"{cell} step {n} ({st}): Verilog drives Y={raw} (driven by the cell: "
                           f"{driven(m.seq, vals)})")
    return bad


@pytest.mark.parametrize("power_pins", [False, True])
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_c_elements_match_verilog(celem_walks, corner, power_pins, tmp_path):
    bad = celem_mismatches(celem_walks, VERILOG, power_pins, tmp_path, corner)
    assert celem_walks and not bad, "\n".join(bad)


@pytest.mark.parametrize("cell,old,new", [
    ("lode_cel2", "always @* if (A == B) Y_state = !A;", "always @* Y_state = !A;"),        # no hold
    ("lode_celcg2", "assign Y = CLK ? 1'bz : Y_state;", "assign Y = Y_state;"),            # not three-state
    ("lode_celcg3", "always @* if (!CLK && A == B && A == C)", "always @* if (A == B && A == C)")])  # not gated
def test_damaged_c_element_model_is_caught(celem_walks, cell, old, new, tmp_path):
    text = VERILOG.read_text()
    start = text.index(f"module {cell} ")
    a = text.index(old, start)
    damaged = tmp_path / "lode_damaged.v"
    damaged.write_text(text[:a] + new + text[a + len(old):])
    bad = celem_mismatches({k: v for k, v in celem_walks.items() if k[0] == cell}, damaged, False, tmp_path, "typ")
    assert bad
