"""The sign-off summary table, made only from build/reports/<cell>/*.json."""
from __future__ import annotations

import json
from pathlib import Path


def _load(p: Path) -> dict | None:
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError):
        return None


def _mark(d: dict | None) -> str:
    if d is None:
        return "missing"
    if d.get("passed") is None:
        return "n/a"
    return "pass" if d["passed"] else "FAIL"


def summary_table(reports: Path, cells: list[str]) -> str:
    head = ["cell", "DRC Magic", "DRC KLayout", "LVS", "extracted sim", "kit XOR", "area um2"]
    rows = [head]
    for c in cells:
        r = reports / c
        b = _load(r / "build.json") or {}
        rows.append([c] + [_mark(_load(r / f"{k}.json")) for k in
                           ("drc_magic", "drc_klayout", "lvs", "pex_sim", "xor")] + [str(b.get("area_um2", "?"))])
    w = [max(len(row[i]) for row in rows) for i in range(len(head))]
    lines = ["| " + " | ".join(x.ljust(w[i]) for i, x in enumerate(row)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (n + 2) for n in w) + "|")
    return "\n".join(lines)
