"""Read the kit Liberty's table indices and measurement thresholds at run time (never copied into the repo)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

from ..rules import kit_file

KIT_TYP_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@dataclass(frozen=True)
class KitAxes:
    slews: tuple[float, ...]        # ns, 20-80 % input transition (index_1 of TIMING_DELAY_7x7ds1)
    loads: tuple[float, ...]        # pF (index_2)
    constraint: tuple[float, ...]   # ns, index of CONSTRAINT_4x4
    delay_pct: float                # input/output threshold for delay, % of supply
    slew_lo: float                  # slew thresholds, % of supply
    slew_hi: float
    slew_derate: float


def _attr(text: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*:\s*([-\d.eE+]+)\s*;", text, re.M)
    if not m:
        raise ValueError(f"{name} not found in the kit Liberty")
    return float(m.group(1))


def _index(text: str, template: str, idx: int) -> tuple[float, ...]:
    m = re.search(rf"lu_table_template\s*\(\s*{template}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not m:
        raise ValueError(f"template {template} not found in the kit Liberty")
    v = re.search(rf'index_{idx}\s*\(\s*"([^"]*)"', m.group(1))
    return tuple(float(x) for x in v.group(1).split(","))


@lru_cache(maxsize=1)
def kit_axes() -> KitAxes:
    head = kit_file(KIT_TYP_LIB).read_text().split("\n  cell (", 1)[0]
    thr = {_attr(head, f"{k}_threshold_pct_{e}") for k in ("input", "output") for e in ("rise", "fall")}
    lo = {_attr(head, f"slew_lower_threshold_pct_{e}") for e in ("rise", "fall")}
    hi = {_attr(head, f"slew_upper_threshold_pct_{e}") for e in ("rise", "fall")}
    if len(thr) != 1 or len(lo) != 1 or len(hi) != 1:
        raise ValueError("kit Liberty has different rise/fall thresholds; this bench assumes one set")
    return KitAxes(_index(head, "TIMING_DELAY_7x7ds1", 1), _index(head, "TIMING_DELAY_7x7ds1", 2),
                   _index(head, "CONSTRAINT_4x4", 1), thr.pop(), lo.pop(), hi.pop(),
                   _attr(head, "slew_derate_from_library"))
