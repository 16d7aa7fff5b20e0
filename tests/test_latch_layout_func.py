"""Functional behaviour of the issue-5 latches and flip-flop AFTER extraction (kit LVS + kpex 2.5D RC,
lodechain/extract.py), at typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C):
latches transparent while CLK=1 (Q follows D up and down) and holding while CLK=0 (a stored 1 while D
falls, a stored 0 while D rises); the flip-flop takes D at the rising CLK edge only (D moving while CLK is
high or low does not reach Q). Benches: lodechain/char/latchbench.py. Damaged copy: the LCTNUT with its
D and CLK pins exchanged at the instance must fail the same check."""
from __future__ import annotations

import pytest

from lodechain.char import latchbench as lb
from lodechain.extract import extract

from conftest import BUILD, PEX, parallel

LATCHES = ("lode_dlatch_ref", "lode_lcdnut", "lode_lctnut")
FF = "lode_dff_lctnut"
CORNERS = ("typ", "slow")


@pytest.fixture(scope="module")
def netlists(gds):
    names = (FF,) + LATCHES          # the largest first: it sets the wall time
    return dict(parallel(lambda n: (n, extract(gds[n], n, PEX)), names))


@pytest.fixture(scope="module")
def results(netlists):
    jobs = [(n, c, False) for n in LATCHES + (FF,) for c in CORNERS] + [("lode_lctnut", "typ", True)]

    def one(j):
        n, c, swap = j
        stim = lb.FF_STIM if n == FF else lb.LATCH
        return j, lb.functional(netlists[n], n, c, BUILD / "latch_func" / f"{n}_{c}_{'swap' if swap else 'ok'}",
                                stim, swap_d_clk=swap)
    return dict(parallel(one, jobs))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LATCHES)
def test_latch_transparent_and_holding_after_extraction(results, name, corner):
    r = results[name, corner, False]
    assert r.ok, f"{name} {corner}: {r.failures()}"


@pytest.mark.parametrize("corner", CORNERS)
def test_flip_flop_captures_on_the_rising_edge_after_extraction(results, corner):
    r = results[FF, corner, False]
    assert r.ok, f"{FF} {corner}: {r.failures()}"


def test_d_clk_swapped_latch_fails_the_check(results):
    r = results["lode_lctnut", "typ", True]
    assert not r.ok, "LCTNUT with D and CLK exchanged passed the functional check"
