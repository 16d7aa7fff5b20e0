"""Issue 11: runs that happen at once do not change each other's answers.

- Two characterizations of lode_xnor2_1 (two A->Y arcs of opposite sense, once written to one deck file by two
  jobs at once) at the same time in one build folder give identical numbers, equal to the committed Liberty;
  every ngspice run of both had a folder of its own (the old folder rule, run_dir/name, is shown to collide).
- One thread per ngspice process (`set num_threads=1` in the .spiceinit; the kit's file alone gives two).
- Pools are sized by the CPUs a process may use (taskset), and the only limit in seconds is the hang guard,
  which fails loudly.
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lodechain import jobs
from lodechain.char import spice
from lodechain.char.characterize import characterize
from lodechain.views.compare import differences
from lodechain.views.liberty import lib_name, liberty

from conftest import BUILD, ROOT

TWIN_CELL = "lode_xnor2_1"


def cell_group(lib_text: str, cell: str) -> str:
    """The text of one cell group of a Liberty file (up to the next cell or the library's closing brace)."""
    a = lib_text.index(f"cell ({cell})")
    b = lib_text.find("\n  cell (", a + 1)
    return lib_text[a:b if b > 0 else lib_text.rstrip().rindex("\n}")].rstrip()


@pytest.fixture(scope="module")
def twins(monkeypatch_module, gds_dir):
    """Two characterizations of TWIN_CELL (typ) started together into one out folder; every run folder used."""
    out = BUILD / "char"       # the background re-characterization's folder too
    used = []
    real = spice.run_folder

    def recording(parent, name):
        d = real(parent, name)
        used.append((Path(parent), name, d))
        return d
    monkeypatch_module.setattr(spice, "run_folder", recording)
    with ThreadPoolExecutor(2) as ex:
        runs = list(ex.map(lambda _: characterize([TWIN_CELL], ["typ"], gds_dir, out, jobs=jobs.usable_cores()),
                           range(2)))
    return runs, used


@pytest.fixture(scope="module")
def monkeypatch_module():
    mp = pytest.MonkeyPatch()
    yield mp
    mp.undo()


def test_two_characterizations_at_once_give_identical_numbers(twins):
    (a, b), _ = twins
    assert a == b
    committed = (ROOT / "views" / "lib" / f"{lib_name('typ')}.lib").read_text()
    ours = liberty("typ", [a[(TWIN_CELL, "typ")]])
    d = differences(cell_group(committed, TWIN_CELL), cell_group(ours, TWIN_CELL))
    assert not d, d


def shared_folders(folders) -> list:
    return [f for f, n in Counter(folders).items() if n > 1]


def test_every_ngspice_run_had_a_folder_of_its_own(twins):
    _, used = twins
    jobs_per_run = len(used) // 2
    assert jobs_per_run >= 5                      # 4 arcs + DC per characterization
    assert not shared_folders([d for _, _, d in used])
    # damaged: the old rule (run_dir/name, keyed by cell) shares folders, within one run and between the two
    old = shared_folders([parent / name for parent, name, _ in used])
    assert any(f.name.startswith("arc_A_Y") for f in old), old


def max_threads(spiceinit: str, folder: Path) -> int:
    """Run an inverter transient (~1 s) and sample the thread count of the ngspice process until it ends."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "tb.spice").write_text(
        "* thread count\n.lib cornerMOSlv.lib mos_tt\nVdd vdd 0 1.2\nVin a 0 PULSE(0 1.2 100p 20p 20p 1n 2n)\n"
        "XMN y a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1\nXMP y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1\n"
        "Cl y 0 10f\n.tran 1p 60n\n.meas tran tp trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n.end\n")
    import os
    env = dict(os.environ, PDK="ihp-sg13g2", **spice.OMP_ENV)
    p = subprocess.Popen(["ngspice", "-b", "tb.spice"], cwd=folder, env=env, stdout=subprocess.DEVNULL,
                         stderr=subprocess.DEVNULL)
    most = 0
    while p.poll() is None:
        try:
            most = max(most, len(os.listdir(f"/proc/{p.pid}/task")))
        except FileNotFoundError:
            break
        time.sleep(0.02)
    assert p.wait() == 0
    return most


def test_ngspice_runs_one_thread():
    assert max_threads(spice.spiceinit_text(), BUILD / "threads" / "ours") == 1
    # damaged: the kit's .spiceinit alone (OMP_NUM_THREADS=1 set) leaves a second, spinning thread
    kit = spice.kit_file("libs.tech/ngspice/.spiceinit").read_text()
    assert max_threads(kit, BUILD / "threads" / "kit") == 2


def test_pools_follow_the_affinity():
    code = "from lodechain.jobs import usable_cores; import os; print(usable_cores(), os.cpu_count())"
    p = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                       check=True)
    ours, machine = map(int, p.stdout.split())
    assert ours == 1 and machine > 1       # the damaged rule (os.cpu_count) would size the pool wrongly


SECONDS = re.compile(r"\btimeout\s*=|\bos\.cpu_count\(\)")


def limits_in_seconds(text: str) -> list[str]:
    return [l.strip() for l in text.splitlines() if SECONDS.search(l) and not l.lstrip().startswith("#")]


def test_no_limit_in_seconds_and_no_pool_by_machine_cpus():
    """Only lodechain/jobs.py may pass a timeout (the hang guard); no pool is sized by os.cpu_count()."""
    found = {str(f.relative_to(ROOT)): limits_in_seconds(f.read_text())
             for d in ("lodechain", "blocks", "tests") for f in sorted((ROOT / d).rglob("*.py"))
             if f.name != "jobs.py" and f != Path(__file__)}
    assert not {f: l for f, l in found.items() if l}
    assert limits_in_seconds("    p = subprocess.run(cmd, timeout=600)\n")          # damaged copies are seen
    assert limits_in_seconds("    jobs = jobs or os.cpu_count() or 1\n")


def test_hang_guard_fails_loudly(monkeypatch):
    monkeypatch.setattr(jobs, "HANG_GUARD_S", 0.2)
    with pytest.raises(jobs.HangError, match="hang guard"):
        jobs.run_tool(["sleep", "30"])
