"""Fit the mux sizer's device parameters from ngspice runs of the kit's models.

One ngspice session per corner (tt, ss; run in parallel), DC sweeps of the
geometries the library uses:
  nfet_01v8_lvt W=2 L=0.35 (pairs / select) and W=1.4 L=1 (tails), bulk at source;
  pfet_01v8 W=1 and W=0.75, L=0.15, bulk tied to the drain (our loads).
Per corner it fits, and writes to sizer/fitted_params.json with the fit ranges:
  n_steepest  subthreshold slope factor n = (dV_G/d ln I_D) / U_T, steepest 50 mV
         window of the weak-inversion sweep (|V_DS| = 0.1 V);
  n, vt_sat (nfet): slope factor and threshold of an EKV saturation fit
         (V_DS = 0.3 V, V_GS = 0.2..0.5 V, kp from the linear fit): n there is the
         subthreshold slope where the pairs work, and it is the n of the
         weak-inversion Gm ("Design of a CMOS Multiplexer with Ultra Low Power using Current Mode Logic Technology", Sec. II) and of the inversion coefficient;
  kp     mu_eff*C_ox (A/V^2) and vt (V): strong-inversion linear-region fit
         I_D = kp W/L (V_GS - V_T - V_DS/2) V_DS at |V_DS| = 0.05 V, V_T by the
         maximum-g_m tangent, kp from that slope (what eqs 4, 9, 15, 16 of "Low-Voltage MOS Current Mode Logic Multiplexer" use);
  rdsw   (pfet) R_DSW in ohm*um: intercept of R_on*W against 1/(V_SG - V_T) over
         V_SG = 1.0..1.8 V (BSIM's width-normalised source/drain resistance, eq 3);
  kp_eff, vt_eff (pfet): the same triode form, eq 4, fitted where the load really
         works at 0.5 V: chord conductance I_SD/V_SD at V_SD = 0.2 V (the swing),
         V_SG = 0.38..0.52 V (VBP 0..0.12 V), bulk on drain. Strong-inversion kp/vt
         give V_DD - |V_T| ~ 0 at 0.5 V, so eq 4 is only usable with these.
  ispec_per_sq (nfet): EKV specific current 2 n kp U_T^2 per square, for the
         inversion coefficient IC = I_D / (ispec_per_sq * W/L).

    python -m sizer.fit_devices            # fit and write fitted_params.json
"""
from __future__ import annotations

import json
import os
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice import run_ngspice

import numpy as np

HERE = Path(__file__).parent
OUT = HERE / "fitted_params.json"
CORNERS = ("tt", "ss")
TEMP_C = 27.0
UT = 1.380649e-23 * (273.15 + TEMP_C) / 1.602176634e-19  # thermal voltage, V

NFETS = {"n_pair": (2.0, 0.35), "n_pair_l05": (2.0, 0.5), "n_tail": (1.4, 1.0)}
PFETS = {"p_w1": (1.0, 0.15), "p_w075": (0.75, 0.15)}
NMOD, PMOD = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"

# fit ranges (V)
VDS_LIN = 0.05
VDS_SUB = 0.1
VDS_SAT = 0.3     # nfet saturation sweep (pair / tail drains sit at 0.1-0.4 V)
NFET_EKV_VGS = (0.2, 0.5)  # where the pair, select and tail gates work at 0.5 V
PFET_CHORD_VSD = 0.2
PFET_EFF_VSG = (0.45, 0.55)  # linearised about V_SG = V_DD (VBP = 0), the sizing point
PFET_RDSW_VSG = (1.0, 1.8)
SUB_ID_MAX = 1e-9  # A per square: weak-inversion window for n (below ~IC 0.01)


def _deck(corner: str, work: Path) -> str:
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    L = [f"* device fits {corner}", f".lib {kit} {corner}", f".temp {TEMP_C}"]
    for k, (w, l) in NFETS.items():
        L += [f"Vd_{k} d_{k} 0 {VDS_LIN}", f"Vg_{k} g_{k} 0 0",
              f"X{k} d_{k} g_{k} 0 0 {NMOD} W={w} L={l} m=1"]
    for k, (w, l) in PFETS.items():
        # source at 0, drain at -V_SD, gate at -V_SG, bulk on the drain
        L += [f"Vd_{k} d_{k} 0 {-VDS_LIN}", f"Vg_{k} g_{k} 0 0",
              f"X{k} d_{k} g_{k} 0 d_{k} {PMOD} W={w} L={l} m=1"]
    c = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for k in NFETS:
        for tag, vds in (("lin", VDS_LIN), ("sub", VDS_SUB), ("sat", VDS_SAT)):
            c += [f"alter Vd_{k} dc = {vds}", f"dc Vg_{k} 0 1.8 0.005",
                  f"wrdata {work}/{k}_{tag}.dat -i(Vd_{k})"]
        c.append(f"alter Vd_{k} dc = 0")
    for k in PFETS:
        for tag, vsd in (("lin", VDS_LIN), ("sub", VDS_SUB), ("chord", PFET_CHORD_VSD)):
            c += [f"alter Vd_{k} dc = {-vsd}", f"dc Vg_{k} 0 -1.8 -0.005",
                  f"wrdata {work}/{k}_{tag}.dat i(Vd_{k})"]
        c.append(f"alter Vd_{k} dc = 0")
    c += ["quit", ".endc", ".end"]
    return "\n".join(L + c) + "\n"


def _load(path: Path) -> tuple[np.ndarray, np.ndarray]:
    a = np.loadtxt(path, skiprows=1)
    return np.abs(a[:, 0]), np.abs(a[:, 1])


def _n_factor(vg, i, wl) -> tuple[float, list[float]]:
    """Steepest subthreshold slope over a 50 mV window with I_D/(W/L) < SUB_ID_MAX."""
    m = (i / wl < SUB_ID_MAX) & (i > 1e-14)
    v, li = vg[m], np.log(i[m])
    best, rng = None, None
    for k in range(len(v) - 10):
        s = (li[k + 10] - li[k]) / (v[k + 10] - v[k])
        if best is None or s > best:
            best, rng = s, [float(v[k]), float(v[k + 10])]
    return 1.0 / (best * UT), rng


def _lin_fit(vg, i, wl, vds) -> dict:
    """Max-g_m tangent: V_T = V_G(max gm) - I/gm - V_DS/2; kp = gm_max / (W/L V_DS)."""
    gm = np.gradient(i, vg)
    k = int(np.argmax(gm))
    vt = vg[k] - i[k] / gm[k] - vds / 2
    kp = gm[k] / (wl * vds)
    return {"kp": float(kp), "vt": float(vt), "gm_max_at_vgs": float(vg[k])}


def ekv_id(vgs, wl, kp, vt, n):
    """EKV saturation current (weak through strong inversion)."""
    return 2 * n * kp * UT ** 2 * wl * np.log1p(np.exp((vgs - vt) / (2 * n * UT))) ** 2


def _ekv_fit(vg, i, wl, kp) -> tuple[float, float, float]:
    from scipy.optimize import least_squares
    r = least_squares(lambda p: np.log(ekv_id(vg, wl, kp, p[0], p[1])) - np.log(i), x0=[0.45, 1.4],
                      bounds=([0.0, 1.0], [1.0, 3.0]))
    vt, n = r.x
    err = float(np.max(np.abs(ekv_id(vg, wl, kp, vt, n) / i - 1)))
    return float(vt), float(n), err


def fit_corner(corner: str) -> dict:
    with tempfile.TemporaryDirectory() as td:
        work = Path(td)
        (work / "fit.sp").write_text(_deck(corner, work))
        p = run_ngspice(work / "fit.sp", work)
        try:
            data = {f.stem: _load(f) for f in work.glob("*.dat")}
        except Exception as e:  # pragma: no cover
            raise RuntimeError(f"ngspice {corner} failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}") from e
    if len(data) != 3 * len(NFETS) + 3 * len(PFETS):
        raise RuntimeError(f"ngspice {corner}: only {sorted(data)}\n{p.stderr[-2000:]}")
    res: dict = {"nfet": {}, "pfet": {}}
    for k, (w, l) in NFETS.items():
        n, nr = _n_factor(*data[f"{k}_sub"], w / l)
        lf = _lin_fit(*data[f"{k}_lin"], w / l, VDS_LIN)
        vg, i = data[f"{k}_sat"]
        m = (vg >= NFET_EKV_VGS[0] - 1e-9) & (vg <= NFET_EKV_VGS[1] + 1e-9)
        # EKV in saturation, kp fixed from the linear fit: fit V_T(sat) and n over the
        # working range (log-current least squares): I = 2 n kp U_T^2 W/L ln^2(1+e^((V_GS-V_T)/(2nU_T)))
        vt_s, n_s, err = _ekv_fit(vg[m], i[m], w / l, lf["kp"])
        res["nfet"][k] = {"w": w, "l": l, "n_steepest": n, "n_steepest_fit_vgs": nr, **lf,
                          "n": n_s, "vt_sat": vt_s, "ekv_fit_vgs": list(NFET_EKV_VGS), "ekv_fit_vds": VDS_SAT,
                          "ekv_fit_max_rel_err": err, "ispec_per_sq": 2 * n_s * lf["kp"] * UT ** 2}
    for k, (w, l) in PFETS.items():
        n, nr = _n_factor(*data[f"{k}_sub"], w / l)
        vsg, i = data[f"{k}_lin"]
        lf = _lin_fit(vsg, i, w / l, VDS_LIN)
        # R_DSW: R_on*W = L/(kp (V_SG - V_T - V_SD/2)) + R_DSW
        m = (vsg >= PFET_RDSW_VSG[0]) & (vsg <= PFET_RDSW_VSG[1])
        x = 1.0 / (vsg[m] - lf["vt"] - VDS_LIN / 2)
        y = VDS_LIN / i[m] * w
        slope, icpt = np.polyfit(x, y, 1)
        # effective eq-4 triode fit where the load works
        vsg2, i2 = data[f"{k}_chord"]
        m2 = (vsg2 >= PFET_EFF_VSG[0] - 1e-9) & (vsg2 <= PFET_EFF_VSG[1] + 1e-9)
        g = i2[m2] / PFET_CHORD_VSD
        a, b = np.polyfit(vsg2[m2], g, 1)
        kp_eff, vt_eff = a / (w / l), -b / a
        resid = np.max(np.abs(np.polyval([a, b], vsg2[m2]) - g) / g)
        res["pfet"][k] = {"w": w, "l": l, "n": n, "n_fit_vsg": nr, **lf,
                          "rdsw_ohm_um": float(icpt), "rdsw_fit_vsg": list(PFET_RDSW_VSG),
                          "kp_eff": float(kp_eff), "vt_eff": float(vt_eff),
                          "eff_fit_vsg": list(PFET_EFF_VSG), "eff_fit_vsd": PFET_CHORD_VSD,
                          "eff_fit_max_rel_resid": float(resid)}
    return res


def fit_all() -> dict:
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
        per = dict(zip(CORNERS, ex.map(fit_corner, CORNERS)))
    return {"source": "sizer/fit_devices.py (ngspice, kit combined models)", "temp_c": TEMP_C,
            "ut_v": UT, "vds_lin_v": VDS_LIN, "vds_sub_v": VDS_SUB,
            "sub_id_max_per_sq_a": SUB_ID_MAX, "corners": per, "runtime_s": round(time.time() - t0, 1)}


def _round(o):
    if isinstance(o, float):
        return float(f"{o:.6g}")
    if isinstance(o, dict):
        return {k: _round(v) for k, v in o.items()}
    if isinstance(o, list):
        return [_round(v) for v in o]
    return o


def main() -> int:
    r = _round(fit_all())
    OUT.write_text(json.dumps(r, indent=1) + "\n")
    print(json.dumps(r, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
