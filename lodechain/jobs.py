"""How the project runs external tools: how many at once, where each writes, and the hang guard.

    from lodechain.jobs import usable_cores, run_folder, run_tool
    n = usable_cores()                      # CPUs this process may use (taskset), for pool sizes
    d = run_folder(Path("build/char/runs/typ/lode_inv_1"), "arc_A_Y")   # a fresh folder for one run
    p = run_tool(["ngspice", "-b", "tb.spice"], cwd=d, capture_output=True, text=True)

Every simulation, extraction, DRC and LVS run writes into a folder of its own (run_folder), so two runs that
happen at once in one build folder never read each other's decks or logs. No answer depends on how fast the
machine is: loops are bounded by counts, and the only limit in seconds is HANG_GUARD_S, a guard against a
tool that hangs, whose expiry fails the run (HangError) and never changes a setting or a result.
"""
from __future__ import annotations

import fcntl
import os
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

# Far above any single tool run of the project (the longest, the block flow, takes ~6 min on 2 cores; one
# ngspice job at most ~45 s in a loaded 2-core pool): only a hung tool reaches it.
HANG_GUARD_S = 2 * 3600


class HangError(RuntimeError):
    pass


def usable_cores() -> int:
    """CPUs this process may run on (taskset/affinity), not the machine's count: pools sized by the machine's
    count put 8 ngspice jobs on 2 cores under `taskset -c 0,1`, and the kit DRC's maximal deck was measured to
    stall for > 10 min with 8 KLayout threads on 2 cores (35 s with 2)."""
    return len(os.sched_getaffinity(0)) or 1


def run_folder(parent: Path, name: str) -> Path:
    """A new, empty folder parent/name.XXXXXXXX that no other run uses (created atomically)."""
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}.", dir=parent))


def write_atomic(path: Path, data: str | bytes) -> Path:
    """Write a file that a concurrent reader sees whole or not at all (a temporary name, then rename)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    with os.fdopen(fd, "wb") as f:
        f.write(data.encode() if isinstance(data, str) else data)
    os.replace(tmp, path)
    return path


@contextmanager
def locked(path: Path):
    """Hold an exclusive lock on the file `path` (threads and processes) inside the with-block."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def run_tool(cmd: list, **kw) -> subprocess.CompletedProcess:
    """subprocess.run with the hang guard: a tool still running after HANG_GUARD_S raises HangError."""
    try:
        return subprocess.run(cmd, timeout=HANG_GUARD_S, **kw)
    except subprocess.TimeoutExpired as e:
        raise HangError(f"{Path(str(cmd[0])).name} still ran after the hang guard of {HANG_GUARD_S} s "
                        f"(lodechain.jobs.HANG_GUARD_S): treated as hung, the run fails: {' '.join(map(str, cmd))}"
                        ) from e
