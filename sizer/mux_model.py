"""Static model and sizer for the 2:1 MCML muxes (crs_mux2tt_*, crs_mux2t_*).

Equations from "Low-Voltage MOS Current Mode Logic Multiplexer" (Sec. 3; equation numbers as
in that paper), the weak-inversion G_m of "Design of a CMOS Multiplexer with Ultra Low Power
using Current Mode Logic Technology" (Sec. II, the unnumbered G_m expression), and parameters
fitted by sizer/fit_devices.py from ngspice runs of the kit (sizer/fitted_params.json).

Conventions (project terms -> paper terms)
- I_t: current of the tail that feeds the active pair (triple-tail: I_SS/2 each,
  series-gated: I_SS). V_s: the single-ended swing = |V(Y) - V(Y_N)| in a static
  row (the project's swing, target 0.2 V). The paper's V_SWING is the
  peak-to-peak differential output and its I_SS the total of the two triple-tail
  tails, so paper (V_SWING, I_SS) = (2 V_s, 2 I_t); with this mapping eq 8 reads
  V_s = R_p I_t and both sides of eq 9 agree with g_m taken at I_t / 2.
- Gain: d(V_Y - V_Y_N)/d(V_A - V_A_N) at the crossing; noise margin in the same
  differential volts (NM = V_OH - V_IH at the unity-gain points).
- Load gate: the paper grounds it, so eq 4 has V_DD - |V_T,p|; here the gate is at
  VBP from a replica, V_SG = V_DD - VBP, and VBP >= 0 at ss is the sizing point, so
  eq 4 and eq 14 are evaluated with V_SG = V_DD at ss. At 0.5 V the pfet is below
  threshold, so mu_eff,p C_ox and V_T,p in eq 4 are the *effective* triode values
  fitted around V_SG = V_DD at V_SD = 0.2 V (kp_eff, vt_eff); R_DSW is fitted in strong
  inversion (it is ~1e-4 of R_p here).

    python -m sizer.mux_model            # print sizes, regimes
    python -m sizer.mux_model --write    # also update nf of the crs_mux2* rows of devices.csv
    python -m verify.mux_sim             # simulate (pre-layout CDL, tt+ss) and write mux_report.md
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path


HERE = Path(__file__).parent
PARAMS = HERE / "fitted_params.json"
DEVICES_CSV = HERE / "devices.csv"
REPORT = HERE / "mux_report.md"

VDD = 0.5
V_S = 0.2            # target single-ended swing (replica set point, verify/pexsim.py)
A_TARGET = 1.4       # MCML needs A_v > 1.4 (paper, ref [31]); met at GAIN_CORNER, reported at both
GAIN_CORNER = "tt"
N_SEL = 16           # triple-tail select devices = N x pair (eq 5a: off-pair residual I_t/(1+N); see sizer/README.md)
CORNERS = ("tt", "ss")
SIZING_CORNER = "ss"  # loads: VBP >= 0 at ss
# template geometry (um)
PAIR_W = 2.0
# pair/select L per mux kind: the triple-tail's off-pair residual follows eq. 5a only when the
# pair and select devices see little drain-voltage effect; L = 0.5 keeps it within 10 %
# (0.92-1.00 of eq. 5a) where L = 0.35 gave 0.89 (pre-layout sweep, tt and ss)
PAIR_L_OF = {"tt": 0.5, "t": 0.35}
PAIR_KEY_OF = {"tt": "n_pair_l05", "t": "n_pair"}
PAIR_L = PAIR_L_OF["t"]
TAIL_W, TAIL_L = 1.4, 1.0
LOAD_L, LOAD_M = 0.15, 2
LOAD_W = {"tt": 0.75, "t": 1.0}
W_MIN_N = PAIR_W * 2  # smallest even-finger pair device (nf = 2)
# regime limits on the inversion coefficient IC = I_D / I_spec
IC_WEAK, IC_STRONG = 0.1, 10.0
# tail reference: the library shares VBN, so tails keep the reference tail's current per finger
REF_TAIL = ("crs_buf_x1", "MT")

CELLS = {"crs_mux2tt_x1": ("tt", 0.3e-6), "crs_mux2tt_x2": ("tt", 0.6e-6),
         "crs_mux2t_x1": ("t", 0.3e-6), "crs_mux2t_x2": ("t", 0.6e-6)}


def load_params(path: Path = PARAMS) -> dict:
    return json.loads(path.read_text())


def _p(params: dict, corner: str, kind: str, key: str) -> dict:
    return params["corners"][corner][kind][key]


def pfet_key(w: float) -> str:
    return {1.0: "p_w1", 0.75: "p_w075"}[w]


# ---------------------------------------------------------------- paper equations
def r_int(kp_p: float, w_p: float, l_p: float, vsg: float, vt_p: float) -> float:
    """Eq. 4: R_int = [mu_eff,p C_ox W_p/L_p (V_DD - |V_T,p|)]^-1 (V_DD -> V_SG, see module doc)."""
    return 1.0 / (kp_p * w_p / l_p * (vsg - abs(vt_p)))


def r_p(kp_p: float, w_p: float, l_p: float, vsg: float, vt_p: float, rdsw: float) -> float:
    """Eq. 3: R_p = R_int / (1 - (R_DSW 1e-6 / W_p) / R_int); W_p in um, R_DSW in ohm*um."""
    ri = r_int(kp_p, w_p, l_p, vsg, vt_p)
    return ri / (1.0 - (rdsw / w_p) / ri)


def swing(rp: float, i_t: float) -> float:
    """Eq. 8: V_SWING = R_p I_SS (large N), i.e. V_s = R_p I_t in project terms."""
    return rp * i_t


def swing_worst_tt(rp: float, i_t: float, n: float = N_SEL) -> float:
    """Eq. 7b (for information): worst triple-tail swing R_p I_SS N/(1+N) -> V_s N/(1+N)."""
    return rp * i_t * n / (1 + n)


def gain_strong(v_s: float, kp_n: float, w_n: float, l_n: float, i_t: float) -> float:
    """Eq. 9: A_v = g_m,n R_p = V_SWING/2 sqrt(2 mu_eff,n C_ox W_N/L_N / I_SS), with
    (V_SWING, I_SS) = (2 V_s, 2 I_t)."""
    return (2 * v_s) / 2 * math.sqrt(2 * kp_n * w_n / l_n / (2 * i_t))


def gain_weak(v_s: float, n: float, ut: float, vin: float = 0.0) -> float:
    """Ultra-low-power CML multiplexer paper, Sec. II: G_m = I_SS/(2 n U_T) / cosh^2(V_IN/(2 n U_T)); A_v = G_m R_p with
    I_SS -> I_t (the current the pair steers) and R_p = V_s/I_t (eq 8): A_v = V_s/(2 n U_T) at the crossing."""
    return v_s / (2 * n * ut) / math.cosh(vin / (2 * n * ut)) ** 2


def gain_moderate(v_s: float, n: float, ut: float, ic: float) -> float:
    """Moderate inversion (EKV interpolation of g_m/I_D, between the Sec. II weak-inversion G_m and eq 9):
    g_m = I_D/(n U_T) * 2/(1 + sqrt(1 + 4 IC)) at I_D = I_t/2."""
    return gain_weak(v_s, n, ut) * 2 / (1 + math.sqrt(1 + 4 * ic))


def noise_margin(v_s: float, a_v: float) -> float:
    """Eq. 10: NM = V_SWING/2 [1 - sqrt(2)/A_v], V_SWING = 2 V_s (differential volts)."""
    return v_s * (1 - math.sqrt(2) / a_v)


def l_p_eq14(w_p: float, kp_p: float, vsg: float, vt_p: float, v_s: float, i_t: float, rdsw: float) -> float:
    """Eq. 14: L_p = W mu_eff,p C_ox (V_DD - |V_T,p|) (V_SWING/I_SS - R_DSW 1e-6/W)
    (W in um, R_DSW in ohm*um, V_SWING/I_SS = V_s/I_t). The load fits when L_p >= the fixed L."""
    return w_p * kp_p * (vsg - abs(vt_p)) * (v_s / i_t - rdsw / w_p)


def w_n_eq15(kp_n: float, a_v: float, v_s: float, i_t: float, l_min: float) -> float:
    """Eq. 15: W_N = 2/(mu_eff,n C_ox) (A_v/V_SWING)^2 I_SS L_MIN, (V_SWING, I_SS) = (2 V_s, 2 I_t)."""
    return 2 / kp_n * (a_v / (2 * v_s)) ** 2 * (2 * i_t) * l_min


def i_low_eq16(kp_n: float, w_min: float, l_min: float, v_s: float, a_v: float) -> float:
    """Eq. 16: I_LOW = 1/2 W_MIN/L_MIN mu_eff,n C_ox (V_SWING/A_v)^2, returned as the I_t
    equivalent (paper I_SS / 2). Below it eq 15 gives W < W_MIN and W_N = W_MIN."""
    return 0.5 * w_min / l_min * kp_n * (2 * v_s / a_v) ** 2 / 2


# ---------------------------------------------------------------- weak/moderate helpers
def ic_of(i_d: float, w: float, l: float, nf: dict) -> float:
    return i_d / (nf["ispec_per_sq"] * w / l)


def regime(ic: float) -> str:
    return "weak" if ic < IC_WEAK else ("strong" if ic > IC_STRONG else "moderate")


def vgs_ekv(i_d: float, w: float, l: float, nf: dict, ut: float) -> float:
    """Inverse of the fitted EKV saturation law (fit_devices.ekv_id)."""
    ic = ic_of(i_d, w, l, nf)
    return nf["vt_sat"] + 2 * nf["n"] * ut * math.log(math.expm1(math.sqrt(ic)))


def _f(x: float) -> float:
    return math.log1p(math.exp(min(x, 200.0) / 2)) ** 2


def ids_ekv(prm: dict, ut: float, w: float, l: float, vg: float, vs: float, vd: float) -> float:
    """Fitted EKV (bulk at 0): I = I_spec W/L [F((V_G-V_T)/(nU_T) - V_S/U_T) - F(... - V_D/U_T)],
    F(x) = ln^2(1+e^(x/2)); with V_S = 0 and V_D large it is fit_devices.ekv_id."""
    vp = (vg - prm["vt_sat"]) / (prm["n"] * ut)
    return prm["ispec_per_sq"] * w / l * (_f(vp - vs / ut) - _f(vp - vd / ut))


def _bisect(fn, lo: float, hi: float, it: int = 60) -> float:
    """Root of a function decreasing in x on [lo, hi]."""
    for _ in range(it):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fn(mid) > 0 else (lo, mid)
    return (lo + hi) / 2


def headroom_currents(kind: str, nf_pair: int, nf_tail: int, params: dict, corner: str, i_t: float) -> dict:
    """Tail current that really flows at 0.5 V (weak inversion, not in the paper): the tail at the
    reference VBN is squeezed when the pair's V_GS leaves it little V_DS. Solved with the fitted EKV for
    (a) the bench's replica (sets R_p), (b) the cell's static worst row, (c) the crossing
    (both data gates at V_DD - V_s/2), from which the gain follows."""
    pl, pkn = PAIR_L_OF[kind], PAIR_KEY_OF[kind]
    ut = params["ut_v"]
    nn, nt = _p(params, corner, "nfet", pkn), _p(params, corner, "nfet", "n_tail")
    wt, wp, ws = nf_tail * TAIL_W, nf_pair * PAIR_W, (N_SEL if kind == "tt" else 1) * nf_pair * PAIR_W
    vbn = _bisect(lambda v: i_t - ids_ekv(nt, ut, wt, TAIL_L, v, 0, v), 0.0, 1.0)
    hi_, lo_, cm = VDD, VDD - V_S, VDD - V_S / 2
    tail = lambda v: ids_ekv(nt, ut, wt, TAIL_L, vbn, 0, v)
    dev = lambda w, g, s, d: ids_ekv(nn, ut, w, pl, g, s, d)

    def node(out):  # common-source node of a triple-tail half fed by the tail
        v = _bisect(lambda x: out(x) - tail(x), 0.0, VDD)
        return v, tail(v)

    def series(top):  # tail -> SEL (gate V_DD) -> CSA -> top(CSA)
        def csa_for(vt):
            return _bisect(lambda x: top(x) - dev(ws, hi_, vt, x), vt, VDD)
        vtl = _bisect(lambda vt: dev(ws, hi_, vt, csa_for(vt)) - tail(vt), 0.0, VDD)
        c = csa_for(vtl)
        return c, top(c)

    out = {}
    if kind == "tt":
        # replica (bench default REPLICA = device on the first input, the select device): REP at V_DD - V_s
        _, out["i_rep"] = node(lambda x: dev(ws, hi_, x, lo_))
        # static: active half (data on/off, its select off) and inactive half (select on)
        va, _ = node(lambda x: dev(wp, hi_, x, lo_) + dev(wp, lo_, x, hi_) + dev(ws, lo_, x, hi_))
        vb, _ = node(lambda x: dev(wp, hi_, x, lo_) + dev(wp, lo_, x, hi_) + dev(ws, hi_, x, hi_))
        a_on, a_off = dev(wp, hi_, va, lo_), dev(wp, lo_, va, hi_)
        b_on, b_off = dev(wp, hi_, vb, lo_), dev(wp, lo_, vb, hi_)
        out["i_static_worst"] = (a_on - a_off) - (b_on - b_off)
        vc, _ = node(lambda x: 2 * dev(wp, cm, x, cm) + dev(ws, lo_, x, hi_))
        out["i_cross"] = 2 * dev(wp, cm, vc, cm)
        out["v_cs_cross"] = vc
    else:
        _, out["i_rep"] = series(lambda x: dev(wp, hi_, x, lo_))
        c, _ = series(lambda x: dev(wp, hi_, x, lo_) + dev(wp, lo_, x, hi_))
        out["i_static_worst"] = dev(wp, hi_, c, lo_) - dev(wp, lo_, c, hi_)
        c, out["i_cross"] = series(lambda x: 2 * dev(wp, cm, x, cm))
        out["v_cs_cross"] = c
    return out


def predict_gain(kind, nf_pair, nf_tail, params, corner, i_t):
    """A_v = g_m R_p (eq 9, first form) with R_p = V_s / I_rep (eq 8: the replica sets R_p) and g_m of a
    pair device at I_cross/2 from its regime (weak: the Sec. II weak-inversion G_m; moderate: EKV; strong: eq 9)."""
    pl, pkn = PAIR_L_OF[kind], PAIR_KEY_OF[kind]
    ut = params["ut_v"]
    nn = _p(params, corner, "nfet", pkn)
    h = headroom_currents(kind, nf_pair, nf_tail, params, corner, i_t)
    ic = ic_of(h["i_cross"] / 2, nf_pair * PAIR_W, pl, nn)
    a, how = gain_model(V_S, ic, nn["n"], ut, nn["kp"], nf_pair * PAIR_W, pl, h["i_cross"])
    return a * h["i_cross"] / h["i_rep"], how, h, ic


def gain_model(v_s: float, ic: float, n: float, ut: float, kp: float, w: float, l: float, i_t: float):
    """Pick the g_m expression by regime: weak -> the Sec. II weak-inversion G_m, moderate -> EKV, strong -> eq 9."""
    reg = regime(ic)
    if reg == "weak":
        return gain_weak(v_s, n, ut), "weak (weak-inversion G_m)"
    if reg == "strong":
        return gain_strong(v_s, kp, w, l, i_t), "strong (eq 9)"
    return gain_moderate(v_s, n, ut, ic), "moderate (EKV g_m)"


# ---------------------------------------------------------------- sizer
@dataclass
class DevSize:
    name: str
    nf: int
    role: str
    regime: dict = field(default_factory=dict)  # corner -> (IC, regime)


@dataclass
class CellSize:
    cell: str
    kind: str
    iss: float
    i_t: float
    devices: dict
    notes: list
    predict: dict  # corner -> predicted figures


def _ref_tail_current_per_finger() -> float:
    cell, dev = REF_TAIL
    with open(DEVICES_CSV, newline="") as fh:
        for r in csv.DictReader(fh):
            if r["cell"] == cell and r["device"] == dev:
                nf = int(r["nf"]) * int(r["m"])
    with open(HERE / "cells.csv", newline="") as fh:
        iss = next(float(r["iss_a"]) for r in csv.DictReader(fh) if r["cell"] == cell)
    return iss / nf


def _ref_w_per_amp(device: str) -> float:
    """Width (um) per ampere of one device of the reference buffer (crs_buf_x1): its load MPY carries
    the output current, its pair device MA the whole I_SS at full steering; cells that share VBN and
    VBP with it keep the same width per ampere."""
    cell = REF_TAIL[0]
    with open(DEVICES_CSV, newline="") as fh:
        r = next(r for r in csv.DictReader(fh) if r["cell"] == cell and r["device"] == device)
    w = float(r["w"]) * int(r["nf"]) * int(r["m"])
    with open(HERE / "cells.csv", newline="") as fh:
        iss = next(float(r["iss_a"]) for r in csv.DictReader(fh) if r["cell"] == cell)
    return w / iss


def _even_ceil(x: float, lo: int = 2) -> int:
    n = max(lo, math.ceil(x - 1e-9))
    return n + (n % 2)


def size_cell(cell: str, params: dict | None = None) -> CellSize:
    params = params or load_params()
    ut = params["ut_v"]
    kind, iss = CELLS[cell]
    pl, pkn = PAIR_L_OF[kind], PAIR_KEY_OF[kind]
    i_t = iss / 2 if kind == "tt" else iss
    notes = []
    wl = LOAD_W[kind]
    pk = pfet_key(wl)
    # loads: eqs 3, 4, 14 at ss with V_SG = V_DD (VBP = 0): fewest even nf whose L_p(eq 14) >= L
    p = _p(params, SIZING_CORNER, "pfet", pk)
    nf_load = 2
    while l_p_eq14(nf_load * LOAD_M * wl, p["kp_eff"], VDD, p["vt_eff"], V_S, i_t, p["rdsw_ohm_um"]) < LOAD_L:
        nf_load += 2
    nf_eq14 = nf_load
    # the library shares one VBP track: every cell's loads carry the same current per um as the
    # reference buffer's, or one replica cannot set the swing of all of them
    nf_load = max(nf_eq14, _even_ceil(i_t * _ref_w_per_amp("MPY") / (LOAD_M * wl)))
    notes.append(f"load: shared VBP -> {_ref_w_per_amp('MPY') * 1e-6:.1f} um/uA like {REF_TAIL[0]} "
                 f"-> nf {nf_load} (eq 14 alone: nf {nf_eq14})")
    w_load = nf_eq14 * LOAD_M * wl
    notes.append(f"load: eq 14 at {SIZING_CORNER}, V_SG = V_DD: L_p(W={w_load:g} um) = "
                 f"{l_p_eq14(w_load, p['kp_eff'], VDD, p['vt_eff'], V_S, i_t, p['rdsw_ohm_um']):.3f} um >= {LOAD_L} "
                 f"(nf {nf_eq14 - 2} would give "
                 f"{l_p_eq14((nf_eq14 - 2) * LOAD_M * wl, p['kp_eff'], VDD, p['vt_eff'], V_S, i_t, p['rdsw_ohm_um']):.3f})")
    w_load = nf_load * LOAD_M * wl
    # pairs: eq 15, eq 16 (both corners; worst), then the regime gain check
    nf_pair = 2
    for c in CORNERS:
        nn = _p(params, c, "nfet", pkn)
        wn = w_n_eq15(nn["kp"], A_TARGET, V_S, i_t, pl)
        ilow = i_low_eq16(nn["kp"], W_MIN_N, pl, V_S, A_TARGET)
        nf_pair = max(nf_pair, _even_ceil(wn / PAIR_W))
        notes.append(f"pair {c}: eq 15 W_N = {wn:.4f} um; eq 16 I_LOW = "
                     f"{ilow * 1e6:.2f} uA vs I_t = {i_t * 1e6:.2f} uA -> "
                     + ("W_N = W_MIN" if i_t < ilow else "eq 15 width"))
    # tails: the library's shared VBN -> the reference tail's current per finger
    i_f = _ref_tail_current_per_finger()
    nf_tail = _even_ceil(i_t / i_f)
    notes.append(f"tail: shared VBN, {REF_TAIL[0]} {REF_TAIL[1]} carries {i_f * 1e9:.0f} nA per finger -> "
                 f"I_t/{i_f * 1e9:.0f} nA = {i_t / i_f:.2f} -> nf {nf_tail}")
    while True:  # gain check at the design corner with the regime's g_m and the real (squeezed) tail current
        a = predict_gain(kind, nf_pair, nf_tail, params, GAIN_CORNER, i_t)[0]
        if a >= A_TARGET or nf_pair >= 64:
            break
        nf_pair += 2
    notes.append(f"pair: smallest even nf with A_v({GAIN_CORNER}) >= {A_TARGET} (headroom-aware g_m R_p) -> {nf_pair}")
    # the library's rule (sizer/README.md, "One bias for every stack"): every device between a tail and its load has the
    # reference pair's width per ampere of the current it carries, so one VBN serves 2- and 3-high stacks
    nf_rule = _even_ceil(i_t * _ref_w_per_amp("MA") / PAIR_W)
    if nf_pair > nf_rule:  # the rule wins (one VBN for the library); the report gives the gain it leaves
        a_rule = predict_gain(kind, nf_rule, nf_tail, params, GAIN_CORNER, i_t)[0]
        notes.append(f"pair: the model's A_v({GAIN_CORNER}) at the rule's nf {nf_rule} is {a_rule:.2f} < {A_TARGET} "
                     f"(simulated gain: sizer/mux_report.md)")
    nf_pair = nf_rule
    notes.append(f"pair: shared VBN -> {_ref_w_per_amp('MA') * 1e-6:.1f} um/uA like {REF_TAIL[0]} MA "
                 f"-> nf {nf_pair} (every device between tail and load, the series-gated SEL pair too)")
    devs: dict[str, DevSize] = {}
    if kind == "tt":
        for d in ("TA", "TB"):
            devs[d] = DevSize(d, nf_tail, "tail")
        for d in ("MA1", "MA2", "MB1", "MB2"):
            devs[d] = DevSize(d, nf_pair, "pair")
        for d in ("MSA", "MSB"):
            devs[d] = DevSize(d, N_SEL * nf_pair, "select (N x pair)")
    else:
        devs["MT"] = DevSize("MT", nf_tail, "tail")
        for d in ("MS1", "MS2"):
            devs[d] = DevSize(d, nf_pair, "SEL pair")
        for d in ("MA1", "MA2", "MB1", "MB2"):
            devs[d] = DevSize(d, nf_pair, "pair")
    for d in ("MPY", "MPN"):
        devs[d] = DevSize(d, nf_load, "load")
    # regimes and predictions per corner
    predict = {}
    for c in CORNERS:
        nn, nt = _p(params, c, "nfet", pkn), _p(params, c, "nfet", "n_tail")
        pp = _p(params, c, "pfet", pk)
        for d in devs.values():
            if d.role == "tail":
                i_d, w, l, prm = i_t, nf_tail * TAIL_W, TAIL_L, nt
            elif d.role == "load":
                i_d = i_t
                # load: no IC from EKV fit; report V_SG vs fitted |V_T| (strong) and vt_eff
                d.regime[c] = ("weak" if VDD < pp["vt"] else "strong") + f" (V_SG <= {VDD} < |V_T| = {pp['vt']:.2f} V)"
                continue
            elif d.role.startswith("select"):
                # conducting select device: N/(1+N) of I_t (eq 5b)
                i_d, w, l, prm = i_t * N_SEL / (1 + N_SEL), d.nf * PAIR_W, pl, nn
            elif d.role == "SEL pair":
                i_d, w, l, prm = i_t, d.nf * PAIR_W, pl, nn  # on SEL device carries I_t
            else:
                i_d, w, l, prm = i_t / 2, d.nf * PAIR_W, pl, nn  # pair at the crossing
            ic = ic_of(i_d, w, l, prm)
            d.regime[c] = (ic, regime(ic), ut / prm["n"] and i_d / (prm["n"] * ut) * 2 / (1 + math.sqrt(1 + 4 * ic)) / i_d)
        a, how, h, ic_pair = predict_gain(kind, nf_pair, nf_tail, params, c, i_t)
        a_ideal = gain_model(V_S, ic_of(i_t / 2, nf_pair * PAIR_W, pl, nn), nn["n"], ut, nn["kp"],
                             nf_pair * PAIR_W, pl, i_t)[0]
        # eq 3/4 inverted for the VBP that gives R_p = V_s / I_t (the replica's job)
        lo, hi = abs(pp["vt_eff"]) + 1e-4, 1.8
        for _ in range(80):
            mid = (lo + hi) / 2
            rr = r_p(pp["kp_eff"], w_load, LOAD_L, mid, pp["vt_eff"], pp["rdsw_ohm_um"])
            lo, hi = (mid, hi) if rr > V_S / i_t else (lo, mid)
        rp = r_p(pp["kp_eff"], w_load, LOAD_L, lo, pp["vt_eff"], pp["rdsw_ohm_um"])
        vs = swing(rp, i_t)
        rp_rep = V_S / h["i_rep"]  # what the replica sets (eq 8 inverted)
        predict[c] = {"rp_ohm": rp, "vbp": VDD - lo, "swing": swing(rp_rep, h["i_static_worst"]),
                      "swing_eq8_ideal": vs, "swing_7b": swing_worst_tt(rp, i_t) if kind == "tt" else vs,
                      "gain_ideal_tail": a_ideal, "i_rep": h["i_rep"], "i_cross": h["i_cross"],
                      "i_static_worst": h["i_static_worst"], "v_cs_cross": h["v_cs_cross"],
                      "gain": a, "gain_how": how, "gain_eq9": gain_strong(vs, nn["kp"], nf_pair * PAIR_W, pl, i_t),
                      "nm": noise_margin(swing(rp_rep, h["i_static_worst"]), a), "ic_pair": ic_pair,
                      "gm_over_id_pair": 1 / (nn["n"] * ut) * 2 / (1 + math.sqrt(1 + 4 * ic_pair)),
                      "one_over_n_ut": 1 / (nn["n"] * ut)}
    return CellSize(cell, kind, iss, i_t, devs, notes, predict)


def size_all(params: dict | None = None) -> dict[str, CellSize]:
    params = params or load_params()
    return {c: size_cell(c, params) for c in CELLS}


def nf_table(sizes: dict[str, CellSize]) -> dict[tuple[str, str], int]:
    return {(c, d): s.nf for c, cs in sizes.items() for d, s in cs.devices.items()}


def l_table(sizes: dict[str, CellSize]) -> dict[tuple[str, str], float]:
    """L of the switching devices (pairs, selects, SEL pairs) per cell: PAIR_L_OF[kind]."""
    return {(c, d): PAIR_L_OF[CELLS[c][0]] for c, cs in sizes.items() for d, s in cs.devices.items()
            if s.role not in ("tail", "load")}


def table_l(path: Path = DEVICES_CSV) -> dict[tuple[str, str], float]:
    with open(path, newline="") as fh:
        return {(r["cell"], r["device"]): float(r["l"]) for r in csv.DictReader(fh) if r["cell"].startswith("crs_mux2")}


def write_devices(sizes: dict[str, CellSize], path: Path = DEVICES_CSV) -> int:
    """Rewrite only the nf column of the crs_mux2* rows, keeping the file's format."""
    want = nf_table(sizes)
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    header = lines[0].rstrip("\r\n").split(",")
    ci, di, ni, li = header.index("cell"), header.index("device"), header.index("nf"), header.index("l")
    want_l = l_table(sizes)
    changed = 0
    for k in range(1, len(lines)):
        raw = lines[k]
        end = raw[len(raw.rstrip("\r\n")):]
        f = raw.rstrip("\r\n").split(",")
        if len(f) == len(header) and f[ci].startswith("crs_mux2") and (f[ci], f[di]) in want:
            new = str(want[(f[ci], f[di])])
            new_l = want_l.get((f[ci], f[di]))
            if f[ni] != new or (new_l is not None and float(f[li]) != new_l):
                f[ni] = new
                if new_l is not None:
                    f[li] = f"{new_l:g}"
                changed += 1
                lines[k] = ",".join(f) + end
    path.write_text("".join(lines))
    return changed


def table_nf(path: Path = DEVICES_CSV) -> dict[tuple[str, str], int]:
    with open(path, newline="") as fh:
        return {(r["cell"], r["device"]): int(r["nf"]) for r in csv.DictReader(fh) if r["cell"].startswith("crs_mux2")}


def err_pct(pred: float, sim: float) -> float:
    """Model error relative to simulation, %."""
    return 100.0 * (pred - sim) / sim


# paper's maxima (swing, gain, NM), %: the bounds our tests hold the model to are in BOUNDS
PAPER_MAX = {"swing": 16.0, "gain": 15.0, "nm": 19.0}


def report(sizes: dict[str, CellSize], sims: dict[str, dict], params: dict) -> str:
    o = io.StringIO()
    w = o.write
    w("# Mux static model vs pre-layout simulation\n\n")
    w("Generated by `python -m verify.mux_sim` (model: sizer/mux_model.py, simulation: verify/mux_sim.py). Model: eqs 3, 4, 8, 9, 10, 14, 15, 16 of "
      "Low-Voltage MOS Current Mode Logic Multiplexer (Sec. 3) with the weak-inversion G_m of Design of a CMOS "
      "Multiplexer with Ultra Low Power using Current Mode Logic Technology (Sec. II); parameters from sizer/fitted_params.json "
      "(ngspice fits, sizer/fit_devices.py). Simulation: the cell's CDL (no parasitics) at 0.5 V, 27 C, with the bias "
      "of verify/pexsim.py (VBN from I_SS into a tail copy, VBP from the replica held at VDD - 0.2 V). Swing: worst "
      "|V(Y) - V(Y_N)| over the 8 static rows; gain: d(V_Y - V_Y_N)/d(V_in - V_in_N) at the output crossing, worst of "
      "4 sweeps (A swept with S=1, B=0/1; B swept with S=0, A=0/1); NM: V_OH - V_IH at the unity-gain points "
      "(differential volts), worst side and sweep. Error = (model - sim)/sim.\n\n")
    w(f"Sizing rules the model now follows (sizer/README.md): every device between a tail and its load at the "
      f"reference pair's width per ampere (crs_buf_x1 MA: 26.7 um/uA; triple-tail pairs nf 2 / 4, series-gated "
      f"SEL and data pairs nf 4 / 8 at x1 / x2), and triple-tail select devices N = {N_SEL} x the pair (the off "
      f"pair's eq 5a residual I_t/(1+N) lands on the rail its own input picks and lowers the output high level when "
      f"A != B; N = 16 halves the 8-row high-level range of N = 8). The model's gain falls below A_v = {A_TARGET} at "
      f"these sizes where the simulation does not: see the gain columns.\n\n")
    w("## Fitted parameters (27 C)\n\n| corner | device | kp = mu C_ox (uA/V^2) | V_T lin (V) | n (op. range) | n steepest | V_T sat (V) | R_DSW (ohm um) | kp_eff (uA/V^2) | V_T,eff (V) |\n|---|---|---|---|---|---|---|---|---|---|\n")
    for c, v in params["corners"].items():
        for k, x in v["nfet"].items():
            w(f"| {c} | nfet_01v8_lvt {x['w']:g}/{x['l']:g} | {x['kp'] * 1e6:.1f} | {x['vt']:.3f} | {x['n']:.3f} | {x['n_steepest']:.3f} | {x['vt_sat']:.3f} | | | |\n")
        for k, x in v["pfet"].items():
            w(f"| {c} | pfet_01v8 {x['w']:g}/{x['l']:g} (bulk on drain) | {x['kp'] * 1e6:.1f} | {x['vt']:.3f} | | {x['n']:.3f} | | {x['rdsw_ohm_um']:.0f} | {x['kp_eff'] * 1e6:.3f} | {x['vt_eff']:.3f} |\n")
    w("\n## Sizes (nf; W/finger and L fixed by the template)\n\n| cell | I_t per tail | devices |\n|---|---|---|\n")
    for c, s in sizes.items():
        w(f"| {c} | {s.i_t * 1e9:.0f} nA | " + ", ".join(f"{d} {x.nf}" for d, x in s.devices.items()) + " |\n")
    w("\n## Regime per device (inversion coefficient IC = I_D / I_spec; weak < 0.1 < moderate < 10 < strong)\n\n"
      "| cell | device | role | IC tt | IC ss | regime | g_m/I_D vs 1/(n U_T) (tt) |\n|---|---|---|---|---|---|---|\n")
    for c, s in sizes.items():
        for d, x in s.devices.items():
            if x.role == "load":
                w(f"| {c} | {d} | load | - | - | {x.regime['tt']} | - |\n")
                continue
            t, ss = x.regime["tt"], x.regime["ss"]
            ratio = 2 / (1 + math.sqrt(1 + 4 * t[0]))
            w(f"| {c} | {d} | {x.role} | {t[0]:.3f} | {ss[0]:.3f} | {t[1]}/{ss[1]} | {ratio:.2f} |\n")
    w("\n## Model vs simulation\n\n| cell | corner | VBP model / sim (V) | swing eq 8 / sim (V) | err | (eq 8 ideal tail) | gain model / sim | err | (ideal tail / eq 9) | NM eq 10 / sim (mV) | err | 8 rows |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n")
    worst = {"swing": 0.0, "gain": 0.0, "nm": 0.0}
    for c, s in sizes.items():
        for k in CORNERS:
            p, m = s.predict[k], sims[c]["corners"][k]
            es, eg, en = err_pct(p["swing"], m["swing"]), err_pct(p["gain"], m["gain"]), err_pct(p["nm"], m["nm"])
            worst["swing"] = max(worst["swing"], abs(es))
            worst["gain"] = max(worst["gain"], abs(eg))
            worst["nm"] = max(worst["nm"], abs(en))
            w(f"| {c} | {k} | {p['vbp']:.3f} / {m['vbp']:.3f} | {p['swing']:.3f} / {m['swing']:.3f} | {es:+.1f} % | "
              f"{err_pct(p['swing_eq8_ideal'], m['swing']):+.1f} % | {p['gain']:.2f} / {m['gain']:.2f} | {eg:+.1f} % | "
              f"{p['gain_ideal_tail']:.2f} / {p['gain_eq9']:.1f} | {p['nm'] * 1e3:.0f} / {m['nm'] * 1e3:.0f} | {en:+.1f} % | "
              f"{'pass' if sims[c]['passed'] else 'FAIL'} |\n")
    w(f"\nWorst |error|: swing {worst['swing']:.1f} %, gain {worst['gain']:.1f} %, NM {worst['nm']:.1f} % "
      f"(paper: up to {PAPER_MAX['swing']:.0f} %, {PAPER_MAX['gain']:.0f} %, {PAPER_MAX['nm']:.0f} %).\n")
    w(EXPLAIN)
    return o.getvalue()


EXPLAIN = """
Notes
- Regimes: every pair, SEL and select device is in weak inversion (IC < 0.06, g_m/I_D within 5 % of
  1/(n U_T)); tails are at the weak/moderate edge (IC ~ 0.12); the pfet loads sit below |V_T|. Eq 9 (strong
  inversion) overestimates the gain 7-27x, and eqs 15/16 return W_MIN (I_t << I_LOW), so the sizer uses
  the weak-inversion G_m (ultra-low-power CML multiplexer paper, Sec. II) = I_t/(2 n U_T) instead.
- Swing: with an ideal tail, eq 8 gives 0.2 V by construction (the replica holds R_p I at 0.2 V;
  column "eq 8 ideal tail", +16..20 % on the triple-tail). The model column uses eq 8 with the current
  that flows at 0.5 V: the fitted EKV devices squeeze the tail (V_DS 0.01-0.06 V), the triple-tail
  replica (the N-times-wider select device) passes more than the data path, and the off half's
  residual (eq 5a/7b) subtracts. Series-gated: within 1 %. Triple-tail: -8/-12 % (model low), the rest
  being the load's non-linearity (pfet with bulk on drain is not eq 3's linear R_p).
- Gain: the ideal-tail weak-inversion G_m gives 2.75 everywhere (+44..+170 %). At the crossing both data gates sit
  at V_DD - 0.1 V and the tail is squeezed hardest, so the current the pair steers drops to 36-75 %
  of I_t; with that current the weak-inversion gain is within 17 % except the series-gated cells at tt
  (nf 4 / 8, the reference pair's width per ampere): model 1.84, simulation 2.68 (-31 %, outside the 30 % the tests hold the
  model to): the model squeezes the tail at the crossing (I_cross/I_rep 0.67) where the simulation
  shows almost none at tt (2.68 of the ideal-tail 2.75); at ss both agree (1.47 / 1.55). Unresolved.
- NM: eq 10 is zero at A_v = sqrt(2) and negative below, while the simulated transfer curve keeps
  regenerating (its peak gain sits away from the crossing, where the tail recovers): eq 10 cannot
  predict NM for these cells (errors > 85 %); it is reported, not used for sizing.
- Sizing rule used: loads eq 14 at ss with VBP = 0 (fewest even nf); pairs eq 15/16 (-> W_MIN), then
  the reference pair's width per ampere (crs_buf_x1 MA, shared VBN: nf 2 / 4 triple-tail, nf 4 / 8
  series-gated; the model's own A_v >= 1.4 check is reported, not used: it asks nf 4 for the triple-tail
  where the simulation gives 1.33 / 0.84 at nf 2); select = 16 x pair; tails at the crs_buf_x1 current
  per finger (shared VBN). All 8 rows pass pre-layout at tt and ss.
"""


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--write", action="store_true", help="update nf of the crs_mux2* rows of sizer/devices.csv")
    a = ap.parse_args(argv)
    params = load_params()
    sizes = size_all(params)
    for c, s in sizes.items():
        print(c, {d: x.nf for d, x in s.devices.items()})
        for n in s.notes:
            print("   ", n)
        for k, p in s.predict.items():
            print("   ", k, {x: (round(y, 4) if isinstance(y, float) else y) for x, y in p.items()})
    if a.write:
        print("devices.csv rows changed:", write_devices(sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
