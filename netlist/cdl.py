"""CDL writer: a cell's schematic from the sizer tables alone (jinja2)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import jinja2

from sizer import table

ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                         undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def cdl_text(cell_name: str) -> str:
    cell = table.cell(cell_name)
    devs = table.devices(cell_name)
    nets = set(cell.pins)
    internal = {t for d in devs for t in (d.d, d.g, d.s, d.b)} - nets
    for t in sorted(internal):
        if t.upper() in {"VPWR", "VGND", "VBN", "VBP"}:
            raise ValueError(f"{cell_name}: supply/bias net {t} used but not a pin")
    return ENV.get_template("cell.cdl.j2").render(cell=cell, devs=devs)


def write_cdl(cell_name: str, out_dir: Path) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell_name}.cdl"
    tmp = path.with_suffix(".cdl.tmp")
    tmp.write_text(cdl_text(cell_name))
    tmp.replace(path)  # never leave a half-written netlist
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("-o", "--out", type=Path, default=Path("build/cdl"))
    a = ap.parse_args(argv)
    for c in a.cells:
        try:
            print(write_cdl(c, a.out))
        except table.UnknownCell as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
