"""Build cells to GDS: python -m lodechain.build OUT_DIR [CELL ...] (all cells when none are named)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .cells import CELLS, generate
from .geometry import write_gds
from .rules import KitError, RuleError


def build(out: Path, names: list[str]) -> list[Path]:
    return [write_gds(out / f"{n}.gds", generate(n)) for n in names]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("out", type=Path)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        for p in build(a.out, a.cells or sorted(CELLS)):
            print(p)
    except (KeyError, RuleError, KitError, ValueError) as e:
        print(f"lodechain.build: error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
