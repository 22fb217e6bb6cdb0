"""Committed sky130A DRC rule table (rules/sky130A.csv) and helpers.

Each row cites the kit line holding its number (path relative to
$PDK_ROOT/sky130A, 1-based line); tests/test_rules.py checks the citations.
All values are in microns (areas in um^2).
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

TABLE = Path(__file__).with_name("sky130A.csv")
FIELDS = ["rule", "layers", "kind", "value_um", "source_file", "source_line", "note"]
KINDS = {"width", "spacing", "enclosure", "extension", "area", "size", "other"}


@dataclass(frozen=True)
class Rule:
    rule: str
    layers: str
    kind: str
    value: float  # um (um^2 for kind == "area")
    source_file: str
    source_line: int
    note: str


def load_rules(path: str | Path | None = None) -> dict[str, Rule]:
    """Read the rule table; raise ValueError on a malformed or duplicate row."""
    path = Path(path) if path is not None else TABLE
    rules: dict[str, Rule] = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != FIELDS:
            raise ValueError(f"{path}: header {reader.fieldnames} != {FIELDS}")
        for n, row in enumerate(reader, start=2):
            name = row["rule"].strip()
            if name in rules:
                raise ValueError(f"{path}:{n}: duplicate rule {name!r}")
            if row["kind"] not in KINDS:
                raise ValueError(f"{path}:{n}: unknown kind {row['kind']!r}")
            rules[name] = Rule(
                rule=name,
                layers=row["layers"],
                kind=row["kind"],
                value=float(row["value_um"]),
                source_file=row["source_file"],
                source_line=int(row["source_line"]),
                note=row["note"],
            )
    return rules


@lru_cache(maxsize=1)
def _default() -> dict[str, Rule]:
    return load_rules()


def R(name: str) -> float:
    """Value of rule `name` in um (um^2 for areas), from the committed table."""
    try:
        return _default()[name].value
    except KeyError:
        raise KeyError(
            f"unknown DRC rule {name!r}: not in {TABLE} "
            f"(add a row citing the kit line that holds its value)"
        ) from None


GRID = 0.005  # um; manufacturing grid, row 'grid' in the table


def snap(x: float, grid: float = GRID) -> float:
    """Nearest grid multiple (ties away from zero), rounded to kill float noise."""
    n = math.floor(abs(x) / grid + 0.5 + 1e-9)
    return round(math.copysign(n * grid, x), 6) if n else 0.0


def snap_up(x: float, grid: float = GRID) -> float:
    """Smallest grid multiple >= x (use for minimum widths/spacings/enclosures)."""
    return round(math.ceil(x / grid - 1e-9) * grid, 6)


def snap_down(x: float, grid: float = GRID) -> float:
    """Largest grid multiple <= x."""
    return round(math.floor(x / grid + 1e-9) * grid, 6)


def on_grid(x: float, grid: float = GRID) -> bool:
    return abs(x / grid - round(x / grid)) < 1e-6
