"""Write a cell's GDS (atomically: never leave a half-written file)."""
from __future__ import annotations

import os
from pathlib import Path


from layout.builder import CellBuilder


def write_gds(b: CellBuilder, out: Path) -> Path:
    layout, _ = b.finalize()
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f"{out.name}.{os.getpid()}.tmp.gds")  # parallel builders never share a tmp
    layout.write(str(tmp))
    os.replace(tmp, out)
    return out
