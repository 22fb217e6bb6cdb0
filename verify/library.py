"""The library's own bias netlists for every bench: extracted crs_bias and crs_buf_x1.

library_bias(build) builds and Magic-extracts (with parasitic C) the bias cell and the
load gate once per build tree, under a file lock, so parallel sign-off jobs and pytest
workers share one extraction; a layout or sizer change (a newer source file than the
netlist) re-extracts. Returns a testbench.bias.LibraryBias.
"""
from __future__ import annotations

import fcntl
from pathlib import Path

from testbench.bias import BIAS_CELL, LOAD_CELL, LibraryBias

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_BUILD = ROOT / "build"


def _sources(cell: str) -> list[Path]:
    """Files whose change re-extracts a library netlist: the cell's folder, layout/, the sizer tables, rules."""
    dirs = [ROOT / "cells" / cell, ROOT / "layout", ROOT / "rules"]
    files = [ROOT / "sizer" / "cells.csv", ROOT / "sizer" / "devices.csv"]
    for d in dirs:
        files += [p for p in d.rglob("*.py")] + [p for p in d.rglob("*.csv")]
    return files


def _fresh(netlist: Path, cell: str) -> bool:
    if not netlist.exists():
        return False
    t = netlist.stat().st_mtime
    return all(p.stat().st_mtime <= t for p in _sources(cell) if p.exists())


def library_netlist(cell: str, build: Path = DEFAULT_BUILD) -> Path:
    """build/library/<cell>/<cell>_pex.spice, made if missing or stale (locked)."""
    from layout.gds import write_gds
    import cells
    from verify import magic_extract

    build = Path(build).resolve()
    work = build / "library" / cell
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{cell}_pex.spice"
    with open(work / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not _fresh(netlist, cell):
            gds = write_gds(cells.builder(cell), work / f"{cell}.gds")
            tmp = magic_extract(gds, cell, work / "ext", "pex")
            text = tmp.read_text()
            part = netlist.with_suffix(".spice.part")
            part.write_text(text)
            part.replace(netlist)
    return netlist


def library_bias(build: Path = DEFAULT_BUILD) -> LibraryBias:
    return LibraryBias(bias_netlist=library_netlist(BIAS_CELL, build), load_netlist=library_netlist(LOAD_CELL, build))
