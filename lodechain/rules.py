"""The one rule table: every drawn value comes from here, keyed by the kit's rule name.

Values are read at run time from the kit's DRC deck JSON; layer numbers from the kit's
sg13g2.lyp (parsed as XML: there <name> precedes <source>). Nothing is typed twice.
"""
from __future__ import annotations

import json
import math
import os
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

GRID = 0.005  # manufacturing grid (um), tech LEF MANUFACTURINGGRID; checked by the deck's offgrid rules


class KitError(RuntimeError):
    """The kit or a tool it needs is missing."""


class RuleError(ValueError):
    """A parameter would break a named design rule."""


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"IHP SG13G2 kit not found at {kit} (PDK_ROOT={root})")
    return kit


def kit_file(rel: str) -> Path:
    p = kit_root() / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


RULE_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LYP = "libs.tech/klayout/tech/sg13g2.lyp"


@lru_cache(maxsize=None)
def _rule_table() -> dict[str, float]:
    return json.loads(kit_file(RULE_JSON).read_text())["drc_rules"]


def rule(name: str) -> float:
    """Value of a kit rule, e.g. rule('Cnt_a') -> 0.16 um."""
    table = _rule_table()
    if name not in table:
        raise KeyError(f"rule {name!r} is not in the kit's rule table {RULE_JSON}")
    return float(table[name])


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """'Activ.drawing' -> (1, 0), from the kit's layer properties file."""
    out: dict[str, tuple[int, int]] = {}
    for props in ET.parse(kit_file(LYP)).getroot().iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        if not name or not src or "/" not in src:
            continue
        l, d = src.split("@")[0].strip().split("/")
        out[name.strip()] = (int(l), int(d))
    return out


def layer(name: str) -> tuple[int, int]:
    """Layer by kit name: 'Activ' means 'Activ.drawing'; 'Metal1.pin', 'Metal1.text' as written."""
    key = name if "." in name else name + ".drawing"
    table = layers()
    if key not in table:
        raise KeyError(f"layer {key!r} is not in the kit's {LYP}")
    return table[key]


def snap(v: float, mode: str = "nearest") -> float:
    """The one grid helper: round a coordinate to the 5 nm grid ('nearest', 'up' or 'down')."""
    q = v / GRID
    n = {"nearest": round, "up": lambda x: math.ceil(x - 1e-6), "down": lambda x: math.floor(x + 1e-6)}[mode](q)
    return round(n * GRID, 4)


def require(value: float, minimum_rule: str, what: str, extra: float = 0.0) -> None:
    """Raise RuleError naming the rule when value < rule + extra."""
    limit = rule(minimum_rule) + extra
    if value + 1e-9 < limit:
        raise RuleError(f"{what} = {value} um is below rule {minimum_rule.replace('_', '.', 1)} (minimum {limit} um)")
