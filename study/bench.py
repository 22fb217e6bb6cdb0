"""One ngspice session per circuit and corner: the 257-input pair walk (study/sequence.py) at the
circuit's own operating period, the supply current recorded, the outputs checked every cycle.

Stimulus: a first window (one cycle) at walk[0], not measured; then cycle k = 1 .. 256 starts at
t_k with the input walk[k]. CMOS-input circuits (crtail, mux2_1): X0..X3 switch at t_k with
linear edges of EDGE_FRAC x cycle (at most EDGE_MAX_S). WDDL: each cycle is a precharge half
(EVAL = 0, every input rail 0) then an evaluate half (EVAL = 1, X_l's true or false rail 1); the
rails switch with the same edges.
Checks per cycle: the outputs in the last CHECK_FRAC of the cycle (WDDL: of its evaluate half)
equal the table at walk[k] (single rail: above VDD/2; dual rail: Y - Y_N > 0, for WDDL also one
rail above VDD/2). Delay: from the input edge's 50 % (WDDL: EVAL's) to each output's last 50 %
crossing (dual rail: Y - Y_N = 0; WDDL: the rail that rises) inside the cycle; worst over the
walk. The operating period must satisfy worst delay < cycle <= 2 x worst delay (the rule that
keeps an idle window from flattering a figure; WDDL: worst evaluate delay < the evaluate half
<= 2 x that delay); `cycle_rule_ok` says whether the run kept it.
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from spice import abort_line, kit_lib
from study import metrics
from study.circuits import Circuit, expected
from study.sequence import pair_walk
from testbench.bias import TEMP_C
from testbench.deck import run_deck
from tiler.table import BITS

EDGE_FRAC = 0.01
EDGE_MAX_S = 10e-9
CHECK_FRAC = 0.05
STEPS_PER_CYCLE = 40          # the simulator's largest step: cycle / this
DONE = "@@STUDY_DONE"


class StudyError(RuntimeError):
    """A study run failed or broke its own rules (one line)."""


def edge(cycle: float) -> float:
    return min(EDGE_MAX_S, EDGE_FRAC * cycle)


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def level_wave(levels: list[int], starts: list[float], vdd: float, tr: float, t0_level: int) -> str:
    """A 0/VDD wave: t0_level until starts[0], then levels[k] from starts[k] (edges of tr)."""
    pts = [(0.0, t0_level * vdd)]
    cur = t0_level
    for lv, t in zip(levels, starts):
        if lv != cur:
            pts += [(t, cur * vdd), (t + tr, lv * vdd)]
            cur = lv
    return pwl(pts)


def schedule(cycle: float, n: int) -> np.ndarray:
    """Start of cycle k = 1 .. n (the first window, cycle 0, starts at 0)."""
    return cycle * np.arange(1, n + 1)


def deck(c: Circuit, corner: str, tbl, cycle: float, wr: Path, walk: list[int], seed: int | None = None) -> str:
    n = len(walk) - 1
    starts = schedule(cycle, n)
    tr = edge(cycle)
    L = [f"* study: {c.key}, {corner}, {c.vdd:g} V (study/bench.py)", f".lib {kit_lib()} {corner}", f".temp {TEMP_C:g}"]
    L += [f".include {Path(p).resolve()}" for p in c.includes]
    L += [".option method=gear klu" + (f" seed={seed}" if seed is not None else ""),
          f"VSUP SUP 0 {c.vdd:g}", "VGND VGND 0 0"] + c.lines
    vecs = ["i(VSUP)"]
    if c.inputs == "cmos":
        for l in range(BITS):
            lv = [(x >> l) & 1 for x in walk]
            L.append(f"VX{l} X{l} 0 {level_wave(lv[1:], list(starts), c.vdd, tr, lv[0])}")
            vecs.append(f"v(X{l})")
    else:
        half = cycle / 2
        ev_pts, rails = [(0.0, 0.0)], {f"{r}{l}": [(0.0, 0.0)] for l in range(BITS) for r in ("XT", "XF")}
        # cycle 0 (0 .. cycle) and cycle k (k*cycle ..): precharge half, then evaluate half
        for k, x in enumerate(walk):
            t_ev = k * cycle + half
            t_pre = (k + 1) * cycle
            ev_pts += [(t_ev, 0.0), (t_ev + tr, c.vdd), (t_pre, c.vdd), (t_pre + tr, 0.0)]
            for l in range(BITS):
                bit = (x >> l) & 1
                on = f"XT{l}" if bit else f"XF{l}"
                rails[on] += [(t_ev, 0.0), (t_ev + tr, c.vdd), (t_pre, c.vdd), (t_pre + tr, 0.0)]
        L.append(f"VEVAL EVAL 0 {pwl(ev_pts)}")
        for name, pts in rails.items():
            L.append(f"V{name} {name} 0 {pwl(pts)}")
        vecs.append("v(EVAL)")
    for t, cn in c.outputs:
        vecs.append(f"v({t})")
        if cn:
            vecs.append(f"v({cn})")
    t_stop = (n + 1) * cycle + (tr if c.inputs == "wddl" else 0.0)
    tmax = cycle / STEPS_PER_CYCLE
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "save " + " ".join(vecs), f"tran {tmax / 10:.4e} {t_stop:.6e} 0 {tmax:.4e}",
          f"wrdata {wr} " + " ".join(vecs), f"echo {DONE} ok", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run(c: Circuit, corner: str, tbl, cycle: float, work: Path, *, walk: list[int] | None = None,
        seed: int | None = None) -> dict:
    """Simulate circuit c over the pair walk (or `walk`) at `corner`; the figures and checks (see the
    module doc). seed: ngspice's random seed (mismatch corners: one draw per session)."""
    walk = list(walk) if walk is not None else pair_walk()
    work = Path(work).resolve() / f"{c.key}_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    wr = work / "trace.txt"
    if wr.exists():
        wr.unlink()
    t0 = time.time()
    out, _ = run_deck(deck(c, corner, tbl, cycle, wr, walk, seed), work, "study")
    why = abort_line((work / "study.log").read_text())
    if why or DONE not in out or not wr.is_file():
        if wr.exists():
            wr.unlink()     # the trace of an aborted transient (ngspice writes the part simulated) is no result
        raise StudyError(f"{c.key} {corner}: the transient did not finish{f' ({why})' if why else ''}; "
                         f"see {work / 'study.log'}")
    d = np.loadtxt(wr, skiprows=1, ndmin=2)
    res = measure(c, tbl, cycle, d, walk)
    res.update({"runtime_s": round(time.time() - t0, 1), "corner": corner, "vdd_v": c.vdd, "note": c.note})
    return res


def measure(c: Circuit, tbl, cycle: float, d: np.ndarray, walk: list[int]) -> dict:
    t = d[:, 0]
    i = -d[:, 1]                          # drawn from the supply
    col = 2 + (BITS if c.inputs == "cmos" else 1)
    outs = []
    for tn, cn in c.outputs:
        yt = d[:, col]
        col += 1
        yc = None
        if cn:
            yc = d[:, col]
            col += 1
        outs.append((yt, yc))
    n = len(walk) - 1
    starts = schedule(cycle, n)
    tr = edge(cycle)
    wrong, worst = [], 0.0
    for k in range(1, n + 1):
        a = starts[k - 1]
        b = a + cycle
        m = (t >= b - CHECK_FRAC * cycle) & (t <= b)
        t_in = a + tr / 2 + (cycle / 2 if c.inputs == "wddl" else 0.0)
        want = expected(tbl, walk[k])
        for bit, (yt, yc) in enumerate(outs):
            if c.inputs == "wddl":
                got = int(np.mean(yt[m] - yc[m]) > 0 and max(np.mean(yt[m]), np.mean(yc[m])) > c.vdd / 2)
                sig = yt - c.vdd / 2 if want[bit] else yc - c.vdd / 2
            elif yc is not None:
                sig = yt - yc
                got = int(np.mean(sig[m]) > 0)
            else:
                sig = yt - c.vdd / 2
                got = int(np.mean(sig[m]) > 0)
            if got != want[bit]:
                wrong.append((k, walk[k], bit))
                continue
            w = (t > t_in) & (t <= b)
            s = sig[w]
            if len(s) < 2:
                continue
            flips = np.nonzero(np.signbit(s[1:]) != np.signbit(s[:-1]))[0]
            if len(flips):
                j = flips[-1]
                tw = t[w]
                tc = tw[j] + (tw[j + 1] - tw[j]) * (0 - s[j]) / (s[j + 1] - s[j])
                worst = max(worst, tc - t_in)
    e = metrics.cycle_energies(t, i, starts, cycle, c.vdd)
    ned, nsd = metrics.ned_nsd(e)
    floor_i = metrics.static_floor(t, i, starts, cycle)
    e_floor = c.vdd * floor_i * cycle
    dyn = e - e_floor
    traces = metrics.binned(t, i, starts, cycle)
    mean_i = float(np.mean(traces))
    tv = metrics.tvla(traces, e, mean_i)
    span = cycle / 2 if c.inputs == "wddl" else cycle
    ok_rule = bool(worst > 0 and worst < span <= 2 * worst + 1e-15)
    res = {"key": c.key, "cycle_s": cycle, "worst_delay_s": worst, "cycle_rule_ok": ok_rule,
           "outputs_right": not wrong, "wrong": wrong[:10],
           "ned": ned, "nsd": nsd, "e_mean_j": float(e.mean()), "e_min_j": float(e.min()), "e_max_j": float(e.max()),
           "e_floor_j": e_floor, "i_floor_a": floor_i, "i_mean_a": mean_i,
           "dyn_mean_j": float(dyn.mean()), "dyn_min_j": float(dyn.min()), "dyn_max_j": float(dyn.max()),
           "dyn_nsd": float(dyn.std() / abs(dyn.mean())) if dyn.mean() != 0 else None,
           "tvla_max_t": tv["tvla_max_t"], "tvla": tv, "energies_j": [float(x) for x in e],
           "walk": walk, "trace_mean_a": [float(x) for x in traces.mean(axis=1)],
           "trace_bins_a": traces[:32].tolist()}
    return res
