"""Progress lines while cells are signed off: one line when a check starts and one when it ends,
printed (flushed) by the worker process that runs it, so a long `make` shows which cell is in
which check and for how long.

    [  1:23] crs_buf_x1        lvs            start
    [  1:31] crs_buf_x1        lvs            pass   8 s

reporter(t0, cell) is the on_check callback verify.signoff.signoff_cell calls around every
check and bench of one cell.
"""
from __future__ import annotations

import time

NAME_W = 16
CHECK_W = 22


def stamp(t0: float) -> str:
    s = int(time.time() - t0)
    return f"[{s // 60:3d}:{s % 60:02d}]"


def line(t0: float, cell: str, check: str, what: str) -> None:
    print(f"{stamp(t0)} {cell:<{NAME_W}} {check:<{CHECK_W}} {what}", flush=True)


def reporter(t0: float, cell: str):
    """The on_check callback of verify.signoff.signoff_cell: a line per check start and end."""
    def on_check(check: str, event: str, seconds: float = 0.0, passed: bool | None = None) -> None:
        if event == "start":
            line(t0, cell, check, "start")
        else:
            mark = "n/a" if passed is None else ("pass" if passed else "FAIL")
            line(t0, cell, check, f"{mark:<5} {seconds:.0f} s")
    return on_check
