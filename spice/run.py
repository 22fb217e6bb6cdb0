"""Run ngspice in batch mode, one thread per session.

ngspice 45 here is built with OpenMP and starts 2 threads per session; several
sessions run in parallel on 2 cores then fight for them (a 13 s run took over
10 minutes). `set num_threads=1` only takes effect from a .spiceinit in the
directory ngspice starts in, so every run writes one there.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\n"


def run_ngspice(deck: Path, cwd: Path, timeout: float | None = None) -> subprocess.CompletedProcess:
    """ngspice -b deck in cwd (with the one-thread .spiceinit). No wall-clock limit unless a caller
    sets one: a batch run ends by itself (the analysis' end, or ngspice's own convergence abort),
    and a verdict must not change with the machine's load (the latch damage test takes 826 s in an
    8-worker suite; with a second suite beside it, its session hit the old 900 s limit)."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / ".spiceinit").write_text(SPICEINIT)
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=timeout, cwd=cwd)
