"""Issue 12, the routed block's timing gate at its limit (blocks/check_block.py: read_sta_log reads one corner's
OpenSTA output, sta_errors / slack_errors decide; the limit is SLACK_MIN_NS = 0, worst setup and worst hold slack
at every corner): a worst slack of -1 ps fails, 0 and +1 ps pass, for setup and for hold, at typ and slow. Also
-0.04 ps, below the 0.1 ps resolution of the 4-digit report line (LODE_*_SLACK prints it as -0.0000): the gate
reads OpenSTA's value in seconds (LODE_*_SLACK_S), so it fails too.

No flow: the OpenSTA output is tests/cases/block_sta_report.txt, written by us in the shape of check_block's
STA_TCL output (the LODE_* lines, report_checks max and min, LODE_DONE), with the slacks filled in here.
"""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path
from string import Template

import pytest

REPO = Path(__file__).resolve().parents[1]
REPORT = Template((REPO / "tests" / "cases" / "block_sta_report.txt").read_text())

if "check_block" not in sys.modules:
    spec = importlib.util.spec_from_file_location("check_block", REPO / "blocks" / "check_block.py")
    sys.modules["check_block"] = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sys.modules["check_block"])
cb = sys.modules["check_block"]

OTHER_PS = 100.0       # the slack of the side not under test: well met


def report(setup_ps: float, hold_ps: float) -> str:
    """The case report with these worst slacks (ps), printed as OpenSTA prints them: 4 digits in ns on the
    LODE_*_SLACK and report_checks lines, the unrounded value in seconds on LODE_*_SLACK_S."""
    s, h = setup_ps * 1e-3, hold_ps * 1e-3
    ns4 = lambda v: f"{v:.4f}"
    return REPORT.substitute(setup_ns4=ns4(s), hold_ns4=ns4(h), setup_s=repr(setup_ps * 1e-12),
                             hold_s=repr(hold_ps * 1e-12), tns_ns4=ns4(min(s, 0.0)),
                             setup_arrival=ns4(1.9 - s), hold_arrival=ns4(0.02 + h),
                             setup_state="VIOLATED" if s < 0 else "MET", hold_state="VIOLATED" if h < 0 else "MET")


CASES = [(-1.0, True), (-0.04, True), (0.0, False), (1.0, False)]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("slack_ps, fails", CASES, ids=[f"{s:+g}ps" for s, _ in CASES])
def test_block_timing_gate_at_zero_slack(corner, kind, slack_ps, fails):
    """Worst {kind} slack -1 ps (and -0.04 ps) fails the corner, 0 and +1 ps pass; the other side at +100 ps.
    Checked on the whole gate (sta_errors: report lines and slacks) and on the slack numbers alone
    (slack_errors), so the slack decision does not lean on OpenSTA's 'VIOLATED' line."""
    text = report(slack_ps if kind == "setup" else OTHER_PS, slack_ps if kind == "hold" else OTHER_PS)
    s = cb.read_sta_log(text, corner)
    assert s[f"{kind}_slack_ns"] == pytest.approx(slack_ps * 1e-3, abs=1e-12)
    slack = cb.slack_errors(s)
    assert bool(slack) == fails, slack
    assert all(f"OpenSTA {corner}: negative {kind} slack" in e for e in slack), slack
    assert bool(cb.sta_errors(s)) == fails, cb.sta_errors(s)


def test_sub_resolution_slack_reads_zero_on_the_4_digit_line():
    """Why the gate reads LODE_*_SLACK_S: -0.04 ps is -0.0000 on the 4-digit line, which as a number is not < 0."""
    text = report(-0.04, OTHER_PS)
    line = next(l for l in text.splitlines() if l.startswith("LODE_SETUP_SLACK "))
    assert line == "LODE_SETUP_SLACK -0.0000" and not float(line.split()[1]) < 0
    assert cb.slack_errors(cb.read_sta_log(text, "typ"))


def test_report_without_the_slack_line_is_an_error():
    """A report that lacks LODE_SETUP_SLACK_S (or did not reach LODE_DONE) is an error, never read as met."""
    text = report(1.0, 1.0)
    with pytest.raises(cb.CheckError, match="LODE_SETUP_SLACK_S"):
        cb.read_sta_log("\n".join(l for l in text.splitlines() if not l.startswith("LODE_SETUP_SLACK_S")), "typ")
    with pytest.raises(cb.CheckError, match="did not finish"):
        cb.read_sta_log(text.replace("LODE_DONE", ""), "typ")
