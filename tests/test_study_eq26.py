"""study/eq26.py: the delay model of "Low-Voltage MOS Current Mode Logic Multiplexer", eq. 26, for crs_mux2tt_x1.

- fit() recovers a, b, c from points made by eq. 26 itself, and the optimum points follow
  eqs. 28-33 (checked against their definitions, not against the same formulas);
- the kit parameters the model takes (KIT) are what ngspice reads from the kit at tt;
- one real run: the extracted mux on the library's bias, I_REF over a decade x C_L 0..100 fF.

Bound on the fitted eq. 26 (relative rms error over every point): RMS_BOUND = 15 %. The paper gives
no number for its delay model ("close agreement", Fig. 5); its own model-vs-SPICE errors for the same
mux are up to 16 % (swing), 15 % (gain), 19 % (noise margin) (sizer.mux_model.PAPER_MAX). A delay model
in "close agreement" should do no worse than the best of those, so the rms must stay under 15 %
(measured: 12.6 %; the worst single point, 29 % at 100 fF and the largest I_SS, is reported, not bounded:
eq. 26 fixes dt/dC_L at 0.69 V_SWING/I_SS and the weak-inversion load gives ~0.9: see the study's report).
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np

from sizer import mux_model
from study import eq26

RMS_BOUND = 0.15
assert RMS_BOUND <= min(mux_model.PAPER_MAX.values()) / 100


def _synthetic(a, b, c):
    pts = []
    for k, i in enumerate(np.geomspace(1e-7, 1.3e-6, 6)):
        v = 0.34 + 0.018 * k  # the swing drifts with I_SS as in the real sweep
        for cl in eq26.CL_F:
            pts.append({"i_ss_a": float(i), "v_swing_v": v, "cl_f": cl, "t_pd_s": eq26.t_pd(a, b, c, v, i, cl)})
    return pts


def test_fit_recovers_known_coefficients():
    a, b, c = 5e-10, 2e-21, 20e-15
    res = eq26.fit(_synthetic(a, b, c), eq26.model_coefficients())
    assert math.isclose(res["a"], a, rel_tol=1e-6)
    assert math.isclose(res["b"], b, rel_tol=1e-6)
    assert math.isclose(res["c"], c, rel_tol=1e-6)
    assert res["error_max"] < 1e-9 and res["error_rms"] < 1e-9
    assert res["n_points"] == 30
    assert math.isclose(res["free_cl_slope_fit"]["k_cl"], 1.0, rel_tol=1e-6)
    assert set(res["model"]) == {"paper_form", "fixed_cell"}
    # a wrong model is seen as one: the same points with every delay 20 % longer fit exactly
    # (eq. 26 is linear in a, b, c, C_L is not), but a C_L slope off by 30 % does not
    bad = [{**p, "t_pd_s": p["t_pd_s"] + 0.3 * eq26.K_DELAY * p["v_swing_v"] * p["cl_f"] / p["i_ss_a"]}
           for p in _synthetic(a, b, c)]
    assert eq26.fit(bad)["error_rms"] > 0.02


def test_optimum_points_follow_their_definitions():
    a, b, c, v, vdd = 5e-10, 2e-21, 20e-15, 0.37, 0.5
    for cl in (5e-15, 50e-15):
        o = eq26.optimum(a, b, c, v, cl, vdd)
        i_hs = o["i_ss_hs_a"]
        # eq. 29 is eq. 28 taken with the equality sign
        assert math.isclose(a / v ** 2, b * v / i_hs ** 2 + (c + cl) / i_hs, rel_tol=1e-9)
        # eq. 30: the delay there is twice the I_SS -> infinity asymptote 0.69 a / V
        assert math.isclose(o["t_pd_min_s"], eq26.t_pd(a, b, c, v, i_hs, cl), rel_tol=1e-9)
        assert math.isclose(o["t_pd_min_s"], 2 * o["t_pd_asymptote_s"], rel_tol=1e-12)
        # eqs. 31-33: the minimum of V_DD I_SS t_PD over I_SS
        grid = np.geomspace(1e-9, 1e-3, 200001)
        pdp = vdd * grid * np.array([eq26.t_pd(a, b, c, v, i, cl) for i in grid])
        k = int(np.argmin(pdp))
        assert math.isclose(o["i_ss_pdp_a"], grid[k], rel_tol=1e-3)
        assert math.isclose(o["pdp_min_j"], pdp[k], rel_tol=1e-9)
    # no real optimum without a > 0
    o = eq26.optimum(0.0, 0.0, c, v, 5e-15, vdd)
    assert o["i_ss_hs_a"] is None and o["t_pd_min_s"] is None and o["i_ss_pdp_a"] is None and o["notes"]


def test_model_coefficients_from_the_sizer():
    m = eq26.model_coefficients()
    i0, v0 = m["design_point"]["i_ss_a"], m["design_point"]["v_swing_v"]
    assert m["a"] > 0 and m["b"] == 0 and m["c"] > 0
    # the paper's form and the fixed cell agree at the design point
    assert math.isclose(m["a"] * i0 / v0 ** 2 + m["c"], m["fixed_cell"]["c"], rel_tol=1e-12)
    assert math.isclose(m["c_total_f"], m["fixed_cell"]["c"], rel_tol=1e-12)
    assert 1.0 < m["devices"]["a_bulk_max"] < 2.0
    assert m["devices"]["w3_um"] == 4.0 and m["devices"]["w_p_um"] == 6.0
    # L_d from the rule table = what Magic extracts (AD / W of the cell's strips: 0.28 / 0.285 um)
    assert math.isclose(m["devices"]["l_d_um"]["internal"], 0.28, abs_tol=1e-9)
    assert math.isclose(m["devices"]["l_d_um"]["end"], 0.285, abs_tol=1e-9)
    # eq. 20 at the cell's pair width: C_gdo W3
    assert math.isclose(m["capacitances_f"]["C_gd3"], eq26.KIT["nfet"]["cgdo"] * 4e-6, rel_tol=1e-12)


def test_kit_parameters_are_the_kits(tmp_path):
    got = eq26.kit_parameters(tmp_path)
    for kind in ("nfet", "pfet"):
        assert got[kind]["bin"] == eq26.KIT[kind]["bin"]
        for key in eq26.SHOWMOD_KEYS:
            assert math.isclose(got[kind][key], eq26.KIT[kind][key], rel_tol=1e-5), (kind, key)
    # the raw binning values A_bulk takes, read from the load's model card itself
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A" / eq26.MODELS_FET).read_text().splitlines()
    assert text[eq26.KIT["pfet"]["line"] - 1].split()[1] == eq26.KIT["pfet"]["bin"]
    card = []
    for line in text[eq26.KIT["pfet"]["line"]:]:
        if line.startswith(".model"):
            break
        card.append(line)
    card = " ".join(card)
    for key, val in eq26.PFET_BIN.items():
        if key in ("lint", "wint", "tnom_c"):
            continue  # lint/wint are corner expressions (checked by value below), tnom is "tnom = 30"
        m = re.search(rf"\b{key} = (\S+)", card)
        assert m and math.isclose(float(m.group(1)), val, rel_tol=1e-12), (key, m and m.group(1))
    assert re.search(r"\btnom = 30\b", card)
    assert "lint = {-1.3994E-8-sw_polycd}" in card and "wint = {7.3039E-9+sw_activecd}" in card


def test_eq26_on_the_extracted_mux(tmp_path):
    rep = eq26.run_eq26(tmp_path)
    pts = rep["points"]
    irefs = sorted({p["i_ref_a"] for p in pts})
    cls = sorted({p["cl_f"] for p in pts})
    assert len(irefs) >= 5 and irefs[-1] / irefs[0] >= 10
    assert len(cls) >= 4 and cls[0] == 0 and cls[-1] >= 100e-15
    assert len(pts) == len(irefs) * len(cls) >= 20
    for p in pts:
        assert p["switching"] and p["settled"], p
        assert p["t_pd_rise_s"] > 0 and p["t_pd_fall_s"] > 0
    # I_SS follows I_REF, and the delay falls with it at every load
    for cl in cls:
        sel = sorted((p for p in pts if p["cl_f"] == cl), key=lambda p: p["i_ref_a"])
        assert all(x["i_ss_a"] < y["i_ss_a"] for x, y in zip(sel, sel[1:]))
        assert all(x["t_pd_s"] > y["t_pd_s"] for x, y in zip(sel, sel[1:]))
    for key in ("a", "b", "c", "error_max", "error_rms"):
        assert isinstance(rep[key], float) and math.isfinite(rep[key])
    assert rep["fit"]["n_points"] == len(pts)
    assert rep["error_rms"] < RMS_BOUND, rep["error_rms"]
    for k in ("5fF", "50fF"):
        o = rep["fit"]["optimum"][k]
        assert "fit" in o and "simulated" in o and "model_paper_form" in o
        assert o["simulated"]["pdp_min_j"] > 0
