"""The current-signature study's own machinery: the pair walk and the figures computed from traces.

The study itself (`make study`: every circuit over the 256-pair walk at tt and ss) is not run here:
its WDDL sessions take ~40 CPU-minutes each, and its acceptance (crtail's NED and NSD below every
other circuit's) is not met yet (reports/study.md; its rows in reports/unmet.md)."""
from pathlib import Path

import numpy as np
import pytest

from study import metrics
from study.sequence import de_bruijn, pair_walk, pairs

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "slice" / "present.tbl"


def test_pair_walk_covers_every_ordered_pair_once():
    w = pair_walk()
    assert len(de_bruijn()) == 256 and len(w) == 257
    p = pairs(w)
    assert len(p) == 256 and len(set(p)) == 256 and {(x, x) for x in range(16)} <= set(p)


def test_metrics_on_known_traces():
    t = np.linspace(0, 4e-6, 4001)
    cycle = 1e-6
    starts = np.array([0.0, 1e-6, 2e-6, 3e-6])
    i = np.full_like(t, 1e-6)
    i[(t > 1.1e-6) & (t < 1.2e-6)] += 1e-6          # a 100 ns pulse of 1 uA in cycle 1
    e = metrics.cycle_energies(t, i, starts, cycle, 0.5)
    assert e[0] == pytest.approx(0.5e-12, rel=1e-3) and e[1] == pytest.approx(0.55e-12, rel=2e-2)
    ned, nsd = metrics.ned_nsd(e)
    assert ned == pytest.approx((e.max() - e.min()) / e.max())
    assert metrics.static_floor(t, i, starts, cycle) == pytest.approx(1e-6, rel=1e-6)
    tr = metrics.binned(t, i, starts, cycle, ns=10)
    assert tr.shape == (4, 10) and tr[1, 1] == pytest.approx(2e-6, rel=0.05)
    # a leaking set is found; a flat one is not
    leak = metrics.tvla(np.vstack([np.zeros((15, 10)), np.ones((1, 10))]), np.r_[np.zeros(15), 1.0], 10.0,
                        n_traces=2000)
    flat = metrics.tvla(np.zeros((16, 10)), np.zeros(16), 10.0, n_traces=2000)
    assert leak["traces_to_4_5"] is not None and flat["traces_to_4_5"] is None
