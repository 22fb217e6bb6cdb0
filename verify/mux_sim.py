"""Pre-layout simulation of the 2:1 muxes for the mux sizer's report (sizer/mux_model.py has
the model; simulating needs the CDL writer and the pexsim bench, which sit above sizer/).
On the ideal replica bias the paper's equations assume (pexsim.replica_*): a model-vs-simulation
comparison, never a sign-off condition.

    python -m verify.mux_sim [--work build/mux_model]   # simulate (CDL, tt+ss), write sizer/mux_report.md
    python -m verify.mux_sim --downstream MUX_NETLIST AND2_NETLIST   # the mux's leak seen by the next gate

--downstream: a crs_and2_x1 whose A/A_N and B/B_N are two crs_mux2tt_x1 outputs (S shared, A1 B1 A2 B2
free: 32 states), everything on the library's bias (testbench.bias: extracted crs_bias, I_REF, the
block's load), tt and ss: the muxes' output high level range and the and2's static-current spread.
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
from sizer import table
from spice import parse_echo, run_ngspice
from testbench.bias import LibraryBias, deck_head, instance_line
from testbench.deck import dut_gates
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


def simulate(cell: str, work: Path, jobs: int = 2) -> dict:
    """Pre-layout (CDL) runs at tt and ss: the pexsim static bench (swing, all 8 rows) and
    the differential DC sweeps (gain at the crossing, noise margin from the unity-gain points)."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    path = cdl.write_cdl(cell, work)

    def one(corner):
        d = work / f"gain_{corner}"
        d.mkdir(exist_ok=True)
        sp, cfgs = gain_deck(cell, path, corner, d)
        run_ngspice(sp, d)
        res = {}
        for t in cfgs:
            a = np.loadtxt(d / f"{t}.dat", skiprows=1)
            res[t] = analyse(a[:, 0], a[:, 1] - a[:, 2])
            res[t]["vbp"] = float(a[len(a) // 2, 3])
        return corner, res

    with ThreadPoolExecutor(max_workers=jobs) as ex:  # one ngspice session per job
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


DS_MUX, DS_GATE = "crs_mux2tt_x1", "crs_and2_x1"
DS_INPUTS = ("S", "A1", "B1", "A2", "B2")


def downstream_deck(mux: Path, gate: Path, corner: str, bias: LibraryBias) -> tuple[str, list[tuple[int, ...]]]:
    vdd = table.cell(DS_GATE).vdd_v
    lo = vdd - V_S
    L = deck_head(f"{DS_GATE} driven by two {DS_MUX}, {corner}", corner, [mux, gate], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(DS_MUX, 2) + dut_gates(DS_GATE))
    for k, (y, yn) in ((1, ("A", "A_N")), (2, ("B", "B_N"))):
        L += [f"VM{k} VPWR_M{k} 0 {vdd}",
              instance_line(mux, DS_MUX, f"Xm{k}", vpwr=f"VPWR_M{k}",
                            rename={"S": "S", "S_N": "S_N", "A": f"A{k}", "A_N": f"A{k}_N", "B": f"B{k}",
                                    "B_N": f"B{k}_N", "Y": y, "Y_N": yn})]
    L += [f"VG VPWR_G 0 {vdd}", instance_line(gate, DS_GATE, "Xg", vpwr="VPWR_G")]
    L += [x for t in DS_INPUTS for x in (f"V{t} {t} 0 {vdd}", f"V{t}_N {t}_N 0 {lo}")]
    rows = [tuple((k >> (len(DS_INPUTS) - 1 - j)) & 1 for j in range(len(DS_INPUTS))) for k in range(2 ** len(DS_INPUTS))]
    ctl = [".control", "set noaskquit", "option numdgt=9"]
    for k, row in enumerate(rows):
        for t, b in zip(DS_INPUTS, row):
            ctl += [f"alter V{t} dc = {vdd if b else lo}", f"alter V{t}_N dc = {lo if b else vdd}"]
        ctl += ["op", f"echo @@R {k} $&v(A) $&v(A_N) $&v(B) $&v(B_N) $&i(VG) $&i(VM1) $&i(VM2)"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n", rows


def downstream(mux: Path, gate: Path, work: Path, bias: LibraryBias, corners=CORNERS) -> dict:
    """Output high level of two muxes and the static current of the gate they drive, every state."""
    work = Path(work).resolve()
    out = {"mux": str(mux), "gate": str(gate), "inputs": list(DS_INPUTS), "corners": {}}
    for c in corners:
        d = work / c
        d.mkdir(parents=True, exist_ok=True)
        text, rows = downstream_deck(Path(mux), Path(gate), c, bias)
        sp = d / "downstream.sp"
        sp.write_text(text)
        got = parse_echo(run_ngspice(sp, d).stdout, "@@R")
        if len(got) != len(rows):
            raise RuntimeError(f"downstream {c}: {len(got)} of {len(rows)} states; see {d}")
        v = [[float(x) for x in g[1:]] for g in got]
        hi = [max(r[0], r[1]) for r in v] + [max(r[2], r[3]) for r in v]
        ig = [-r[4] for r in v]
        im = [-r[5] for r in v]
        out["corners"][c] = {"mux_high_min_v": min(hi), "mux_high_max_v": max(hi), "mux_high_range_v": max(hi) - min(hi),
                             "mux_swing_min_v": min(min(abs(r[0] - r[1]), abs(r[2] - r[3])) for r in v),
                             "gate_i_mean_a": float(np.mean(ig)), "gate_spread_rel": pexsim.spread(ig),
                             "mux_spread_rel": pexsim.spread(im)}
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=Path("build/mux_model"))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice sessions at once (default 2)")
    ap.add_argument("--downstream", nargs=2, type=Path, metavar=("MUX_NETLIST", "AND2_NETLIST"))
    a = ap.parse_args(argv)
    if a.downstream:
        from verify.library import library_bias
        for p in a.downstream:
            if not p.is_file():
                raise SystemExit(f"error: no netlist {p}")
        r = downstream(*a.downstream, a.work / "downstream", library_bias())
        print(json.dumps(r, indent=1))
        return 0
    params = load_params()
    sizes = size_all(params)
    sims = {c: simulate(c, a.work / c, a.jobs) for c in CELLS}
    a.work.mkdir(parents=True, exist_ok=True)
    (a.work / "sims.json").write_text(json.dumps(sims, indent=1))
    REPORT.write_text(report(sizes, sims, params))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
