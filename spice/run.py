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


def run_ngspice(deck: Path, cwd: Path, timeout: float = 900) -> subprocess.CompletedProcess:
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / ".spiceinit").write_text(SPICEINIT)
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=timeout, cwd=cwd)
