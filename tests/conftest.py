"""Shared fixtures: every registered cell rebuilt from source once per session."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# LODE_TEST_BUILD: a separate build folder per concurrent test run (parallel work in one checkout)
BUILD = Path(os.environ.get("LODE_TEST_BUILD", ROOT / "build" / "test")).resolve()
# The one kit-LVS + extraction cache of a test run (lodechain.extract, keyed by content): the LVS tests and
# every extraction share it, so each cell's kit LVS runs once.
PEX = BUILD / "char" / "pex"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


def parallel(fn, items):
    """Run fn over items on the CPUs this run may use (the kit runners are separate processes)."""
    from lodechain.jobs import usable_cores
    with ThreadPoolExecutor(max_workers=usable_cores()) as ex:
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


@pytest.fixture(scope="session")
def gds_dir(gds):
    """The folder of those GDS files (<cell>.gds), for the characterization and extraction benches."""
    return BUILD / "gds"


# The full re-characterization (tests/test_views_liberty.py, marker `regen`) is the longest check. When it is
# selected it starts at collection as a background process at nice 19, so it runs on the CPU the other checks
# leave idle (2-core runs here averaged 131 % CPU without it, 180 % with it at normal priority: `taskset -c 0,1
# make test`) and ends last; its test then waits for it. No limit in seconds can starve it (lodechain.jobs).
# The process is lodechain.char.regen, the same code and cache as a direct call.
REGEN = {}


def pytest_collection_finish(session):
    import subprocess
    import sys
    if session.config.option.collectonly or not any(item.get_closest_marker("regen") for item in session.items):
        return
    out = BUILD / "char"
    out.mkdir(parents=True, exist_ok=True)
    log = open(out / "regen_background.log", "w")
    REGEN["proc"] = subprocess.Popen(["nice", "-n", "19", sys.executable, "-m", "lodechain.char.regen", str(out)],
                                     cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    REGEN["log"] = out / "regen_background.log"


def wait_for_background_regen() -> None:
    """Wait for the background re-characterization; its failure fails the caller with its log."""
    p = REGEN.get("proc")
    if p is None:
        return
    if p.wait() != 0:
        raise RuntimeError(f"background re-characterization failed ({p.returncode}); see {REGEN['log']}:\n"
                           + REGEN["log"].read_text()[-3000:])


def pytest_sessionfinish(session, exitstatus):
    p = REGEN.get("proc")
    if p is not None and p.poll() is None:    # the run stopped before the regen tests (-x, ^C): stop its ngspice too
        import signal
        os.killpg(p.pid, signal.SIGTERM)
