"""The delay model of "Low-Voltage MOS Current Mode Logic Multiplexer", eq. 26, for crs_mux2tt_x1.

The paper (Sec. 3, eq. 26): t_PD_SEL = 0.69 V_SWING (a / V_SWING^2 + b V_SWING / I_SS^2 + (c + C_L) / I_SS),
a, b, c from eqs. 27a-c over the capacitance coefficients of Tab. 4 (eqs. 20-25); design optima
eqs. 29-33 (Sec. 4, Design Cases).

    PYTHONPATH=. .venv/bin/python -m study.eq26 [WORK]     # about 35 s on 6 cores (6 sessions in parallel)

Conventions (the paper's terms, as sizer/mux_model.py maps them)
- V_SWING: the paper's swing, V_OH - V_OL of the differential output V(Y) - V(Y_N), i.e. twice the
  project's single-ended swing V_s = |V(Y) - V(Y_N)| in a static row. Measured here in the two static
  rows the SEL->Y arc passes through (A != B: the paper's worst-case V_SWING2, eq. 7b).
- I_SS: the mux's total tail current (both triple-tail tails, I_SS/2 each), measured as the cell's own
  static VPWR current (the DUT's supply source), mean of the two rows.
- So V_SWING / I_SS = V_s / I_t = R_p (eq. 8) in either convention; only `a` depends on it (x2 if the
  single-ended V_s were used).
- Units (SI): a in F*V^2/A (a * I_SS / V_SWING^2 is a capacitance), b in F*A/V (b * V_SWING / I_SS is
  a capacitance), c in F. Delays in s, PDP in J.

Model from the sizer (model_coefficients) — eq. 18's half circuit on one output rail (Y):
  2 C_db3 + 2 C_gd3 (the two data-pair devices whose drain is Y: MA2, MB2), C_gd9 + C_db9 (the load MPY),
  each by the paper's expression at the sizes of sizer/devices.csv:
  - C_gd3 = C_gdo,n W3 (eq. 20's first form);
  - C_db3 = W3 (K_jn C_jn L_dn + 2 K_jswgn C_jswgn) + 2 K_jswn C_jswn L_dn per drain strip (eq. 21).
    The kit splits the sidewall into the gate edge (cjswg) and the field edge (cjsw); the 2 W sides of a
    drain strip between two gates are gate edges, so they take cjswg, the 2 L_d ends cjsw (choice).
    nf = 2 fingers share one drain strip (S-D-S, Y in the middle: Magic's extraction has the same).
  - L_d from the rule table (rules/sky130A.csv): between two gates licon.1 + 2 licon.11 = 0.28 um,
    at a row end licon.11 + licon.1 + licon.5c = 0.285 um (the extracted AD/PD agree).
  - C_gd9 = C_gdo,p W_P + 3/4 A_bulk,max W_P L_P C_ox,p (eq. 23's first form) at the drawn W_P, L_P.
  - C_db9: the loads' bulk is tied to their drain (Y), so the paper's drain-bulk junction is shorted;
    the source (VPWR p+) to n-well (Y) junction takes its place (eq. 25's form, its strips, forward-biased
    by 0..V_s instead of reverse-biased). The n-well to substrate junction is no kit device and is left
    out (Magic's netlist has no well diode; whatever well C it extracts sits in its C lines).
  - K_j: the voltage-equivalence factor of a junction over the output's excursion (ref [32] of the
    paper, the usual K_eq = -phi^m / ((V_h - V_l)(1-m)) [(phi - V_h)^(1-m) - (phi - V_l)^(1-m)]).
  Coefficients (eqs. 27a-c, Tab. 4), at the design point (I0 = 300 nA = sizer/cells.csv iss_a,
  V0 = 2 x mux_model.V_S = 0.4 V):
  - a = 2 a_db3 + 2 a_gd3: the pair devices' width-proportional capacitance x V0^2 / I0 (Tab. 4 writes
    a_xy through eq. 15's W3 = 2 A_v^2 L/(mu C_ox) I_SS/V_SWING^2; in weak inversion eq. 15 gives W_MIN
    (sizer/mux_report.md), and the library sizes W3 per ampere instead, which at V0 is the same scaling);
  - b = 0: Tab. 4's b_gd9 comes from eq. 14's L_P proportional to V_SWING/I_SS (the regime I_SS < I_HIGH,
    W_P = W_MIN). The library's loads are the other regime (L_P = L_MIN, W_P grows with I_SS: eq. 13),
    so no capacitance of the cell follows V_SWING/I_SS. The literal b_gd9 with the sizer's fitted
    effective pfet (kp_eff, vt_eff) is reported as `b_gd9_eq14` for reference only.
  - c = 2 c_db3 + c_gd9 + c_db9 (eq. 27c prints 2 c_gd9; eq. 18 has one C_gd9 per rail: eq. 18 is used).
  - `fixed_cell`: the simulated cell keeps its sizes while I_REF is swept, so every capacitance above is
    a constant there: a = b = 0, c = the total at the design point. That is the model the simulation
    can be compared with; (a, b, c) above is the paper's form for the library's x1/x2 family.

Kit parameters the project did not have (tt, read with ngspice `showmod`, kit_parameters(work) re-reads
them; model cards in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice):
  pair nfet_01v8_lvt W=2 L=0.5: bin nlowvt_model.30 (card at line 6472; cgdo line 6552, junction lines 6559-6562):
    cgdo = 2.39289e-10 F/m, cjs = 1.21e-3 F/m^2,
    cjsws = 3.23031e-11 F/m, cjswgs = 1.79529e-10 F/m, mjs 0.42197, mjsws 0.001, mjswgs 0.8, pbs 0.7477 V,
    pbsws 0.1 V, pbswgs 0.79644 V, toxe 4.148e-9 m (epsrox 3.9).
  load pfet_01v8 W=0.75 L=0.15: bin pshort_model.40 (card at line 35847; cgdo line 35931, junction lines 35938-35941):
    cgdo = 5.24893e-11 F/m, cjs = 7.408e-4 F/m^2,
    cjsws = 9.92614e-11 F/m, cjswgs = 2.40056e-10 F/m, mjs 0.34629, mjsws 0.29781, mjswgs 0.9274,
    pbs 0.6587 V, pbsws 0.7418 V, pbswgs 1.4338 V, toxe 4.23e-9 m.
  A_bulk,max of the load: BSIM4's Abulk0 (V_gsteff = 0, V_bs = 0) = 1 + K1ox/(2 sqrt(Phi_s)) (A0 L_eff/(L_eff +
    2 sqrt(X_j X_dep)) + B0/(W_eff + B1)) with the bin's size-dependent k1, a0, b0, b1 (P = P0 + lP/L_eff +
    wP/W_eff + pP/(L_eff W_eff), binunit 2), lines 35869-35888 of models_fet.spice: see PFET_BIN; = 1.25.
  The braced card values (cgdo = {5.248925E-11/sw_func_tox_lv_ratio}, cjs = {sw_psd_nw_cj}, ...) are corner
  expressions; the numbers above are what ngspice evaluates at tt.
  C_gdl, C_f (LDD overlap and fringe) are not in the paper's C_gd and are left out (at most ~0.3 fF on Y).
Fitted device parameters (sizer/fitted_params.json, tt): only for b_gd9_eq14 (kp_eff, vt_eff, rdsw).

Simulation (simulate): the Magic-extracted crs_mux2tt_x1 (parasitic C) on the library's own bias
(testbench.bias: the extracted crs_bias fed by one ideal I_REF, VBN/VBP loaded by the other 31 gates),
tt, 0.5 V, 25 C. S toggles (ideal differential PWL, VDD <-> VDD-0.2 V, 2 ns 0-100 %, as
verify/mcml_bench.py drives it) with A = 0, B = 1 (A != B), so Y follows S; C_L to ground on Y and on Y_N.
One ngspice session per I_REF (C_L values by `alter`), sessions in parallel (testbench.deck.pmap).
t_PD = mean of the S->Y rise and fall delays at the differential crossings (both reported).

Fit (fit): eq. 26 is linear in a, b, c given each point's measured V_SWING, I_SS and C_L; least squares on
relative residuals (rows scaled by 1/t_PD; columns scaled to unit norm, they differ by ~20 decades), with
standard errors. Beside it, as diagnostics: c alone (a = b = 0, the fixed cell's form) and eq. 26 with
C_L's coefficient left free (eq. 26 fixes dt/dC_L = 0.69 V_SWING/I_SS).
"""
from __future__ import annotations

import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from rules import R
from sizer import mux_model, table
from spice import kit_lib, parse_echo, subckt_lines
from testbench.bias import TEMP_C, deck_head
from testbench.deck import cross, dut_gates, dut_line, dut_netlist, input_levels, mean, pmap, run_deck
from verify.library import library_netlist
from verify.library import library_bias
from verify.mcml_bench import T_TRANS_S
from verify.pexsim import bench, expected

ROOT = Path(__file__).resolve().parent.parent
CELL = "crs_mux2tt_x1"
CORNER = "tt"
K_DELAY = 0.69
IREF_A = (100e-9, 150e-9, 200e-9, 300e-9, 600e-9, 1000e-9)
CL_F = (0.0, 5e-15, 10e-15, 50e-15, 100e-15)
CL_OPT_F = (5e-15, 50e-15)          # loads of the optimum points (the library's 5 / 50 fF benches)
ROW = {"A": 0, "B": 1}              # A != B: Y follows S (the paper's t_PD_SEL)
T_SETTLE_TAUS = 10                  # half period = this many estimated R_p (C_int + C_L,max)
C_INT_EST_F = 25e-15                # rough internal load per rail, only for the bench's timing
SETTLED_REL = 0.01                  # the static level moves < 1 % of the swing over the last 10 % of a half period
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0
Q_E = 1.602176634e-19
K_B = 1.380649e-23

# ----------------------------------------------------------------------------- kit parameters (tt)
MODELS_FET = "libs.tech/combined/continuous/models_fet.spice"
KIT = {
    "nfet": {"bin": "nlowvt_model.30", "line": 6472, "w_um": 2.0, "l_um": 0.5,
             "cgdo": 2.39289e-10, "cj": 1.21e-3, "cjsw": 3.23031e-11, "cjswg": 1.79529e-10,
             "mj": 0.42197, "mjsw": 0.001, "mjswg": 0.8, "pb": 0.7477, "pbsw": 0.1, "pbswg": 0.79644,
             "toxe": 4.148e-9, "epsrox": 3.9},
    "pfet": {"bin": "pshort_model.40", "line": 35847, "w_um": 0.75, "l_um": 0.15,
             "cgdo": 5.24893e-11, "cj": 7.408e-4, "cjsw": 9.92614e-11, "cjswg": 2.40056e-10,
             "mj": 0.34629, "mjsw": 0.29781, "mjswg": 0.9274, "pb": 0.6587, "pbsw": 0.7418, "pbswg": 1.4338,
             "toxe": 4.23e-9, "epsrox": 3.9},
}
SHOWMOD_KEYS = {"cgdo": "cgdo", "cj": "cjs", "cjsw": "cjsws", "cjswg": "cjswgs", "mj": "mjs", "mjsw": "mjsws",
                "mjswg": "mjswgs", "pb": "pbs", "pbsw": "pbsws", "pbswg": "pbswgs", "toxe": "toxe"}
# pshort_model.40 (models_fet.spice lines 35847-35960): the raw card values A_bulk needs (binunit = 2: P = P0 +
# lP/L_eff + wP/W_eff + pP/(L_eff W_eff), lengths in m); lint/wint at tt (sw_polycd = sw_activecd = 0).
PFET_BIN = {"k1": -3.775840560048527, "lk1": 9.965044684306671e-7, "wk1": 2.676825631462133e-6,
            "pk1": -5.335207196629255e-13,
            "a0": 6.302834983750357, "la0": -9.75589721760957e-7, "wa0": -3.028870493783293e-6,
            "pa0": 5.223231274309867e-13,
            "b0": -3.206047469644445e-8, "wb0": 3.159214169417373e-14,
            "b1": -3.000932769022191e-9, "wb1": 2.957095743318883e-15,
            "xj": 1.5e-7, "ndep": 1.7e17, "phin": 0.0, "toxe": 4.23e-9, "toxm": 4.23e-9,
            "lint": -1.3994e-8, "wint": 7.3039e-9, "tnom_c": 30.0}


def kit_parameters(work: Path) -> dict:
    """Re-read the KIT values with ngspice `showmod` (tt) on one device of each size: {kind: {key: value}}."""
    work = Path(work)
    L = [f"* eq26 kit parameters", f".lib {kit_lib()} {CORNER}", f".temp {TEMP_C:g}",
         "Vd d 0 0.4", "Vg g 0 0.4", "Vp p 0 0.4", "Vh h 0 0.5", "Vq q 0 0.1",
         f"X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={KIT['nfet']['w_um']:g} l={KIT['nfet']['l_um']:g}",
         f"X2 h q p p sky130_fd_pr__pfet_01v8 w={KIT['pfet']['w_um']:g} l={KIT['pfet']['l_um']:g}",
         ".control", "op"]
    keys = " ".join(SHOWMOD_KEYS.values())
    L += [f"showmod m.x1.msky130_fd_pr__nfet_01v8_lvt : {keys}", "echo @@NEXT",
          f"showmod m.x2.msky130_fd_pr__pfet_01v8 : {keys}", "echo @@DONE", "quit", ".endc", ".end"]
    out, _ = run_deck("\n".join(L) + "\n", work, "kit_parameters")
    if "@@DONE" not in out:
        raise RuntimeError(f"showmod run failed; see {work}/kit_parameters.log")
    res = {"nfet": {}, "pfet": {}}
    kind = "nfet"
    inv = {v: k for k, v in SHOWMOD_KEYS.items()}
    for line in out.splitlines():
        t = line.split()
        if t[:1] == ["@@NEXT"]:
            kind = "pfet"
        elif len(t) == 2 and t[0] in inv:
            res[kind][inv[t[0]]] = float(t[1])
        elif len(t) == 2 and t[0] == "model":
            res[kind]["bin"] = t[1].split(":")[-1]
    return res


def c_ox(kind: str) -> float:
    """Gate oxide capacitance per area, F/m^2: epsrox eps0 / toxe."""
    k = KIT[kind]
    return k["epsrox"] * EPS0 / k["toxe"]


def a_bulk_max(w_um: float = KIT["pfet"]["w_um"], l_um: float = KIT["pfet"]["l_um"], p: dict = PFET_BIN) -> float:
    """BSIM4 Abulk0 (V_gsteff = 0, V_bs = 0; the largest A_bulk) of the load's bin, see module doc."""
    leff = l_um * 1e-6 - 2 * p["lint"]
    weff = w_um * 1e-6 - 2 * p["wint"]

    def binned(n):
        return (p[n] + p.get("l" + n, 0.0) / leff + p.get("w" + n, 0.0) / weff
                + p.get("p" + n, 0.0) / (leff * weff))

    tnom = p["tnom_c"] + 273.15
    vtm0 = K_B * tnom / Q_E
    eg0 = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    ni = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - eg0 / (2 * vtm0))      # cm^-3
    phis = 0.4 + vtm0 * math.log(p["ndep"] / ni) + p["phin"]
    xdep = math.sqrt(2 * EPS_SI * phis / (Q_E * p["ndep"] * 1e6))
    k1ox = binned("k1") * p["toxe"] / p["toxm"]
    t5 = leff / (leff + 2 * math.sqrt(p["xj"] * xdep))
    return 1 + k1ox / (2 * math.sqrt(phis)) * (binned("a0") * t5 + binned("b0") / (weff + binned("b1")))


def k_eq(m: float, phi: float, v_lo: float, v_hi: float) -> float:
    """Voltage-equivalence factor of a junction whose forward voltage moves between v_lo and v_hi (V)."""
    if abs(v_hi - v_lo) < 1e-12:
        return (1 - v_lo / phi) ** (-m)
    return (-phi ** m / ((v_hi - v_lo) * (1 - m))
            * ((phi - v_hi) ** (1 - m) - (phi - v_lo) ** (1 - m)))


def _strips(nf: int, drain_in_middle: bool) -> tuple[int, int]:
    """(internal, end) diffusion strips of one terminal of an nf-finger device (S-D-S-...-S layout)."""
    if nf % 2:
        raise ValueError("odd nf: not the library's layout")
    return (nf // 2, 0) if drain_in_middle else (nf // 2 - 1, 2)


def junction_c(kind: str, w_um: float, strips: tuple[int, int], v_lo: float, v_hi: float) -> dict:
    """Eq. 21/25's C = W (K_j C_j L_d + 2 K_jswg C_jswg) + 2 K_jsw C_jsw L_d, summed over the strips, F.

    Returns the width-proportional part (area + gate edges), the field-edge part and both K factors."""
    k = KIT[kind]
    ld_int = R("licon.1") + 2 * R("licon.11")
    ld_end = R("licon.11") + R("licon.1") + R("licon.5c")
    kj = k_eq(k["mj"], k["pb"], v_lo, v_hi)
    kswg = k_eq(k["mjswg"], k["pbswg"], v_lo, v_hi)
    ksw = k_eq(k["mjsw"], k["pbsw"], v_lo, v_hi)
    n_int, n_end = strips
    w = w_um * 1e-6
    width_part, edge_part = 0.0, 0.0
    for n, ld_um in ((n_int, ld_int), (n_end, ld_end)):
        ld = ld_um * 1e-6
        width_part += n * w * (kj * k["cj"] * ld + 2 * kswg * k["cjswg"])
        edge_part += n * 2 * ksw * k["cjsw"] * ld
    return {"width_part_f": width_part, "edge_part_f": edge_part, "k_j": kj, "k_jswg": kswg, "k_jsw": ksw,
            "l_d_um": {"internal": ld_int, "end": ld_end}}


def model_coefficients() -> dict:
    """a, b, c of eq. 26 for crs_mux2tt_x1 from sizer/devices.csv, the kit (KIT) and the sizer's fit (module doc)."""
    params = mux_model.load_params()
    spec = table.cell(CELL)
    vdd = spec.vdd_v
    v_s = mux_model.V_S
    i0, v0 = spec.iss_a, 2 * v_s
    devs = {d.name: d for d in table.devices(CELL)}
    out_rail = "Y"
    pair = [d for d in devs.values() if d.d == out_rail and d.g not in ("VBP",) and "nfet" in d.model]
    load = next(d for d in devs.values() if d.d == out_rail and "pfet" in d.model)
    if len(pair) != 2 or any(d.nf * d.m != pair[0].nf * pair[0].m or d.w != pair[0].w for d in pair):
        raise ValueError(f"{CELL}: expected two equal data-pair devices on {out_rail}, got {[d.name for d in pair]}")
    p3 = pair[0]
    w3 = p3.total_w
    # nfet drain on Y: reverse-biased between VDD - V_s and VDD
    cdb3 = junction_c("nfet", p3.w, tuple(p3.m * s for s in _strips(p3.nf, True)), -vdd, -(vdd - v_s))
    cgd3 = KIT["nfet"]["cgdo"] * w3 * 1e-6
    # load: channel and overlap to its gate, source (VPWR) strips on its n-well (= Y), forward 0..V_s
    wp, lp = load.total_w, load.l
    abulk = a_bulk_max(load.w, load.l)
    cgd9_ov = KIT["pfet"]["cgdo"] * wp * 1e-6
    cgd9_ch = 0.75 * abulk * wp * 1e-6 * lp * 1e-6 * c_ox("pfet")
    src = tuple(load.m * s for s in _strips(load.nf, False))  # VPWR strips: the ends of every copy + internal
    cdb9 = junction_c("pfet", load.w, src, 0.0, v_s)
    caps = {"C_gd3": cgd3, "C_db3": cdb3["width_part_f"] + cdb3["edge_part_f"],
            "C_gd9": cgd9_ov + cgd9_ch, "C_gd9_overlap": cgd9_ov, "C_gd9_channel": cgd9_ch,
            "C_db9": cdb9["width_part_f"] + cdb9["edge_part_f"]}
    a_db3 = cdb3["width_part_f"] * v0 ** 2 / i0
    a_gd3 = cgd3 * v0 ** 2 / i0
    c_db3 = cdb3["edge_part_f"]
    a = 2 * a_db3 + 2 * a_gd3
    c = 2 * c_db3 + caps["C_gd9"] + caps["C_db9"]
    total = 2 * caps["C_db3"] + 2 * cgd3 + caps["C_gd9"] + caps["C_db9"]
    # Tab. 4's b_gd9 (eq. 14's L_P) with the sizer's effective pfet, for reference only
    pp = params["corners"][CORNER]["pfet"][mux_model.pfet_key(load.w)]
    i_t = i0 / 2
    lp14 = mux_model.l_p_eq14(wp, pp["kp_eff"], vdd, pp["vt_eff"], v_s, i_t, pp["rdsw_ohm_um"])
    b14 = 0.75 * abulk * pp["kp_eff"] * c_ox("pfet") * (wp * 1e-6) ** 2 * (vdd - abs(pp["vt_eff"]))
    return {
        "cell": CELL, "a": a, "b": 0.0, "c": c,
        "units": {"a": "F*V^2/A", "b": "F*A/V", "c": "F"},
        "design_point": {"i_ss_a": i0, "v_swing_v": v0, "vdd_v": vdd,
                         "note": "I0 = sizer/cells.csv iss_a; V0 = 2 x sizer.mux_model.V_S (paper's differential swing)"},
        "terms": {"a_db3": a_db3, "a_gd3": a_gd3, "c_db3": c_db3, "c_gd9": caps["C_gd9"], "c_db9": caps["C_db9"],
                  "b_gd9": 0.0},
        "capacitances_f": caps, "c_total_f": total,
        "fixed_cell": {"a": 0.0, "b": 0.0, "c": total,
                       "note": "the simulated cell keeps its sizes: every capacitance is constant in the sweep"},
        "devices": {"pair_on_Y": [d.name for d in pair], "w3_um": w3, "l3_um": p3.l, "load": load.name,
                    "w_p_um": wp, "l_p_um": lp, "a_bulk_max": abulk, "c_ox_p_f_m2": c_ox("pfet"),
                    "k_factors": {"nfet_drain": {k: cdb3[k] for k in ("k_j", "k_jswg", "k_jsw")},
                                  "pfet_source_on_well": {k: cdb9[k] for k in ("k_j", "k_jswg", "k_jsw")}},
                    "l_d_um": cdb3["l_d_um"]},
        "b_gd9_eq14": {"b": b14, "as_capacitance_at_design_point_f": b14 * v0 / i0,
                       "l_p_eq14_um": lp14,
                       "note": "Tab. 4's b_gd9 = 3/4 A_bulk mu_p C_ox^2 W_P^2 (V_DD - |V_T,p|) with the sizer's "
                               "kp_eff, vt_eff (tt) and the library's W_P: it assumes L_P from eq. 14 "
                               f"({lp14:.3f} um here) where the library draws {lp} um; not used"},
        "kit": {k: {kk: vv for kk, vv in v.items()} for k, v in KIT.items()},
        "kit_source": f"$PDK_ROOT/sky130A/{MODELS_FET} (values at tt as ngspice's showmod reports them)",
        "not_in_model": ["wiring (Magic's extracted C on Y)", "n-well to substrate junction of the loads",
                         "gate-bulk capacitance of the loads (bulk on Y) beyond the 3/4 A_bulk channel term",
                         "the select devices' common-source nodes (CSA/CSB, charged by the tails when S moves)",
                         "C_gdl / C_f (LDD overlap, fringe)"],
    }


# ----------------------------------------------------------------------------- model
def t_pd(a: float, b: float, c: float, v: float, i: float, cl: float) -> float:
    """Eq. 26."""
    return K_DELAY * v * (a / v ** 2 + b * v / i ** 2 + (c + cl) / i)


def optimum(a: float, b: float, c: float, v: float, cl: float, vdd: float) -> dict:
    """Eqs. 29, 30, 32, 33 (with eq. 26's asymptote 0.69 a / V); None where the equation has no real value."""
    r = {"v_swing_v": v, "cl_f": cl, "t_pd_asymptote_s": K_DELAY * a / v if a > 0 else None}
    notes = []
    if a > 0 and c + cl > 0 and 1 + 4 * a * b / ((c + cl) ** 2 * v) >= 0:
        r["i_ss_hs_a"] = (c + cl) / (2 * a) * v ** 2 * (1 + math.sqrt(1 + 4 * a * b / ((c + cl) ** 2 * v)))
    else:
        r["i_ss_hs_a"] = None
        notes.append("eq. 29 needs a > 0 (and c + C_L > 0)")
    r["t_pd_min_s"] = 2 * K_DELAY * a / v if a > 0 else None
    if a > 0 and b >= 0:
        r["i_ss_pdp_a"] = math.sqrt(b / a) * v ** 1.5
        r["pdp_min_j"] = K_DELAY * vdd * v * (2 * math.sqrt(a * b) / math.sqrt(v) + c + cl)
    else:
        r["i_ss_pdp_a"] = r["pdp_min_j"] = None
        notes.append("eqs. 32/33 need a > 0 and b >= 0")
    if r["i_ss_hs_a"] is not None:
        r["t_pd_at_i_ss_hs_s"] = t_pd(a, b, c, v, r["i_ss_hs_a"], cl)
    r["notes"] = notes
    return r


# ----------------------------------------------------------------------------- simulation
def extract(work: Path, build: Path = ROOT / "build") -> Path:
    """The Magic-extracted crs_mux2tt_x1 (parasitic C), built from its layout script if missing or stale.

    The library's shared extraction (verify.library.library_netlist, locked): a clean checkout needs
    no `make` first, and parallel runs share one extraction. `work` is unused (kept for callers)."""
    return library_netlist(CELL, build)


def _timing(i_ref: float, cl_max: float) -> dict:
    rp = mux_model.V_S / (i_ref / 2)                 # R_p of a tail of I_REF/2 at the replica's swing
    half = T_SETTLE_TAUS * rp * (C_INT_EST_F + cl_max)
    half = max(half, 200e-9)
    e1 = 0.3 * half
    return {"half_s": half, "e1_s": e1, "e2_s": e1 + half, "stop_s": e1 + 2 * half,
            "step_s": half / 2000, "max_step_s": half / 400}


def delay_deck(netlist: Path, bias, i_ref: float, cl_values, wdir: Path, *, timing: dict | None = None,
               t_trans_s: float = T_TRANS_S, extra_vectors: tuple[str, ...] = ()) -> tuple[str, dict]:
    """One session: the DUT at one I_REF, one transient per C_L (alter CY / CYN).

    timing: the select edges and steps (_timing's keys) instead of the ones made from I_REF and C_L;
    extra_vectors: more ngspice vectors after the standard ones in each wrdata file."""
    b = bench(CELL)
    vdd = table.cell(CELL).vdd_v
    hi, lo = input_levels(vdd)
    tm = timing or _timing(i_ref, max(cl_values))
    e1, e2, tr = tm["e1_s"], tm["e2_s"], t_trans_s
    (s, sn), (a, an), (bb, bn) = b.INPUTS
    L = deck_head(f"eq26 {CELL} SEL->Y at I_REF {i_ref * 1e9:g} nA, {CORNER}", CORNER, [netlist], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(CELL), i_ref_a=i_ref)
    L += [f"V{s} {s} 0 PWL(0 {lo} {e1:.6g} {lo} {e1 + tr:.6g} {hi} {e2:.6g} {hi} {e2 + tr:.6g} {lo})",
          f"V{sn} {sn} 0 PWL(0 {hi} {e1:.6g} {hi} {e1 + tr:.6g} {lo} {e2:.6g} {lo} {e2 + tr:.6g} {hi})"]
    for (t, c), bit in (((a, an), ROW["A"]), ((bb, bn), ROW["B"])):
        L += [f"V{t} {t} 0 {hi if bit else lo}", f"V{c} {c} 0 {lo if bit else hi}"]
    y, yn = b.OUTPUTS[0]
    L += [f"VDUT VPWR_DUT 0 {vdd}", dut_line(CELL, netlist),
          f"CY {y} 0 1e-18", f"CYN {yn} 0 1e-18"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, cl in enumerate(cl_values):
        cv = max(cl, 1e-18)  # 1 aF stands for 0 F
        wr = Path(wdir).resolve() / f"cl{k}.dat"
        L += [f"alter CY = {cv:.6g}", f"alter CYN = {cv:.6g}",
              f"tran {tm['step_s']:.4g} {tm['stop_s']:.6g} 0 {tm['max_step_s']:.4g}",
              f"wrdata {wr} v({s}) v({sn}) v({y}) v({yn}) i(VDUT) v(VBN) v(VBP)" + "".join(f" {v}" for v in extra_vectors),
              f"echo @@CL {k}", "destroy all"]
    L += ["echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", tm


def measure(t, vs, vsn, vy, vyn, idut, vbn, vbp, tm: dict, y_after_rise: int, y_after_fall: int) -> dict:
    """Delays (S->Y at the differential crossings), static swing and current of both rows, checks."""
    din, dout, isup = vs - vsn, vy - vyn, -idut
    e1, e2, half = tm["e1_s"], tm["e2_s"], tm["half_s"]
    d = {}
    for ev, s_rises, y_new in ((e1, True, y_after_rise), (e2, False, y_after_fall)):
        tin = cross(t, din, ev - 1e-12, s_rises)
        tout = cross(t, dout, ev - 1e-12, bool(y_new))
        d["rise" if y_new else "fall"] = None if tin is None or tout is None else tout - tin
    rows = {}
    for name, ev, y in (("before_s_rise", e1, y_after_fall), ("before_s_fall", e2, y_after_rise)):
        a, z = ev - 0.1 * min(half, ev), ev - 1e-9
        lvl = mean(t, dout, a, z)
        rows[name] = {"y": y, "v_y_minus_y_n_v": lvl, "i_supply_a": mean(t, isup, a, z),
                      "drift_v": float(np.interp(z, t, dout) - np.interp(a, t, dout)),
                      "vbn_v": mean(t, vbn, a, z), "vbp_v": mean(t, vbp, a, z)}
    end = {"y": y_after_fall, "v_y_minus_y_n_v": float(dout[-1])}
    v_s = float(np.mean([abs(r["v_y_minus_y_n_v"]) for r in rows.values()]))
    stated = table.cell(CELL).swing_v
    signs = all((r["v_y_minus_y_n_v"] > 0) == bool(r["y"]) for r in list(rows.values()) + [end])
    big = all(abs(r["v_y_minus_y_n_v"]) >= 0.5 * stated for r in rows.values())
    settled = all(abs(r["drift_v"]) <= SETTLED_REL * v_s for r in rows.values())
    found = all(x is not None and x > 0 for x in d.values())
    return {"t_pd_rise_s": d.get("rise"), "t_pd_fall_s": d.get("fall"),
            "t_pd_s": (d["rise"] + d["fall"]) / 2 if found else None,
            "swing_single_ended_v": v_s, "v_swing_v": 2 * v_s,
            "i_ss_a": float(np.mean([r["i_supply_a"] for r in rows.values()])),
            "rows": rows, "switching": bool(found and signs and big), "settled": bool(settled),
            "vbn_v": float(np.mean([r["vbn_v"] for r in rows.values()])),
            "vbp_v": float(np.mean([r["vbp_v"] for r in rows.values()]))}


def simulate(work: Path, *, iss_values=IREF_A, cl_values=CL_F, build: Path = ROOT / "build",
             netlist: Path | None = None) -> list[dict]:
    """SEL->Y delay of the extracted crs_mux2tt_x1 per (I_REF, C_L): one dict a point.

    iss_values: the reference currents I_REF (A) fed into crs_bias (its VBN tails, so I_SS, follow I_REF;
    the measured I_SS is in each point); cl_values: C_L (F) on each output rail. See the module doc."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    bias = library_bias(build)
    netlist = dut_netlist(CELL, netlist or extract(work, build), bias, work)
    cl_values = [float(x) for x in cl_values]
    row_lo = (0, ROW["A"], ROW["B"])
    row_hi = (1, ROW["A"], ROW["B"])
    y_s0, y_s1 = expected(CELL, row_lo)[0], expected(CELL, row_hi)[0]
    if y_s0 == y_s1:
        raise ValueError(f"row A={ROW['A']} B={ROW['B']}: Y does not follow S")

    def one(i_ref):
        wdir = work / f"iref_{i_ref * 1e9:g}nA"
        wdir.mkdir(parents=True, exist_ok=True)
        deck, tm = delay_deck(netlist, bias, i_ref, cl_values, wdir)
        out, rt = run_deck(deck, wdir, "eq26_delay")
        done = [int(x[0]) for x in parse_echo(out, "@@CL")]
        if "@@DONE" not in out or done != list(range(len(cl_values))):
            raise RuntimeError(f"ngspice session at I_REF {i_ref:g} A failed; see {wdir}/eq26_delay.log")
        pts = []
        for k, cl in enumerate(cl_values):
            dat = np.loadtxt(wdir / f"cl{k}.dat", skiprows=1)
            cols = [dat[:, j] for j in range(dat.shape[1])]
            m = measure(*cols, tm, y_after_rise=y_s1, y_after_fall=y_s0)
            pts.append({"i_ref_a": i_ref, "cl_f": cl, **m, "timing": tm, "session_runtime_s": rt})
        return pts

    iss_values = list(iss_values)
    res = pmap(one, iss_values, workers=max(1, min(len(iss_values), len(os.sched_getaffinity(0)))))
    return [p for pts in res for p in pts]


# ----------------------------------------------------------------------------- fit
def design_matrix(points) -> tuple[np.ndarray, np.ndarray]:
    """Rows of eq. 26 linear in (a, b, c): t - 0.69 V C_L / I = a 0.69/V + b 0.69 V^2/I^2 + c 0.69 V/I."""
    v = np.array([p["v_swing_v"] for p in points], float)
    i = np.array([p["i_ss_a"] for p in points], float)
    cl = np.array([p["cl_f"] for p in points], float)
    t = np.array([p["t_pd_s"] for p in points], float)
    A = K_DELAY * np.column_stack([1 / v, v ** 2 / i ** 2, v / i])
    return A, t - K_DELAY * v * cl / i


def lstsq_scaled(M: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Least squares with every column scaled to unit norm first (eq. 26's columns differ by ~20 decades);
    returns (solution, its covariance from the residual variance)."""
    norm = np.linalg.norm(M, axis=0)
    norm[norm == 0] = 1.0
    Ms = M / norm
    sol_s, *_ = np.linalg.lstsq(Ms, y, rcond=None)
    dof = max(1, M.shape[0] - M.shape[1])
    s2 = float(np.sum((Ms @ sol_s - y) ** 2)) / dof
    cov_s = s2 * np.linalg.pinv(Ms.T @ Ms)
    return sol_s / norm, cov_s / np.outer(norm, norm)


def fit(points, coeffs: dict | None = None, *, cl_opt=CL_OPT_F, vdd: float | None = None) -> dict:
    """Least-squares a, b, c of eq. 26 (relative residuals: each row weighted by 1/t_PD) on the points'
    measured V_SWING, I_SS, C_L and t_PD; errors relative; the model-from-sizer a/b/c beside; the optima
    of eqs. 29-33 at C_L in cl_opt against the swept points. Points need v_swing_v, i_ss_a, cl_f, t_pd_s."""
    pts = [p for p in points if p.get("t_pd_s")]
    if len(pts) < 3:
        raise ValueError("fewer than 3 points with a delay")
    vdd = vdd if vdd is not None else table.cell(CELL).vdd_v
    A, y = design_matrix(pts)
    t = np.array([p["t_pd_s"] for p in pts], float)
    w = 1 / t
    sol, cov = lstsq_scaled(A * w[:, None], y * w)
    a, b, c = (float(x) for x in sol)

    def errors(a_, b_, c_):
        pred = np.array([t_pd(a_, b_, c_, p["v_swing_v"], p["i_ss_a"], p["cl_f"]) for p in pts])
        rel = (pred - t) / t
        return pred, rel

    pred, rel = errors(a, b, c)
    se = [float(math.sqrt(max(0.0, cov[k, k]))) for k in range(3)]
    # c alone (a = b = 0): the fixed-cell form, for comparison
    c_only = float(np.sum((A[:, 2] * w) * (y * w)) / np.sum((A[:, 2] * w) ** 2))
    _, rel_c = errors(0.0, 0.0, c_only)
    # diagnostic: the C_L coefficient free, t = 0.69 V (a/V^2 + b V/I^2 + (c + k C_L)/I)
    v = np.array([p["v_swing_v"] for p in pts], float)
    i = np.array([p["i_ss_a"] for p in pts], float)
    cl = np.array([p["cl_f"] for p in pts], float)
    A4 = np.column_stack([A, K_DELAY * v * cl / i])
    s4, _ = lstsq_scaled(A4 * w[:, None], t * w)
    rel4 = (A4 @ s4 - t) / t
    # the terms' shares of the fitted delay, per point
    share = np.column_stack([A[:, 0] * a, A[:, 1] * b, A[:, 2] * c, K_DELAY * v * cl / i]) / pred[:, None]
    res = {"a": a, "b": b, "c": c, "units": {"a": "F*V^2/A", "b": "F*A/V", "c": "F"},
           "error_max": float(np.max(np.abs(rel))), "error_rms": float(np.sqrt(np.mean(rel ** 2))),
           "error_mean": float(np.mean(rel)),
           "stderr": {"a": se[0], "b": se[1], "c": se[2]},
           "determined": {"a": abs(a) > 2 * se[0], "b": abs(b) > 2 * se[1], "c": abs(c) > 2 * se[2],
                          "note": "coefficient farther than 2 standard errors from 0"},
           "n_points": len(pts), "weighting": "relative (rows scaled by 1/t_PD)",
           "term_share_range": {k: [float(share[:, j].min()), float(share[:, j].max())]
                                for j, k in enumerate(("a", "b", "c", "C_L"))},
           "c_only_fit": {"c": c_only, "error_max": float(np.max(np.abs(rel_c))),
                          "error_rms": float(np.sqrt(np.mean(rel_c ** 2)))},
           "free_cl_slope_fit": {"a": float(s4[0]), "b": float(s4[1]), "c": float(s4[2]), "k_cl": float(s4[3]),
                                 "effective_delay_factor": float(K_DELAY * s4[3]),
                                 "error_max": float(np.max(np.abs(rel4))),
                                 "error_rms": float(np.sqrt(np.mean(rel4 ** 2))),
                                 "note": "diagnostic, not eq. 26: C_L's coefficient free (eq. 26 fixes it at 1, "
                                         "i.e. dt/dC_L = 0.69 V_SWING/I_SS)"},
           "points": [{"i_ss_a": p["i_ss_a"], "v_swing_v": p["v_swing_v"], "cl_f": p["cl_f"], "t_pd_s": p["t_pd_s"],
                       "t_pd_fit_s": float(pp), "error": float(e)} for p, pp, e in zip(pts, pred, rel)]}
    if coeffs:
        mod = {}
        for name, co in (("paper_form", coeffs), ("fixed_cell", coeffs.get("fixed_cell"))):
            if not co:
                continue
            _, r = errors(co["a"], co["b"], co["c"])
            mod[name] = {"a": co["a"], "b": co["b"], "c": co["c"], "error_max": float(np.max(np.abs(r))),
                         "error_rms": float(np.sqrt(np.mean(r ** 2))), "error_mean": float(np.mean(r))}
        res["model"] = mod
    res["optimum"] = {}
    for cl in cl_opt:
        sel = sorted((p for p in pts if abs(p["cl_f"] - cl) < 1e-18), key=lambda p: p["i_ss_a"])
        v = float(np.mean([p["v_swing_v"] for p in sel])) if sel else float(np.mean([p["v_swing_v"] for p in pts]))
        o = {"fit": optimum(a, b, c, v, cl, vdd)}
        if coeffs:
            o["model_paper_form"] = optimum(coeffs["a"], coeffs["b"], coeffs["c"], v, cl, vdd)
        if sel:
            pdp = [vdd * p["i_ss_a"] * p["t_pd_s"] for p in sel]
            k = int(np.argmin(pdp))
            sim = {"sweep": [{"i_ss_a": p["i_ss_a"], "t_pd_s": p["t_pd_s"], "pdp_j": q,
                              "t_pd_fit_s": t_pd(a, b, c, p["v_swing_v"], p["i_ss_a"], cl)}
                             for p, q in zip(sel, pdp)],
                   "i_ss_min_pdp_a": sel[k]["i_ss_a"], "pdp_min_j": pdp[k],
                   "min_pdp_at_sweep_edge": k in (0, len(sel) - 1),
                   "t_pd_at_largest_i_ss_s": sel[-1]["t_pd_s"], "largest_i_ss_a": sel[-1]["i_ss_a"],
                   "t_pd_ratio_over_decade": sel[0]["t_pd_s"] / sel[-1]["t_pd_s"],
                   "i_ss_ratio_over_sweep": sel[-1]["i_ss_a"] / sel[0]["i_ss_a"]}
            f = o["fit"]
            ih = f.get("i_ss_hs_a")
            lo_i, hi_i = sel[0]["i_ss_a"], sel[-1]["i_ss_a"]
            if ih is not None and lo_i <= ih <= hi_i:
                li = np.log([p["i_ss_a"] for p in sel])
                lt = np.log([p["t_pd_s"] for p in sel])
                sim["t_pd_at_i_ss_hs_s"] = float(np.exp(np.interp(math.log(ih), li, lt)))
            else:
                sim["t_pd_at_i_ss_hs_s"] = None
                sim["i_ss_hs_outside_sweep"] = ih is not None
            if f.get("t_pd_asymptote_s"):
                sim["t_pd_at_largest_i_ss_over_asymptote"] = sel[-1]["t_pd_s"] / f["t_pd_asymptote_s"]
                sim["t_pd_at_largest_i_ss_over_t_pd_min"] = sel[-1]["t_pd_s"] / f["t_pd_min_s"]
            if f.get("i_ss_pdp_a") is not None and lo_i <= f["i_ss_pdp_a"] <= hi_i:
                li = np.log([p["i_ss_a"] for p in sel])
                sim["pdp_at_i_ss_pdp_j"] = float(np.exp(np.interp(math.log(f["i_ss_pdp_a"]), li, np.log(pdp))))
            o["simulated"] = sim
        res["optimum"][f"{cl * 1e15:g}fF"] = o
    return res


def extracted_c(netlist: Path, net: str) -> float:
    """Sum of the C elements of the extracted cell that touch `net` (Magic's wiring and coupling C), F."""
    tot = 0.0
    for line in subckt_lines(netlist, CELL):
        t = line.split()
        if t and t[0][0] in "cC" and len(t) >= 4 and net in (t[1], t[2]):
            v = t[3].lower()
            scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}.get(v[-1], 1.0)
            tot += float(v.rstrip("fapn")) * scale
    return tot


# ----------------------------------------------------------------------------- all of it
def run_eq26(work: Path, *, iss_values=IREF_A, cl_values=CL_F, build: Path = ROOT / "build") -> dict:
    """Model, simulation, fit; writes work/eq26.json and returns the same dict."""
    t0 = time.time()
    work = Path(work).resolve()
    coeffs = model_coefficients()
    netlist = extract(work, build)
    pts = simulate(work, iss_values=iss_values, cl_values=cl_values, build=build, netlist=netlist)
    f = fit(pts, coeffs)
    rep = {"a": f["a"], "b": f["b"], "c": f["c"], "error_max": f["error_max"], "error_rms": f["error_rms"],
           "units": f["units"], "cell": CELL, "corner": CORNER, "temp_c": TEMP_C,
           "conventions": {"v_swing": "paper's V_SWING = 2 x |V(Y) - V(Y_N)| static (A != B rows)",
                           "i_ss": "the cell's own static VPWR current (both tails)",
                           "t_pd": "mean of S->Y rise and fall at the differential crossings",
                           "errors": "relative, (fit - sim) / sim"},
           "extracted_c_on_y_f": extracted_c(netlist, "Y"),
           "fit": f, "model": coeffs, "points": pts,
           "i_ref_a": list(iss_values), "cl_f": list(cl_values),
           "runtime_s": round(time.time() - t0, 1)}
    (work / "eq26.json").write_text(json.dumps(rep, indent=1, default=float))
    return rep


def summary(rep: dict) -> str:
    f, m = rep["fit"], rep["model"]
    L = [f"eq. 26 for {rep['cell']} ({rep['corner']}, {rep['temp_c']} C): {f['n_points']} points, {rep['runtime_s']} s",
         f"fitted: a = {f['a']:.4g} F V^2/A, b = {f['b']:.4g} F A/V, c = {f['c'] * 1e15:.3f} fF; "
         f"error max {f['error_max'] * 100:.1f} %, rms {f['error_rms'] * 100:.1f} %",
         f"  stderr a {f['stderr']['a']:.2g}, b {f['stderr']['b']:.2g}, c {f['stderr']['c'] * 1e15:.2g} fF; "
         f"term shares {json.dumps({k: [round(x, 3) for x in v] for k, v in f['term_share_range'].items()})}",
         f"c-only fit: c = {f['c_only_fit']['c'] * 1e15:.3f} fF, error max {f['c_only_fit']['error_max'] * 100:.1f} %, "
         f"rms {f['c_only_fit']['error_rms'] * 100:.1f} %",
         f"free C_L slope: k = {f['free_cl_slope_fit']['k_cl']:.3f} (delay factor {f['free_cl_slope_fit']['effective_delay_factor']:.3f}), "
         f"a = {f['free_cl_slope_fit']['a']:.3g}, b = {f['free_cl_slope_fit']['b']:.3g}, c = {f['free_cl_slope_fit']['c'] * 1e15:.2f} fF, "
         f"error max {f['free_cl_slope_fit']['error_max'] * 100:.1f} %, rms {f['free_cl_slope_fit']['error_rms'] * 100:.1f} %",
         f"extracted C touching Y (wiring, coupling): {rep['extracted_c_on_y_f'] * 1e15:.2f} fF",
         f"sizer model (paper form): a = {m['a']:.4g}, b = {m['b']:.4g}, c = {m['c'] * 1e15:.3f} fF; "
         f"fixed cell: c = {m['fixed_cell']['c'] * 1e15:.3f} fF"]
    for k, v in f.get("model", {}).items():
        L.append(f"  model {k}: error max {v['error_max'] * 100:.1f} %, rms {v['error_rms'] * 100:.1f} %, mean {v['error_mean'] * 100:+.1f} %")
    L.append("I_SS (nA) / C_L (fF) / V_SWING (V) / t_PD sim (ns) / fit (ns) / err")
    for p in f["points"]:
        L.append(f"  {p['i_ss_a'] * 1e9:7.1f} {p['cl_f'] * 1e15:5.0f} {p['v_swing_v']:.3f} {p['t_pd_s'] * 1e9:8.2f} "
                 f"{p['t_pd_fit_s'] * 1e9:8.2f} {p['error'] * 100:+6.1f} %")
    for k, o in f["optimum"].items():
        L.append(f"C_L {k}: fit {json.dumps({x: y for x, y in o['fit'].items() if x != 'notes'}, default=float)} "
                 f"{o['fit']['notes']}")
        if "simulated" in o:
            s = o["simulated"]
            L.append(f"   sim: min PDP {s['pdp_min_j'] * 1e15:.3f} fJ at I_SS {s['i_ss_min_pdp_a'] * 1e9:.0f} nA "
                     f"(edge: {s['min_pdp_at_sweep_edge']}); t_PD at largest I_SS {s['t_pd_at_largest_i_ss_s'] * 1e9:.2f} ns")
    return "\n".join(L)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    work = Path(argv[0]) if argv else ROOT / "build" / "study" / "eq26"
    rep = run_eq26(work)
    print(summary(rep))
    return 0


if __name__ == "__main__":
    sys.exit(main())
