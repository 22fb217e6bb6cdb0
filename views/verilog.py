"""lib/crtail.v: the library's Verilog, the behavioural models assembled by
netlist/verilog_models.py (cells/<cell>/model.v) with, once characterised, a specify block
per cell (views/timing.py, from lib/crtail_char.json).

    python -m views.verilog [-o lib/crtail.v]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from netlist.verilog_models import HEADER, ModelSourceError, has_model, model_cells, model_source
from sizer import table
from views import timing

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "lib" / "crtail.v"

__all__ = ["OUT", "ModelSourceError", "has_model", "model_source", "cell_text", "verilog_text", "write", "main"]


def cell_text(cell: str) -> str:
    """The cell's module with its specify block (none until characterised) before endmodule."""
    text = model_source(cell)
    spec = timing.specify_block(cell)
    if spec:
        i = text.rindex("endmodule")
        text = text[:i] + spec.rstrip("\n") + "\n" + text[i:]
    return text


def verilog_text(cells: list[str] | None = None) -> str:
    cells = cells if cells is not None else model_cells()
    return HEADER + "".join("\n" + cell_text(c) for c in cells)


def write(out: Path = OUT) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".v.tmp")
    tmp.write_text(verilog_text())
    os.replace(tmp, out)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    try:
        print(write(a.out))
    except (ModelSourceError, table.UnknownCell) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
