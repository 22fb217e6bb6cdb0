"""Run ngspice in batch mode, one thread per session.

ngspice 45 here is built with OpenMP and starts 2 threads per session; several
sessions run in parallel on 2 cores then fight for them (a 13 s run took over
10 minutes). `set num_threads=1` only takes effect from a .spiceinit in the
directory ngspice starts in, so every run writes one there; OMP_NUM_THREADS=1 in
the session's environment says the same to the OpenMP runtime.

No run has a wall-clock (seconds) limit: a verdict must not change with the
machine's load (the latch damage test takes 826 s in an 8-worker suite; with a
second suite beside it, its session hit an old 900 s limit). Every run is bounded
by counts instead: a transient by its step count (tstop over the step ngspice may
not go below: it stops with "timestep too small"), each time point by ngspice's
iteration limit (itl4), an operating point by itl1 and its gmin / source stepping,
a `.control` loop by its own count. stdin is closed, so a deck that would wait for
input ends instead.
"""
from __future__ import annotations

import os
import subprocess
import threading
from pathlib import Path

SPICEINIT = "set num_threads=1\n"
THREAD_ENV = {"OMP_NUM_THREADS": "1"}


def write_spiceinit(cwd: Path) -> Path:
    """cwd/.spiceinit holding SPICEINIT, replaced in one step (never seen empty or half-written by a
    session starting beside it in the same folder); left alone when it already holds SPICEINIT."""
    p = Path(cwd) / ".spiceinit"
    try:
        if p.read_text() == SPICEINIT:
            return p
    except OSError:
        pass
    tmp = p.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}.part")
    tmp.write_text(SPICEINIT)
    os.replace(tmp, p)
    return p


def session_env() -> dict[str, str]:
    """The environment an ngspice session runs in: this process's, with one OpenMP thread."""
    return dict(os.environ, **THREAD_ENV)


ABORTED = "simulation(s) aborted"


def abort_line(log: str) -> str | None:
    """None when no analysis of the session was aborted; else one line saying why.

    ngspice ends an analysis that cannot go on by its own count bounds ("Timestep too small",
    no convergence) and prints "<analysis> simulation(s) aborted", then goes on with the rest of
    the .control block: a wrdata after it writes the part simulated and the deck's done tag still
    prints. A bench that reads such a trace must ask this first. The line returned is the first
    that names the cause (an "Error" line or "timestep too small"), else the abort line itself."""
    lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
    if not any(ABORTED in ln for ln in lines):
        return None
    cause = (ln for ln in lines if ln.lower().startswith("error") or "timestep too small" in ln.lower())
    return next(cause, next(ln for ln in lines if ABORTED in ln))


def run_ngspice(deck: Path, cwd: Path) -> subprocess.CompletedProcess:
    """ngspice -b deck in cwd, one thread (the .spiceinit and OMP_NUM_THREADS), stdin closed.
    No wall-clock limit (see the module doc): the run ends by itself."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    write_spiceinit(cwd)
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=cwd,
                          stdin=subprocess.DEVNULL, env=session_env())
