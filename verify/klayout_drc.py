"""KLayout DRC with the kit deck libs.tech/klayout/drc/sky130A_mr.drc.

Runs ``klayout -b -r sky130A_mr.drc -rd input=... -rd top_cell=... -rd report=...
-rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=N`` (feol/beol are off by default: without them the
deck checks nothing) and counts the <item> elements of the .lyrdb report per category.
The deck lacks poly.4/7/8, licon.5a/11/14 and the latch-up rules; use magic_drc as well.
"""

from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from ._common import (
    DrcResult,
    ToolError,
    existing_file,
    kit_file,
    prepare_workdir,
    require_tool,
    run_tool,
    write_json,
)


def parse_lyrdb(path: Path) -> list[tuple[str, int]]:
    """Return (category, item count) for each category with items, in first-seen order."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"cannot parse KLayout report {path}: {e}") from None
    counts: Counter[str] = Counter()
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "").strip().strip("'")
        counts[cat] += 1
    return list(counts.items())


def klayout_drc(
    gds: Path,
    top: str,
    workdir: Path,
    *,
    threads: int | None = None,
) -> DrcResult:
    """Run the kit's KLayout DRC deck (feol, beol, offgrid) on cell `top` of `gds`.

    Writes klayout_drc.lyrdb, klayout_drc.log and klayout_drc.json in `workdir`.
    errors: (rule name, e.g. "li.1", item count).
    """
    kl = require_tool("klayout")
    deck = kit_file("libs.tech/klayout/drc/sky130A_mr.drc")
    gds = existing_file(gds, "GDS file")
    wd = prepare_workdir(workdir)
    rdb = wd / "klayout_drc.lyrdb"
    if rdb.exists():
        rdb.unlink()
    thr = threads or min(4, os.cpu_count() or 1)
    _, dt = run_tool(
        [
            kl, "-b", "-r", str(deck),
            "-rd", f"input={gds}",
            "-rd", f"top_cell={top}",
            "-rd", f"report={rdb}",
            "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
            "-rd", f"thr={thr}",
        ],
        cwd=wd,
        log_name="klayout_drc.log",
    )
    if not rdb.is_file():
        raise ToolError(f"klayout wrote no report {rdb} (log: {wd / 'klayout_drc.log'})")
    errors = parse_lyrdb(rdb)
    count = sum(n for _, n in errors)
    res = DrcResult(count=count, errors=errors, tool="klayout", runtime_s=round(dt, 3))
    res.report_path = wd / "klayout_drc.json"
    write_json(
        res.report_path,
        {
            "tool": "klayout",
            "gds": gds,
            "top": top,
            "count": count,
            "errors": [{"rule": r, "count": n} for r, n in errors],
            "lyrdb": rdb,
            "runtime_s": res.runtime_s,
        },
    )
    return res
