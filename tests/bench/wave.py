"""Measurements on sampled waveforms (the simulator's own time points; linear between them)."""
from __future__ import annotations

import numpy as np


def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float = 0.0,
             before: float = np.inf) -> float | None:
    """First time in (after, before) at which y crosses `level` in the given direction; None if it does not."""
    s = y - level
    k = np.nonzero((t[1:] > after) & (t[:-1] < before) &
                   ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    for i in k:
        tc = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
        if after < tc < before:
            return float(tc)
    return None


def value_at(t: np.ndarray, y: np.ndarray, at: float) -> float:
    return float(np.interp(at, t, y))


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of y over [a, b] (end points interpolated)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([value_at(t, y, a)], y[m], [value_at(t, y, b)]))
    return float(np.trapezoid(yy, tt))


def settled(t: np.ndarray, y: np.ndarray, final: float, band: float, a: float, b: float) -> float:
    """The time in [a, b] after which y stays within `band` of `final` (a if it always does)."""
    m = (t >= a) & (t <= b)
    tt, out = t[m], np.abs(y[m] - final) > band
    if not out.any():
        return a
    k = int(np.nonzero(out)[0][-1])
    return float(tt[min(k + 1, len(tt) - 1)])
