"""Memory slots for large ngspice sessions, shared by every process on the machine.

A Magic-extracted slice takes about 1.4 GB of resident memory in ngspice (measured: 1.37-1.41 GB
per tt session of the PRESENT slice). `make test` on 8 workers can start six slice sign-offs and
three slice damage runs at once, two corners each: 15 sessions, ~21 GB, and the kernel's
out-of-memory killer ends some of them on a 24 GB machine. A session takes a slot before it
starts; there are floor(USABLE_FRACTION x MemTotal / bytes per session) slots, so the sessions
that do run fit whatever else the suite holds. The slot is a file lock (released by the kernel
when a process dies), so no stale slot outlives its holder. Waiting is by count of free slots,
never by a time limit; verdicts do not depend on the slot count, only the order of the runs.
"""
from __future__ import annotations

import fcntl
import os
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

USABLE_FRACTION = 0.6      # of MemTotal, for the large sessions; the rest for the suite's other work
POLL_S = 0.5               # how often a waiting session looks for a free slot (no limit on the wait)


def mem_total_bytes(meminfo: Path = Path("/proc/meminfo")) -> int:
    """MemTotal of this machine, in bytes."""
    for line in meminfo.read_text().splitlines():
        if line.startswith("MemTotal:"):
            return int(line.split()[1]) * 1024
    raise RuntimeError(f"{meminfo}: no MemTotal line")


def slot_count(bytes_per_session: int, total: int | None = None) -> int:
    """How many sessions of `bytes_per_session` may run at once (at least one)."""
    if bytes_per_session <= 0:
        raise ValueError(f"bytes_per_session must be positive, got {bytes_per_session}")
    total = mem_total_bytes() if total is None else total
    return max(1, int(USABLE_FRACTION * total // bytes_per_session))


def slot_dir() -> Path:
    d = Path(tempfile.gettempdir()) / f"crtail-ngspice-slots-{os.getuid()}"
    d.mkdir(parents=True, exist_ok=True)
    return d


@contextmanager
def memory_slot(pool: str, bytes_per_session: int, *, slots: int | None = None, on_wait=None):
    """Hold one of the pool's slots while the block runs (blocks until one is free).
    `on_wait(n)` is called once if every one of the n slots is taken when the call starts."""
    n = slot_count(bytes_per_session) if slots is None else slots
    d = slot_dir()
    told = False
    while True:
        for i in range(n):
            fh = open(d / f"{pool}.{i}.lock", "w")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                fh.close()
                continue
            try:
                yield i
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        if not told and on_wait is not None:
            on_wait(n)
            told = True
        time.sleep(POLL_S)
