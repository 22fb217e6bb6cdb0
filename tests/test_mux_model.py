"""Mux sizer (sizer/mux_model.py) and its fitted parameters (sizer/fit_devices.py).

Bounds on model-vs-simulation error (pre-layout CDL, tt and ss), justified in sizer/mux_report.md:
- swing (eq 8 with the headroom-limited tail current): 20 %. Series-gated lands within 1 %;
  the triple-tail is 11-17 % low because the bulk-on-drain pfet load is not eq 3's linear
  resistor. The paper's worst is 16 %.
- gain (ref 001 weak-inversion G_m x R_p, with the tail current at the crossing): 30 %. Worst
  measured 26.5 % (tt, model low: load small-signal resistance above its chord value).
  The paper's worst is 15 %; ours is not that close and the report says so.
- noise margin: eq 10 is not bounded here. It is zero at A_v = sqrt(2) and negative below,
  while the simulated cells still regenerate (measured NM 54-104 mV), so eq 10's error is
  > 85 %. The test checks what can be checked: the simulated NM is positive and eq 10 is
  below it (it errs on the safe side).
"""
import json
import math

import pytest

from sizer import fit_devices, mux_model
from verify import mux_sim

FIT_RTOL = 0.01  # ngspice is deterministic; 1 % covers the 6-digit rounding and solver noise
SWING_BOUND, GAIN_BOUND = 20.0, 30.0


def test_fitted_params_regenerate():
    stored = json.loads(mux_model.PARAMS.read_text())
    fresh = fit_devices.fit_all()
    for c, kinds in stored["corners"].items():
        for kind, devs in kinds.items():
            for d, vals in devs.items():
                for k, v in vals.items():
                    if isinstance(v, float):
                        got = fresh["corners"][c][kind][d][k]
                        assert math.isclose(got, v, rel_tol=FIT_RTOL, abs_tol=1e-12), (c, d, k, got, v)


def test_devices_csv_nf_match_sizer():
    want = mux_model.nf_table(mux_model.size_all())
    have = mux_model.table_nf()
    assert set(want) == set(have)
    assert want == have
    # and the switching devices' L (the committed table is the sizer's output)
    want_l = mux_model.l_table(mux_model.size_all())
    have_l = mux_model.table_l()
    assert all(have_l[k] == v for k, v in want_l.items()), {k: (have_l[k], v) for k, v in want_l.items() if have_l[k] != v}


def test_sizes_respect_rules():
    for c, s in mux_model.size_all().items():
        for d in s.devices.values():
            assert d.nf % 2 == 0 and d.nf >= 2, (c, d)
        if s.kind == "tt":
            assert s.devices["MSA"].nf == mux_model.N_SEL * s.devices["MA1"].nf


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor
    w = tmp_path_factory.mktemp("mux")
    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(zip(mux_model.CELLS, ex.map(lambda c: mux_sim.simulate(c, w / c), mux_model.CELLS)))


def test_model_vs_simulation(sims):
    sizes = mux_model.size_all()
    for c, s in sizes.items():
        assert sims[c]["passed"], f"{c}: a static row fails pre-layout"
        for k in mux_model.CORNERS:
            p, m = s.predict[k], sims[c]["corners"][k]
            assert m["vbp"] >= 0.0, (c, k, "VBP < 0")
            assert abs(mux_model.err_pct(p["swing"], m["swing"])) <= SWING_BOUND, (c, k, p["swing"], m["swing"])
            assert abs(mux_model.err_pct(p["gain"], m["gain"])) <= GAIN_BOUND, (c, k, p["gain"], m["gain"])
            assert m["nm"] > 0 and p["nm"] < m["nm"], (c, k, p["nm"], m["nm"])
