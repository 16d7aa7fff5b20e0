"""KNOWN_GAPS.md (issue 11): the one list of figures not yet met exists, and every row names the figure, its
goal, the value measured now, where it was measured and the issue. Damaged copies: a row with an empty
'measured now' cell, a row with a cell missing, and a file without the table must be rejected."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GAPS = ROOT / "KNOWN_GAPS.md"
COLUMNS = ["figure", "goal", "measured now", "where measured", "issue"]
EMPTY = {"", "-", "?", "tbd", "n/a"}


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def gap_problems(text: str) -> list[str]:
    """What is wrong with a known-gaps file: no table with the five columns, or a row not fully filled.
    An empty table (no gap left) is fine."""
    lines = text.splitlines()
    head = [i for i, ln in enumerate(lines) if ln.lstrip().startswith("|") and _cells(ln) == COLUMNS]
    if len(head) != 1:
        return [f"want one table with columns {' | '.join(COLUMNS)}, found {len(head)}"]
    i = head[0] + 1
    if i >= len(lines) or not all(set(c) <= set("-: ") and c for c in _cells(lines[i])):
        return ["the header row has no separator row under it"]
    bad = []
    for n, ln in enumerate(lines[i + 1:], start=i + 2):
        if not ln.lstrip().startswith("|"):
            break
        cells = _cells(ln)
        if len(cells) != len(COLUMNS):
            bad.append(f"line {n}: {len(cells)} cells, want {len(COLUMNS)}")
            continue
        bad += [f"line {n}: '{c}' is empty" for c, v in zip(COLUMNS, cells) if v.lower() in EMPTY]
    return bad


def test_known_gaps_rows_are_complete():
    assert GAPS.exists(), "KNOWN_GAPS.md is missing at the repository root"
    assert gap_problems(GAPS.read_text()) == []


def _first_row(text: str) -> tuple[list[str], int]:
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if _cells(ln) == COLUMNS) + 2
    return lines, k


def test_damaged_known_gaps_are_rejected():
    text = GAPS.read_text()
    lines, k = _first_row(text)
    assert k < len(lines) and lines[k].startswith("|"), "the damaged copies need a row to damage"
    cells = _cells(lines[k])
    blank = lines[:k] + ["| " + " | ".join(cells[:2] + [""] + cells[3:]) + " |"] + lines[k + 1:]
    assert any("'measured now' is empty" in p for p in gap_problems("\n".join(blank)))
    short = lines[:k] + ["| " + " | ".join(cells[:4]) + " |"] + lines[k + 1:]
    assert any("4 cells" in p for p in gap_problems("\n".join(short)))
    assert gap_problems("\n".join(ln for ln in lines if not ln.startswith("|")))
