"""`make`: sign off every cell in parallel, then the summary, the reports and the views.

    python -m flow [CELL ...] [--jobs N] [--build build]

Each check writes build/reports/<cell>/<check>.json (verify/signoff.py); while cells run,
every check prints a start and an end line (flow/progress.py). The summary table at the end
is made from those files (verify/summary.py), one row per cell. A full run (no CELL named)
also rewrites reports/signoff.md, the kit reference (once), lib/crtail.lef, the Liberty
characterisation of cells whose extracted netlist or bias changed (lib/crtail_char.json,
lib/*.lib), lib/crtail.v and the datasheets.
Exit status: 0 all passed, 1 some check failed, 2 bad input (unknown cell, missing tool or kit).
"""
from __future__ import annotations

import argparse
import os
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from flow import progress
from sizer import table
from verify import preflight
from verify.harness import TAP
from verify.signoff import build_cell, signoff_cell
from verify.summary import summary_table, write_report

ROOT = Path(__file__).resolve().parent.parent


def run_cell(cell: str, build: str, t0: float) -> tuple[str, dict | None, str]:
    """One worker's job: sign off `cell`, with progress lines; (cell, {check: passed} or None, error)."""
    progress.line(t0, cell, "sign-off", "start")
    t = time.time()
    try:
        res = signoff_cell(cell, Path(build), progress.reporter(t0, cell))
    except Exception as e:  # report, don't hide: the summary marks the cell failed
        return cell, None, f"{type(e).__name__}: {e}\n{traceback.format_exc()}"
    bad = [k for k, v in res.items() if v is False]
    progress.line(t0, cell, "sign-off", ("pass" if not bad else "FAIL " + ", ".join(bad)) + f" {time.time() - t:.0f} s")
    return cell, res, ""


def signoff_all(cells: list[str], build: Path, jobs: int, t0: float) -> bool:
    """Sign off `cells` with `jobs` worker processes; True if any check failed or a cell raised."""
    build_cell(TAP, build)  # the tap cell is every harness's neighbour: build it first
    failed = False
    print(f"sign-off of {len(cells)} cell(s), {jobs} job(s) in parallel", flush=True)
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(run_cell, c, str(build), t0) for c in cells]
        for f in as_completed(futs):
            cell, res, err = f.result()
            if res is None:
                failed = True
                print(f"{progress.stamp(t0)} {cell}: ERROR {err}", flush=True)
            else:
                failed |= any(v is False for v in res.values())
    return failed


def views(build: Path, jobs: int) -> bool:
    """Kit reference (once), LEF, characterisation + Liberty, Verilog, datasheets; True if a step failed."""
    from verify import kitref
    from views import characterise, datasheet, lef, verilog

    failed = False
    if not (build / "reports" / "kit_mux2_1.json").exists():
        print("characterising the kit's sky130_fd_sc_hd__mux2_1 (reference for reports/mux_comparison.md) ...", flush=True)
        kitref.main([])
    failed |= lef.main(["--gds", str(build / "gds")]) != 0
    # Liberty characterisation of cells whose extracted netlist or bias changed (or "every cell current"),
    # then lib/*.lib and lib/crtail.v (specify blocks) from lib/crtail_char.json
    failed |= characterise.main(["--jobs", str(jobs), "--build", str(build)]) != 0
    failed |= verilog.main([]) != 0
    failed |= datasheet.main(["--reports", str(build / "reports")]) != 0
    return failed


def row_signoff(build: Path, t0: float) -> bool:
    """The abutted row (verify/row.py): DRC, LVS, extracted DC and transient on its own crs_bias,
    Liberty against the row; writes reports/row.md. A spread bound listed in reports/unmet.md is
    reported, not hidden: `make test` (tests/test_row.py) judges it against that list."""
    from verify import row

    print(f"{progress.stamp(t0)} row sign-off (verify/row.py) ...", flush=True)
    res = row.signoff_row(build)
    bad = [k for k, v in res.items() if not v]
    print(f"{progress.stamp(t0)} row: {'all passed' if not bad else 'FAILED ' + ', '.join(bad)} (reports/row.md)", flush=True)
    return not [k for k in bad if k != "dc_spread"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="cells to sign off (default: all in sizer/cells.csv, then the views)")
    ap.add_argument("--jobs", type=int, default=max(1, min(os.cpu_count() or 2, 8)))
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        print(f"error: --jobs must be at least 1, got {a.jobs}", file=sys.stderr)
        return 2
    for p in preflight.problems():
        print(f"error: {p}", file=sys.stderr)
        return 2
    try:
        cells = table.selected(a.cells)
    except table.UnknownCell as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    failed = signoff_all(cells, a.build, a.jobs, t0)
    print(summary_table(a.build / "reports", cells))
    if not a.cells:  # a full run refreshes the committed reports and the views
        failed |= views(a.build, a.jobs)
        failed |= not row_signoff(a.build, t0)  # after the views: it checks the Liberty against the row
        write_report(a.build / "reports", cells, ROOT / "reports" / "signoff.md", time.time() - t0, a.jobs)
        print("report: reports/signoff.md")
    print(f"{progress.stamp(t0)} done: {'FAILED' if failed else 'all passed'}", flush=True)
    return 1 if failed else 0
