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
    head = ["cell", "DRC Magic", "DRC KLayout", "LVS", "extracted sim", "kit XOR", "benches", "area um2"]
    rows = [head]
    for c in cells:
        r = reports / c
        b = _load(r / "build.json") or {}
        benches = sorted(r.glob("bench_*.json"))
        marks = [_mark(_load(p)) for p in benches]
        bench = ("FAIL" if "FAIL" in marks or "missing" in marks else "pass " + "/".join(p.stem[6:] for p in benches)) \
            if benches else "n/a"
        rows.append([c] + [_mark(_load(r / f"{k}.json")) for k in
                           ("drc_magic", "drc_klayout", "lvs", "pex_sim", "xor")] + [bench, str(b.get("area_um2", "?"))])
    w = [max(len(row[i]) for row in rows) for i in range(len(head))]
    lines = ["| " + " | ".join(x.ljust(w[i]) for i, x in enumerate(row)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (n + 2) for n in w) + "|")
    return "\n".join(lines)


def figures(reports: Path, cells: list[str]) -> str:
    """Measured figures per cell (from the same JSON reports), for reports/signoff.md."""
    out = []
    for c in cells:
        r = reports / c
        b = _load(r / "build.json") or {}
        x = _load(r / "xor.json") or {}
        out.append(f"- **{c}**: {b.get('width_um', '?'):.2f} x {b.get('height_um', '?'):.2f} um "
                   f"({b.get('sites', '?')} sites), kit XOR comparisons {x.get('comparisons', 0)}, "
                   f"equal to {x.get('equal_to') or 'none'}")
        sim = _load(r / "pex_sim.json") or {}
        for corner, cr in (sim.get("corners") or {}).items():
            rows = cr["rows"]
            i = max(abs(row["i_supply_a"]) for row in rows)
            out.append(f"  - extracted, {corner}, VDD {sim['vdd_v']} V: worst swing {cr['worst_swing_v']:.4f} V "
                       f"(stated {sim['stated_swing_v']} V), VBN {rows[0]['vbn']:.3f} V, VBP {rows[0]['vbp']:.3f} V, "
                       f"cell supply current {i * 1e9:.0f} nA (I_SS ref {sim['iss_a'] * 1e9:.0f} nA)")
    return "\n".join(out)


def write_report(reports: Path, cells: list[str], out: Path, runtime_s: float, jobs: int) -> None:
    text = ("# Sign-off report\n\nWritten by `make` (verify/signoff.py) from build/reports/*/*.json.\n\n"
            + summary_table(reports, cells) + "\n\n## Measured figures\n\n" + figures(reports, cells)
            + f"\n\nSign-off of {len(cells)} cells took {runtime_s:.0f} s with {jobs} parallel jobs.\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
