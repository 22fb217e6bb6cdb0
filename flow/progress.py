"""Progress lines while cells are signed off: one line when a check starts and one when it ends,
printed (flushed) by the worker process that runs it, so a long `make` shows which cell is in
which check and for how long.

    [  1:23] crs_buf_x1        lvs            start
    [  1:31] crs_buf_x1        lvs            pass   8 s

traced(cell, t0) wraps, for the duration of one worker's run, the checks signoff_cell calls:
every check_* function of verify.signoff (looked up by name when signoff_cell runs) and the
extracted benches those run (verify.mcml_bench's bench functions, the cell's own bench_* in
cells/<cell>/bench.py; its own pex_sim runs inside check_pex_sim). The functions themselves are unchanged; a worker process
signs off one cell at a time, so the wrappers see only that cell.
"""
from __future__ import annotations

import contextlib
import functools
import importlib
import time
from types import ModuleType

BENCH_FUNCTIONS = ("delay_energy", "off_pair_residual", "min_supply", "monte_carlo")
LABELS = {"check_not_kit_copy": "xor"}  # the report's name where the function's differs
NAME_W = 16
CHECK_W = 22


def stamp(t0: float) -> str:
    s = int(time.time() - t0)
    return f"[{s // 60:3d}:{s % 60:02d}]"


def line(t0: float, cell: str, check: str, what: str) -> None:
    print(f"{stamp(t0)} {cell:<{NAME_W}} {check:<{CHECK_W}} {what}", flush=True)


def outcome(result) -> str:
    """pass / FAIL / n/a / done from what a check returns (a report dict, a result object, a dict of them)."""
    passed = getattr(result, "passed", None)
    if isinstance(result, dict):
        if not result:
            return "n/a"
        if "passed" in result:
            passed = result["passed"]
        elif result and all(isinstance(v, bool) for v in result.values()):
            passed = all(result.values())
        else:
            return "done"
    if passed is None:
        return "n/a"
    return "pass" if passed else "FAIL"


def wrap(fn, t0: float, cell: str, check: str):
    @functools.wraps(fn)
    def run(*a, **k):
        line(t0, cell, check, "start")
        t = time.time()
        try:
            r = fn(*a, **k)
        except BaseException as e:
            line(t0, cell, check, f"ERROR {type(e).__name__} after {time.time() - t:.0f} s")
            raise
        line(t0, cell, check, f"{outcome(r):<5} {time.time() - t:.0f} s")
        return r
    return run


def _bench_module(cell: str) -> ModuleType | None:
    try:
        return importlib.import_module(f"cells.{cell}.bench")
    except ModuleNotFoundError:
        return None


@contextlib.contextmanager
def traced(cell: str, t0: float):
    """Within the block, the sign-off checks and benches print start/end lines for `cell`."""
    from verify import mcml_bench, signoff

    targets: list[tuple[ModuleType, str, str]] = []
    for name, obj in vars(signoff).items():
        if name.startswith("check_") and callable(obj):
            targets.append((signoff, name, LABELS.get(name, name.removeprefix("check_"))))
    targets += [(mcml_bench, n, f"bench {n}") for n in BENCH_FUNCTIONS if callable(getattr(mcml_bench, n, None))]
    b = _bench_module(cell)
    if b is not None:
        targets += [(b, n, n.replace("_", " ", 1)) for n, obj in vars(b).items()
                    if callable(obj) and n.startswith("bench_")]
    saved = [(m, n, getattr(m, n)) for m, n, _ in targets]
    try:
        for m, n, label in targets:
            setattr(m, n, wrap(getattr(m, n), t0, cell, label))
        yield
    finally:
        for m, n, fn in saved:
            setattr(m, n, fn)
