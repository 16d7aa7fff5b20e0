"""The Lode-Chain test block: a structural netlist of our row cells, generated from a short table.

python blocks/lode_block.py [OUT.v]      (default: blocks/lode_block.v, the committed copy)

The circuit: drive ladders of every inverter and buffer, each lifted to 3.3 V and back by the level
shifters (one of them then clamped by the isolation cell); a shift chain of each latch type and of the
flip-flop, all fed by one data input, merged by C-elements (two and three of the redundant chains,
as a hardened design would filter a transient), and constants from the tie cells. Clock `clk`;
`clkb` (one inverter) clocks every other latch so that a latch chain shifts one bit per cycle.

A lane is a list of stages in signal order; a stage is a cell and, for its inputs other than the
first, a source: "clk", "clkb", "hi", "lo" (tie cells), "port:<name>" or "lane:<name>" (another
lane's output). The first input takes the previous stage's output (or the lane's source).
Pins and directions come from the hand CDL through lodechain/cells/meta.py. A lane whose cells are
not all in the registry yet is left out, so the netlist follows the library as cells land;
tests/test_block_netlist.py checks that every row cell of the registry is used (taps and fills are
placed by the flow and checked in the routed block).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from lodechain.cells import CELLS                    # noqa: E402
from lodechain.cells.meta import signal_pins          # noqa: E402
from lodechain.cells.physical import CELLS as PHYSICAL  # noqa: E402

TOP = "lode_block"
NETLIST = REPO / "blocks" / f"{TOP}.v"
CLK_INV = "lode_inv_2"            # makes clkb
LATCH_DEPTH = 4                   # latches per chain (two per shifted bit)
FF_DEPTH = 2

DRIVE_LADDER = ["lode_inv_1", "lode_inv_2", "lode_inv_4", "lode_inv_8",
                "lode_buf_1", "lode_buf_2", "lode_buf_4", "lode_buf_8"]


@dataclass(frozen=True)
class Lane:
    name: str
    source: str                                  # "port:<name>" or "lane:<name>"
    stages: tuple                                # (cell, {pin: source}) or cell
    output: bool = True                          # leaves the block as port <name>_q


def latch_chain(cell: str, n: int = LATCH_DEPTH) -> tuple:
    """n latches transparent alternately on clk=0 and clk=1 (the clock pin is the second input)."""
    return tuple((cell, {"CLK": "clkb" if i % 2 == 0 else "clk"}) for i in range(n))


LANES = [
    Lane("up", "port:up_in", tuple(DRIVE_LADDER)),
    Lane("down", "port:down_in", tuple(reversed(DRIVE_LADDER))),
    Lane("ref", "port:d", latch_chain("lode_dlatch_ref") + ("lode_buf_2",)),
    Lane("lcd", "port:d", latch_chain("lode_lcdnut") + ("lode_buf_2",)),
    Lane("lct", "port:d", latch_chain("lode_lctnut") + ("lode_buf_2",)),
    Lane("dff", "port:d", tuple(("lode_dff_lctnut", {"CLK": "clk"}) for _ in range(FF_DEPTH)) + ("lode_buf_2",)),
    # C-elements merge the redundant chains (inverting: Y = !A when the inputs agree)
    Lane("c2", "lane:lcd", (("lode_cel2", {"B": "lane:lct"}), "lode_inv_1")),
    Lane("c3", "lane:ref", (("lode_cel3", {"B": "lane:lcd", "C": "lane:dff"}), "lode_inv_1")),
    # clock-gated C-elements drive only while clk=0: sampled by a latch transparent then
    Lane("cg2", "lane:lcd", (("lode_celcg2", {"B": "lane:lct", "CLK": "clk"}), ("lode_dlatch_ref", {"CLK": "clkb"}))),
    Lane("cg3", "lane:ref", (("lode_celcg3", {"B": "lane:lcd", "C": "lane:dff", "CLK": "clk"}),
                             ("lode_dlatch_ref", {"CLK": "clkb"}))),
    # level shifters: up to the 3.3 V domain (VDDH) and back; the isolation cell clamps one lane
    Lane("ls1", "lane:up", ("lode_lsup_1", "lode_lsdn_1")),
    Lane("ls2", "lane:down", ("lode_lsup_2", "lode_lsdn_2")),
    Lane("iso", "lane:ls1", (("lode_iso", {"ISO": "port:iso_en"}),)),
    # constants leave through buffers
    # combinational gates: each takes the chain on its first input and other lanes on the rest
    Lane("gates", "lane:up", (("lode_nand2_1", {"B": "lane:down"}), ("lode_nor2_1", {"B": "lane:ref"}),
                              ("lode_and2_1", {"B": "lane:lcd"}), ("lode_or2_1", {"B": "lane:lct"}),
                              ("lode_xor2_1", {"B": "lane:down"}),
                              ("lode_nand3_1", {"B": "lane:ref", "C": "lane:lcd"}),
                              ("lode_nor3_1", {"B": "lane:lct", "C": "lane:dff"}),
                              ("lode_aoi21_1", {"A2": "lane:up", "B": "lane:ref"}),
                              ("lode_oai21_1", {"A2": "lane:down", "B": "lane:lcd"}),
                              ("lode_mux2_1", {"A1": "lane:lct", "S": "port:sel"}))),
    Lane("gates2", "lane:down", (("lode_nand2_2", {"B": "lane:up"}), ("lode_nor2_2", {"B": "lane:lcd"}),
                                 ("lode_and2_2", {"B": "lane:ref"}), ("lode_or2_2", {"B": "lane:dff"}),
                                 ("lode_and3_1", {"B": "lane:lct", "C": "lane:up"}),
                                 ("lode_or3_1", {"B": "lane:ref", "C": "lane:lcd"}),
                                 ("lode_xnor2_1", {"B": "lane:gates"}))),
    Lane("one", "tie:hi", ("lode_buf_1",)),
    Lane("zero", "tie:lo", ("lode_buf_1",)),
]
TIE_CELLS = {"hi": "lode_tiehi", "lo": "lode_tielo"}


def _cells(lane: Lane) -> set[str]:
    return {s if isinstance(s, str) else s[0] for s in lane.stages}


def active_lanes(registry=CELLS) -> list[Lane]:
    """Lanes whose cells all exist (and the lanes they read from)."""
    lanes = {l.name: l for l in LANES if _cells(l) <= set(registry)}
    changed = True
    while changed:
        changed = False
        for l in list(lanes.values()):
            deps = [s.split(":", 1)[1] for s in [l.source] + [src for st in l.stages if not isinstance(st, str)
                                                              for src in st[1].values()] if s.startswith("lane:")]
            if any(d not in lanes for d in deps):
                del lanes[l.name]
                changed = True
    return [l for l in LANES if l.name in lanes]


@dataclass
class Netlist:
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    insts: list = field(default_factory=list)
    used: set = field(default_factory=set)

    def inst(self, cell: str, name: str, conns: dict) -> None:
        self.used.add(cell)
        self.insts.append(f"  {cell} {name} (" + ", ".join(f".{p}({n})" for p, n in conns.items()) + ");")

    def wire(self, n: str) -> str:
        if n not in self.wires:
            self.wires.append(n)
        return n

    def port_in(self, n: str) -> str:
        if n not in self.inputs:
            self.inputs.append(n)
        return n


def build(registry=CELLS) -> Netlist:
    nl = Netlist()
    lanes = active_lanes(registry)
    nets: dict[str, str] = {}

    def source(s: str) -> str:
        kind, _, arg = s.partition(":")
        if s == "clk":
            return nl.port_in("clk")
        if s == "clkb":
            if "clkb" not in nets:
                nets["clkb"] = nl.wire("clkb")
                nl.inst(CLK_INV, "u_clkb", {signal_pins(CLK_INV)[0][0]: source("clk"),
                                            signal_pins(CLK_INV)[1][0]: "clkb"})
            return nets["clkb"]
        if kind == "tie" or s in TIE_CELLS:
            k = arg or s
            if f"tie_{k}" not in nets:
                cell = TIE_CELLS[k]
                nets[f"tie_{k}"] = nl.wire(f"tie_{k}")
                nl.inst(cell, f"u_tie_{k}", {signal_pins(cell)[1][0]: f"tie_{k}"})
            return nets[f"tie_{k}"]
        if kind == "port":
            return nl.port_in(arg)
        if kind == "lane":
            return nets[f"lane:{arg}"]
        raise ValueError(f"unknown source {s!r}")

    for lane in lanes:
        prev = source(lane.source)
        for i, st in enumerate(lane.stages):
            cell, extra = (st, {}) if isinstance(st, str) else st
            if cell in PHYSICAL:
                raise ValueError(f"{cell} is placed by the flow, not by the netlist")
            ins, outs = signal_pins(cell)
            if len(outs) != 1:
                raise ValueError(f"{cell}: a lane stage needs exactly one output, has {outs}")
            if set(extra) - set(ins) or len(ins) - len(extra) != 1 or ins[0] in extra:
                raise ValueError(f"{cell}: inputs {ins}: the first takes the lane, the others need a source "
                                 f"(given {sorted(extra)})")
            last = i == len(lane.stages) - 1
            out = f"{lane.name}_q" if last and lane.output else nl.wire(f"{lane.name}_{i}")
            conns = {ins[0]: prev, **{p: source(s) for p, s in extra.items()}, outs[0]: out}
            nl.inst(cell, f"u_{lane.name}_{i}", conns)
            prev = out
        nets[f"lane:{lane.name}"] = prev
        if lane.output:
            nl.outputs.append(prev)
    return nl


def verilog(nl: Netlist) -> str:
    out = ["// Generated by blocks/lode_block.py; do not edit. Structural netlist of Lode-Chain cells only.",
           f"module {TOP} ({', '.join(nl.inputs + nl.outputs)});"]
    out += [f"  input {p};" for p in nl.inputs]
    out += [f"  output {p};" for p in nl.outputs]
    out += [f"  wire {w};" for w in nl.wires]
    out += nl.insts
    out.append("endmodule")
    return "\n".join(out) + "\n"


def row_cells(registry=CELLS) -> set[str]:
    """Cells the netlist must instantiate: every registered cell but the taps and fills, which the flow places."""
    return {c for c in registry if c not in PHYSICAL}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else NETLIST
    nl = build()
    missing = row_cells() - nl.used
    if missing:
        print(f"lode_block: cells of the library not in the block: {sorted(missing)}; add them to LANES",
              file=sys.stderr)
        return 1
    path.write_text(verilog(nl))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
