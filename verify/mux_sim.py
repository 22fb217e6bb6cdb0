"""Pre-layout simulation of the 2:1 muxes for the mux sizer's report (sizer/mux_model.py has
the model; simulating needs the CDL writer and the pexsim bench, which sit above sizer/).
On the ideal replica bias the paper's equations assume (pexsim.replica_*): a model-vs-simulation
comparison, never a sign-off condition.

    python -m verify.mux_sim [--work build/mux_model]   # simulate (CDL, tt+ss), write sizer/mux_report.md
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from netlist import cdl
from sizer.mux_model import CELLS, CORNERS, REPORT, V_S, VDD, load_params, report, size_all
from spice import run_ngspice
from verify import pexsim

SWEEP_HALF = 0.1   # single-ended input sweep around the common mode: differential +-0.2 V
SWEEP_STEP = 0.0005


def gain_deck(cell: str, netlist: Path, corner: str, out_dir: Path) -> tuple[Path, list[str]]:
    """verify/pexsim.replica_deck (the ideal replica bias the paper's model assumes) with the A_N/B_N
    sources made followers of A/B (V(X_N) = 2 V_cm - V(X)) and DC sweeps of the selected input's
    differential voltage."""
    sp = out_dir / f"{cell}_{corner}_gain.sp"
    text = pexsim.replica_deck(cell, netlist, corner, [], sp)
    head = text.split(".control")[0].splitlines()
    vcm = VDD - V_S / 2
    keep = [l for l in head if not (l.startswith("VA_N ") or l.startswith("VB_N "))]
    keep += [f"VC2 VC2 0 {2 * vcm}", "EAN A_N 0 VC2 A 1", "EBN B_N 0 VC2 B 1"]
    configs = []
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    hi, lo = VDD, VDD - V_S
    for s in (1, 0):
        sw, fixed = ("A", "B") if s else ("B", "A")
        for fb in (0, 1):
            tag = f"s{s}_{fixed.lower()}{fb}"
            configs.append(tag)
            ctl += [f"alter VS dc = {hi if s else lo}", f"alter VS_N dc = {lo if s else hi}",
                    f"alter V{fixed} dc = {hi if fb else lo}",
                    f"dc V{sw} {vcm - SWEEP_HALF} {vcm + SWEEP_HALF} {SWEEP_STEP}",
                    f"wrdata {out_dir}/{tag}.dat v(Y) v(Y_N) v(VBP)"]
    ctl += ["quit", ".endc", ".end"]
    sp.write_text("\n".join(keep + ctl) + "\n")
    return sp, configs


def analyse(vin, vd_out) -> dict:
    vd_in = 2 * (vin - (VDD - V_S / 2))
    g = np.gradient(vd_out, vd_in)
    k = int(np.argmin(np.abs(vd_out)))
    # interpolate the crossing
    j = k if k + 1 < len(vd_out) else k - 1
    if (vd_out[j] > 0) == (vd_out[j + 1] > 0):
        j = max(0, j - 1)
    gain = float(np.interp(0.0, vd_out[j:j + 2], g[j:j + 2])) if vd_out[j + 1] != vd_out[j] else float(g[k])
    # unity-gain points either side of the crossing
    # unity-gain points either side of the peak gain (none -> no regeneration, NM = 0)
    pk = int(np.argmax(g))
    if g[pk] < 1:
        return {"gain": gain, "nm": 0.0, "voh": float(vd_out[-1]), "vol": float(vd_out[0]), "max_gain": float(g[pk])}
    up = next((i for i in range(pk, len(g)) if g[i] < 1), len(g) - 1)
    dn = next((i for i in range(pk, -1, -1) if g[i] < 1), 0)
    nm_h = vd_out[-1] - vd_in[up]
    nm_l = vd_in[dn] - vd_out[0]
    return {"gain": gain, "nm": float(min(nm_h, nm_l)), "voh": float(vd_out[-1]), "vol": float(vd_out[0]),
            "max_gain": float(g.max())}


def simulate(cell: str, work: Path) -> dict:
    """Pre-layout (CDL) runs at tt and ss: the pexsim static bench (swing, all 8 rows) and
    the differential DC sweeps (gain at the crossing, noise margin from the unity-gain points)."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    path = cdl.write_cdl(cell, work)

    def one(corner):
        d = work / f"gain_{corner}"
        d.mkdir(exist_ok=True)
        sp, cfgs = gain_deck(cell, path, corner, d)
        run_ngspice(sp, d, timeout=600)
        res = {}
        for t in cfgs:
            a = np.loadtxt(d / f"{t}.dat", skiprows=1)
            res[t] = analyse(a[:, 0], a[:, 1] - a[:, 2])
            res[t]["vbp"] = float(a[len(a) // 2, 3])
        return corner, res

    with ThreadPoolExecutor(max_workers=3) as ex:
        fut_static = ex.submit(pexsim.replica_run, cell, path, work / "static")
        sweeps = dict(ex.map(one, CORNERS))
        static = fut_static.result()
    out = {"passed": static["passed"], "corners": {}}
    for c in CORNERS:
        sc = static["corners"][c]
        g = sweeps[c]
        out["corners"][c] = {"swing": sc["worst_swing_v"],
                             "swing_max": max(r["swing_v"] for r in sc["rows"]),
                             "vbp": sc["rows"][0]["vbp"],
                             "gain": min(v["gain"] for v in g.values()),
                             "nm": min(v["nm"] for v in g.values()), "sweeps": g}
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=Path("build/mux_model"))
    a = ap.parse_args(argv)
    params = load_params()
    sizes = size_all(params)
    with ThreadPoolExecutor(max_workers=4) as ex:
        sims = dict(zip(CELLS, ex.map(lambda c: simulate(c, a.work / c), CELLS)))
    a.work.mkdir(parents=True, exist_ok=True)
    (a.work / "sims.json").write_text(json.dumps(sims, indent=1))
    REPORT.write_text(report(sizes, sims, params))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
