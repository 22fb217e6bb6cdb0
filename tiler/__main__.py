"""python -m tiler slice --table <file or 16 hex digits> [--name NAME] [--build build]
python -m tiler report NAME [NAME ...]     (reports/slice.md from build/slice/NAME/report.json,
                                           reports/slice.png: the first NAME's picture)

Builds and signs off one substitution slice (tiler/signoff.py). Exit 0: every check passed;
1: built, a check failed (report.md says which); 2: bad input or a missing tool (one line)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from tiler.layout import LayoutError
from tiler.netlist import SliceError
from tiler.route import RouteError
from tiler.table import TableError


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tiler", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    sl = sub.add_parser("slice", help="build and sign off one slice")
    sl.add_argument("--table", required=True, help="a table file, or the 16 hex digits")
    sl.add_argument("--name", default=None, help="the macro's name (default: the file's stem)")
    sl.add_argument("--build", type=Path, default=Path("build"))
    rp = sub.add_parser("report", help="write reports/slice.md from built slices")
    rp.add_argument("names", nargs="+")
    rp.add_argument("--build", type=Path, default=Path("build"))
    rp.add_argument("--out", type=Path, default=Path("reports/slice.md"))
    a = ap.parse_args(argv)
    if a.cmd == "report":
        from tiler.signoff import write_summary
        try:
            write_summary(a.build, a.names, a.out)
        except FileNotFoundError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        print(a.out)
        return 0
    from tiler.bench import BenchError
    from tiler.signoff import make_slice
    from verify import ToolError
    try:
        code, dest = make_slice(a.table, a.name, a.build)
    except (TableError, SliceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except (LayoutError, RouteError, ToolError, BenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{dest}: {'pass' if code == 0 else 'FAIL (see report.md)'}")
    return code


if __name__ == "__main__":
    sys.exit(main())
