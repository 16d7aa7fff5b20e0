"""Shared fixtures: every registered cell rebuilt from source once per session."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# LODE_TEST_BUILD: a separate build folder per concurrent test run (parallel work in one checkout)
BUILD = Path(os.environ.get("LODE_TEST_BUILD", ROOT / "build" / "test")).resolve()
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


def parallel(fn, items):
    """Run fn over items on all cores (the kit runners are separate processes)."""
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        return list(ex.map(fn, items))


@pytest.fixture(scope="session")
def cells():
    from lodechain.cells import CELLS, generate
    return {n: generate(n) for n in sorted(CELLS)}


@pytest.fixture(scope="session")
def gds(cells):
    """name -> GDS path of every cell, written fresh from the generators."""
    from lodechain.geometry import write_gds
    out = BUILD / "gds"
    return {n: write_gds(out / f"{n}.gds", c) for n, c in cells.items()}
