"""Transient bench for the WDDL cells (dual-rail precharged static CMOS), on the extracted netlist.

One ngspice session per corner (tt, ss), supply spec.vdd_v (sizer/cells.csv):
- every input rail is driven by a CMOS inverter built from the cell's own output-stage
  devices (sizer table), from an ideal 1 ns source, on a supply of its own, so the
  cell sees real edges and its supply current (source VDUT) is measured alone;
- the cell alternates precharge (every input rail 0) and evaluation (each input pair
  complementary); the evaluations follow a de Bruijn sequence over the input rows, so
  every row follows every row (a first warm-up evaluation is not counted);
- the expected rails of every phase come from the cell's Verilog model in lib/crtail.v
  (verify/vmodel.rail_table), precharge rows included;
- the run is repeated with each output loaded by each of LOADS_F (ngspice `alter`).
Checks (both corners, both loads): at the end of every phase each output rail is
within level_tol_v(VDD) = spec/crtail.toml checks.wddl_level_frac x VDD of the model's level.
Measured: delay (input rail 50 % to output rail 50 %) for evaluation and precharge; supply
charge and energy of every cycle (evaluation + the precharge after it), total and with the
settled (leakage) current of each phase taken out, and their spread over the data; the settled
supply current (leakage) in every state.

    PYTHONPATH=. .venv/bin/python -m verify.wddl_bench CELL NETLIST [WORK]
"""
from __future__ import annotations

import importlib
import itertools
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizer import table
from spec import value as spec_value
from verify.magic import subckt_ports
from spice import run_ngspice
from testbench.bias import TEMP_C

CORNERS = ("tt", "ss")
LOADS_F = (5e-15, 50e-15)
PHASE_S = {"tt": 2e-6, "ss": 10e-6}  # each precharge / evaluation phase (>> worst delay at 50 fF)
T_SRC_S = 1e-9  # ideal source edges (before the driver inverters)
SETTLE_FRAC = 0.2  # the last 20 % of a phase is "settled": leakage window
ALIASES = {"VSUBS": "VGND", "VNB": "VGND", "VPB": "VPWR"}


def level_tol_v(vdd: float) -> float:
    """How far a settled rail may sit from its level: checks.wddl_level_frac (spec/crtail.toml) x VDD."""
    return float(spec_value("checks.wddl_level_frac")) * vdd


def _bench(cell: str):
    return importlib.import_module(f"cells.{cell}.bench")


def _kit() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def de_bruijn(k: int) -> list[int]:
    """A cyclic sequence over 0..k-1 in which every ordered pair occurs once (length k*k)."""
    seq, a = [], [0] * 3

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq


def schedule(n_inputs: int) -> list[tuple[int, ...]]:
    """Evaluation rows in order: a warm-up row, then a de Bruijn walk (every (prev, cur) pair once)."""
    rows = list(itertools.product((0, 1), repeat=n_inputs))
    seq = de_bruijn(len(rows))
    seq = seq + seq[:1]  # close the cycle: k*k pairs
    return [rows[seq[-2]]] + [rows[i] for i in seq]


def expected_rails(cell: str, rails) -> tuple[tuple[int, int], ...]:
    from verify.vmodel import rail_table

    b = _bench(cell)
    return rail_table(cell, tuple(map(tuple, b.INPUTS)), tuple(map(tuple, b.OUTPUTS)), (tuple(rails),))[tuple(rails)]


def _driver(cell: str):
    """The cell's output-stage devices (the inverter driving its output Y)."""
    devs = table.devices(cell)
    out = _bench(cell).OUTPUTS[0][0]
    n = next(d for d in devs if d.d == out and "nfet" in d.model)
    p = next(d for d in devs if d.d == out and "pfet" in d.model)
    return n, p


def deck(cell: str, pex: Path, corner: str, evals: list[tuple[int, ...]]) -> tuple[str, list[str]]:
    spec = table.cell(cell)
    b = _bench(cell)
    vdd, ph = spec.vdd_v, PHASE_S[corner]
    n, p = _driver(cell)
    L = [f"* {cell} WDDL transient bench, {corner}", f".lib {_kit()} {corner}", f".temp {TEMP_C:g}", f".include {Path(pex).resolve()}",
         f"VDUT VPWR_DUT 0 {vdd}", f"VDRV VDRV 0 {vdd}", "VGND VGND 0 0", "VBN VBN 0 0", "VBP VBP 0 0",
         ".subckt drv in out vdd",
         f"Xn out in 0 0 {n.model} W={n.w:g} L={n.l:g}",
         f"Xp out in vdd vdd {p.model} W={p.w:g} L={p.l:g}",
         ".ends drv"]
    # phase k (k = 0..): precharge for even k, evaluation evals[k // 2] for odd k
    for t, c in b.INPUTS:
        for rail in (t, c):
            j = [x for pair in b.INPUTS for x in pair].index(rail)
            pts = [(0.0, vdd)]  # source inverted: the driver output is low (precharge)
            for e, row in enumerate(evals):
                bit = row[j // 2] if j % 2 == 0 else 1 - row[j // 2]
                t0 = (2 * e + 1) * ph
                level = vdd - bit * vdd
                pts += [(t0, vdd), (t0 + T_SRC_S, level), (t0 + ph, level), (t0 + ph + T_SRC_S, vdd)]
            pwl = " ".join(f"{a:.9g} {v:g}" for a, v in pts)
            L += [f"VS{rail} S{rail} 0 PWL({pwl})", f"XD{rail} S{rail} {rail} VDRV drv"]
    ports = subckt_ports(pex, cell)
    nodes = ["VPWR_DUT" if ALIASES.get(q, q) == "VPWR" else ALIASES.get(q, q) for q in ports]
    L.append(f"Xdut {' '.join(nodes)} {cell}")
    outs = [x for pair in b.OUTPUTS for x in pair]
    ins = [x for pair in b.INPUTS for x in pair]
    for o in outs:
        L.append(f"CL{o} {o} 0 {LOADS_F[0]:g}")
    t_stop = (2 * len(evals) + 1) * ph
    vecs = " ".join(f"v({x})" for x in ins + outs) + " i(VDUT)"
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, cl in enumerate(LOADS_F):
        if k:
            ctl += [f"alter CL{o} = {cl:g}" for o in outs]
        ctl += [f"tran {ph / 2000:g} {t_stop:g} 0 {ph / 200:g}", f"wrdata load{k}.dat {vecs}", "destroy all"]
    ctl += ["echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n", ins + outs


def _read(path: Path) -> dict[str, np.ndarray]:
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    return {n: data[:, i] for i, n in enumerate(names)}


def _cross(t, y, level, t0, t1, rising):
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m] - level
    idx = np.nonzero((yy[:-1] < 0) & (yy[1:] >= 0))[0] if rising else np.nonzero((yy[:-1] > 0) & (yy[1:] <= 0))[0]
    if not len(idx):
        return None
    k = idx[0]
    return float(tt[k] + (tt[k + 1] - tt[k]) * (0 - yy[k]) / (yy[k + 1] - yy[k]))


def _integral(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]))


def _mean(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def _stats(xs: list[float]) -> dict:
    a = np.array(xs)
    return {"min": float(a.min()), "max": float(a.max()), "mean": float(a.mean()),
            "spread": float(a.max() - a.min()), "spread_rel": float((a.max() - a.min()) / abs(a.mean())) if a.mean() else None}


def analyse(cell: str, w: dict[str, np.ndarray], evals, corner: str) -> dict:
    """Checks and figures of one transient (one load)."""
    spec = table.cell(cell)
    b = _bench(cell)
    vdd, ph = spec.vdd_v, PHASE_S[corner]
    t = w["time"]
    i_dd = -w["i(vdut)"] if "i(vdut)" in w else -w["i(VDUT)"]  # current out of the supply
    v = {k[2:-1].upper(): x for k, x in w.items() if k.startswith("v(")}
    ins = [x for pair in b.INPUTS for x in pair]
    outs = [x for pair in b.OUTPUTS for x in pair]
    tol = level_tol_v(vdd)
    phases = []  # (kind, row or None, t0, t1)
    for e, row in enumerate(evals):
        phases.append(("precharge", None, 2 * e * ph, (2 * e + 1) * ph))
        phases.append(("evaluate", row, (2 * e + 1) * ph, (2 * e + 2) * ph))
    phases.append(("precharge", None, 2 * len(evals) * ph, (2 * len(evals) + 1) * ph))
    rec, ok = [], True
    pre_rails = tuple((0, 0) for _ in b.INPUTS)
    prev_want = None
    for kind, row, t0, t1 in phases:
        rails = pre_rails if row is None else tuple((bit, 1 - bit) for bit in row)
        want = [x for pair in expected_rails(cell, rails) for x in pair]
        s0 = t1 - SETTLE_FRAC * (t1 - t0)
        got = [_mean(t, v[o], s0, t1) for o in outs]
        good = all(abs(g - lvl * vdd) <= tol for g, lvl in zip(got, want))
        ok &= good
        i_static = _mean(t, i_dd, s0, t1)
        r = {"phase": kind, "inputs": list(row) if row is not None else None, "want": want,
             "v_out": [round(g, 4) for g in got], "ok": bool(good), "t0_s": t0, "i_static_a": i_static}
        if t0 > 0:
            # delay: the last input rail to cross 50 % -> each output rail that changes
            rising = kind == "evaluate"
            tin = [_cross(t, v[x], vdd / 2, t0, t1, rising) for x in ins]
            tin = [x for x in tin if x is not None]
            d = {}
            for o, lvl, lvl0 in zip(outs, want, prev_want):
                if lvl != lvl0:  # a rail that moves in this phase
                    to = _cross(t, v[o], vdd / 2, t0, t1, rising)
                    d[o] = None if (to is None or not tin) else to - max(tin)
            r["delay_s"] = d
            if any(x is None for x in d.values()) or not d:
                ok = False
                r["ok"] = False
        rec.append(r)
        prev_want = want
    # cycles: evaluation e + the precharge after it; e = 0, 1 (warm-up) not counted: the
    # remaining (previous, current) row pairs are all distinct
    cycles = []
    for e in range(2, len(evals)):
        ev, pre = rec[2 * e + 1], rec[2 * e + 2]
        q_ev = _integral(t, i_dd, ev["t0_s"], ev["t0_s"] + ph)
        q_pre = _integral(t, i_dd, pre["t0_s"], pre["t0_s"] + ph)
        dyn_ev = q_ev - ev["i_static_a"] * ph
        dyn_pre = q_pre - pre["i_static_a"] * ph
        cycles.append({"prev": list(evals[e - 1]), "row": list(evals[e]),
                       "q_eval_c": q_ev, "q_precharge_c": q_pre, "q_cycle_c": q_ev + q_pre,
                       "q_dyn_eval_c": dyn_ev, "q_dyn_precharge_c": dyn_pre, "q_dyn_cycle_c": dyn_ev + dyn_pre,
                       "e_dyn_cycle_j": vdd * (dyn_ev + dyn_pre)})
    d_eval = [x for r in rec if r["phase"] == "evaluate" and "delay_s" in r for x in r["delay_s"].values() if x is not None]
    d_pre = [x for r in rec if r["phase"] == "precharge" and "delay_s" in r for x in r["delay_s"].values() if x is not None]
    leak = {}
    for r in rec:
        key = "precharge" if r["inputs"] is None else "".join(map(str, r["inputs"]))
        leak.setdefault(key, []).append(r["i_static_a"])
    return {"passed": bool(ok),
            "delay_eval_s": _stats(d_eval) if d_eval else None,
            "delay_precharge_s": _stats(d_pre) if d_pre else None,
            "q_dyn_cycle_c": _stats([c["q_dyn_cycle_c"] for c in cycles]),
            "q_dyn_eval_c": _stats([c["q_dyn_eval_c"] for c in cycles]),
            "q_dyn_precharge_c": _stats([c["q_dyn_precharge_c"] for c in cycles]),
            "q_cycle_c": _stats([c["q_cycle_c"] for c in cycles]),
            "e_dyn_cycle_j": _stats([c["e_dyn_cycle_j"] for c in cycles]),
            "leakage_a": {k: float(np.mean(x)) for k, x in leak.items()},
            "cycles": cycles, "phases": rec}


def run_corner(cell: str, pex: Path, corner: str, work: Path) -> dict:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    evals = schedule(len(_bench(cell).INPUTS))
    text, _ = deck(cell, pex, corner, evals)
    sp = work / f"{cell}_{corner}.sp"
    sp.write_text(text)
    for k in range(len(LOADS_F)):
        (work / f"load{k}.dat").unlink(missing_ok=True)
    t0 = time.time()
    p = run_ngspice(sp, work)
    (work / f"{cell}_{corner}.log").write_text(p.stdout + p.stderr)
    if "@@DONE" not in p.stdout:
        raise RuntimeError(f"ngspice {corner} did not finish; see {work}/{cell}_{corner}.log")
    loads = {}
    for k, cl in enumerate(LOADS_F):
        loads[f"{cl * 1e15:g}fF"] = analyse(cell, _read(work / f"load{k}.dat"), evals, corner)
    leak = loads[f"{LOADS_F[0] * 1e15:g}fF"]["leakage_a"]
    return {"phase_s": PHASE_S[corner], "runtime_s": round(time.time() - t0, 1), "loads": loads,
            "leakage_a": leak, "leakage_spread_rel": (max(leak.values()) - min(leak.values())) / max(leak.values()),
            "passed": all(x["passed"] for x in loads.values())}


def pex_sim(cell: str, pex: Path, work: Path) -> dict:
    """The sign-off's extracted bench for a WDDL cell (cells/<cell>/bench.py re-exports it)."""
    spec = table.cell(cell)
    n, p = _driver(cell)
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
        res = dict(zip(CORNERS, ex.map(lambda c: run_corner(cell, pex, c, Path(work) / c), CORNERS)))
    return {"cell": cell, "kind": "wddl", "vdd_v": spec.vdd_v, "loads_f": list(LOADS_F),
            "input_drive": f"each input rail from an inverter ({n.model.split('__')[1]} {n.w:g}/{n.l:g}, "
                           f"{p.model.split('__')[1]} {p.w:g}/{p.l:g}, own supply) fed by a {T_SRC_S * 1e9:g} ns ideal edge",
            "schedule": [list(r) for r in schedule(len(_bench(cell).INPUTS))],
            "energy_definition": "per cycle = evaluation + the precharge after it, supply VDUT only (not the input "
                                 "drivers); 'dyn' = minus the settled current of each phase x phase length",
            "level_tolerance_v": level_tol_v(spec.vdd_v),
            "corners": res, "passed": all(r["passed"] for r in res.values())}


def main(argv=None) -> int:
    a = argv if argv is not None else sys.argv[1:]
    if len(a) < 2:
        print(__doc__)
        return 2
    cell, pex = a[0], Path(a[1])
    work = Path(a[2]) if len(a) > 2 else Path("build/work") / cell / "wddl_bench"
    r = pex_sim(cell, pex, work)
    slim = {k: v for k, v in r.items() if k != "corners"}
    slim["corners"] = {c: {k: v for k, v in x.items() if k != "loads"} for c, x in r["corners"].items()}
    for c, x in r["corners"].items():
        for ld, y in x["loads"].items():
            slim["corners"][c][ld] = {k: v for k, v in y.items() if k not in ("cycles", "phases")}
    print(json.dumps(slim, indent=1))
    return 0 if r["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
