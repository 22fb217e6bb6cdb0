"""Cell registry: every cell named in sizer/cells.csv has cells/<name>/layout.py with build()."""
from __future__ import annotations

import importlib
from pathlib import Path

from sizer import table


def names() -> list[str]:
    return sorted(table.load_cells())


def builder(name: str):
    table.cell(name)  # raises UnknownCell with the list of known cells
    path = Path(__file__).parent / name / "layout.py"
    if not path.exists():
        raise FileNotFoundError(f"cell {name} has no layout script {path}")
    return importlib.import_module(f"cells.{name}.layout").build()
