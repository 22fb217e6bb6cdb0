"""Mux sizer (sizer/mux_model.py) and its fitted parameters (sizer/fit_devices.py).

Equation numbers are those of "Low-Voltage MOS Current Mode Logic Multiplexer" ("the paper").
Bounds on model-vs-simulation error (pre-layout CDL, tt and ss), justified in sizer/mux_report.md:
- swing (eq 8 with the headroom-limited tail current): 20 %. Series-gated lands within 1 %;
  the triple-tail is 11-17 % low because the bulk-on-drain pfet load is not eq 3's linear
  resistor. The paper's worst is 16 %.
- gain (the weak-inversion G_m of "Design of a CMOS Multiplexer with Ultra Low Power using Current Mode Logic Technology",
  Sec. II, x R_p, with the tail current at the crossing): 30 %. Measured with the library's sizes
  (select N = 16, series-gated pairs nf 4 / 8): triple-tail -4.5 % tt / +17.4 % ss;
  series-gated -5.1 % ss but -31.2 % tt (model 1.84, simulation 2.68: the model's tail squeeze at the
  crossing, 0.67 vs 0.74 simulated, and the load's small-signal resistance above its chord value): a
  figure not met, so it is a row of reports/unmet.md until the model is improved (the test fails if an
  error over the bound is not listed, or a listed one is met). The paper's worst is 15 %; the report says so.
- noise margin: eq 10 is not bounded here. It is zero at A_v = sqrt(2) and negative below,
  while the simulated cells still regenerate (measured NM 54-104 mV), so eq 10's error is
  > 85 %. The test checks what can be checked: the simulated NM is positive and eq 10 is
  below it (it errs on the safe side).
"""
import json
import math

import pytest

from sizer import fit_devices, mux_model
from spec import value as spec_value
from tests.unmet_util import judge
from verify import mux_sim

FIT_RTOL = 0.01  # ngspice is deterministic; 1 % covers the 6-digit rounding and solver noise
SWING_BOUND = spec_value("checks.mux_model_swing_err_max_pct")  # the stated bounds, in percent
GAIN_BOUND = spec_value("checks.mux_model_gain_err_max_pct")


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


def test_switching_devices_at_the_reference_pair_width():
    """The library's rule (sizer/README.md): every device between a tail and its load carries the
    reference pair's width per ampere (crs_buf_x1 MA: 8 um for 300 nA): the sizer must produce it for
    the triple-tail pairs and for the series-gated SEL and data pairs (nf 4 at x1, nf 8 at x2)."""
    from sizer import table
    ref = next(d.total_w for d in table.devices("crs_buf_x1") if d.name == "MA") / table.cell("crs_buf_x1").iss_a
    seen = 0
    for c, s in mux_model.size_all().items():
        for d in s.devices.values():
            if d.role in ("pair", "SEL pair"):
                assert d.nf * mux_model.PAIR_W / s.i_t == pytest.approx(ref, rel=1e-9), (c, d.name, d.nf)
                seen += 1
    assert seen == 4 * 4 + 2 * 2  # four data devices per cell, the series-gated cells' two SEL devices


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    w = tmp_path_factory.mktemp("mux")
    return {c: mux_sim.simulate(c, w / c, jobs=2) for c in mux_model.CELLS}  # at most 2 ngspice sessions


GAIN_FIGURE = "sizer: mux model gain error (model vs pre-layout simulation), "


def test_model_vs_simulation(sims):
    """Swing within SWING_BOUND and noise margin ordering always; the gain within GAIN_BOUND,
    or the cell/corner listed in reports/unmet.md (and not listed once it is met)."""
    sizes = mux_model.size_all()
    gain_unmet = set()
    for c, s in sizes.items():
        assert sims[c]["passed"], f"{c}: a static row fails pre-layout"
        for k in mux_model.CORNERS:
            p, m = s.predict[k], sims[c]["corners"][k]
            assert m["vbp"] >= 0.0, (c, k, "VBP < 0")
            assert abs(mux_model.err_pct(p["swing"], m["swing"])) <= SWING_BOUND, (c, k, p["swing"], m["swing"])
            if abs(mux_model.err_pct(p["gain"], m["gain"])) > GAIN_BOUND:  # stated bound not met: listed?
                gain_unmet.add((f"{GAIN_FIGURE}{c}", k))
            assert m["nm"] > 0 and p["nm"] < m["nm"], (c, k, p["nm"], m["nm"])
    problems = judge(gain_unmet, GAIN_FIGURE)
    assert not problems, problems
