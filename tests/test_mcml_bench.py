"""verify/mcml_bench.py on the sizer's CDLs (pre-layout): delay/energy, off-pair residual
(eq. 5a), minimum supply, mismatch Monte Carlo. ~1 min on 2 cores (ngspice sessions
run in parallel threads inside each bench)."""
from __future__ import annotations

import math
import subprocess
import sys
from pathlib import Path

import pytest

from sizer import table
from verify import mcml_bench as mb

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("crs_buf_x1", "crs_mux2tt_x1", "crs_mux2t_x1")



@pytest.fixture(scope="module")
def cdl(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdl")
    subprocess.run([sys.executable, "-m", "netlist.cdl", *CELLS, "-o", str(out)], cwd=ROOT, check=True,
                   capture_output=True, env={**__import__("os").environ, "PYTHONPATH": str(ROOT)})
    return {c: out / f"{c}.cdl" for c in CELLS}


def _check_delay(rep, cell):
    spec = table.cell(cell)
    assert rep["passed"]
    nin = len(mb._bench(cell).INPUTS)
    for corner, cr in rep["corners"].items():
        assert len(cr["arcs"]) == nin * len(rep["loads_f"])  # every input has a sensitising arc
        by = {}
        for a in cr["arcs"]:
            assert a["delay_rise_s"] > 0 and a["delay_fall_s"] > 0, (corner, a)
            assert a["delay_worst_s"] < 1e-6, (corner, a)
            # settled swing before each event, both polarities
            assert min(abs(v) for v in a["swing_final_v"]) >= spec.swing_v, (corner, a)
            # static current: positive, at most I_SS (tails are not above their reference)
            for i in a["i_static_a"]:
                assert 0.5 * spec.iss_a < i <= 1.05 * spec.iss_a, (corner, a)
            assert a["pdp_j"] > 0
            by.setdefault(a["arc"], {})[a["load_f"]] = a["delay_worst_s"]
        for arc, d in by.items():
            assert d[50e-15] > d[5e-15] * 1.2, (corner, arc, d)  # 50 fF clearly slower than 5 fF
        # bias held steady through the transient (filtered replica)
        assert cr["vbp_v"][1] - cr["vbp_v"][0] < 5e-3


def test_buf_delay_energy(cdl, tmp_path):
    rep = mb.delay_energy("crs_buf_x1", cdl["crs_buf_x1"], tmp_path)
    _check_delay(rep, "crs_buf_x1")
    assert set(rep["corners"]) == {"tt", "ss"}
    # the buffer's supply current does not follow the data: < 0.1 % between the two states
    for cr in rep["corners"].values():
        for a in cr["arcs"]:
            assert a["i_static_row_diff_rel"] < 1e-3


def test_mux2t_delay_energy(cdl, tmp_path):
    rep = mb.delay_energy("crs_mux2t_x1", cdl["crs_mux2t_x1"], tmp_path, corners=("tt",))
    _check_delay(rep, "crs_mux2t_x1")
    assert {a["arc"] for a in rep["corners"]["tt"]["arcs"]} == {"S->Y", "A->Y", "B->Y"}


def test_buf_monte_carlo(cdl, tmp_path):
    rep = mb.monte_carlo("crs_buf_x1", cdl["crs_buf_x1"], tmp_path, samples=10, seed=1)
    assert rep["samples"] == 10
    assert rep["distinct_draws"] == 10  # reset really re-draws the mismatch
    assert rep["samples_wrong_sign"] == 0
    assert rep["passed"], rep["worst_margin_v"]
    assert rep["worst_margin_v"] >= 0.1
    assert rep["std_margin_v"] > 0


def test_mux2tt_off_pair_residual(cdl, tmp_path):
    rep = mb.off_pair_residual("crs_mux2tt_x1", cdl["crs_mux2tt_x1"], tmp_path, corners=("tt", "ss"))
    assert rep["N"] == pytest.approx(8.0)
    assert rep["eq5a_fraction"] == pytest.approx(1 / 9)
    for corner, cr in rep["corners"].items():
        ratios = [r["measured_over_expected"] for r in cr["rows"]]
        assert len(ratios) == 8
        # every row within 10 % of eq. 5a (the acceptance); this holds with the
        # triple-tail's pair/select L = 0.5 (at L = 0.35 the rows draining into the low
        # output fell to 0.89: drain-voltage effect that eq. 5a ignores)
        assert all(abs(x - 1) <= 0.10 for x in ratios), (corner, ratios)

        for r in cr["rows"]:
            assert r["ok"], (corner, r)
            assert 0.5 * rep["i_tail_nominal_a"] < r["i_tail_a"] <= 1.05 * rep["i_tail_nominal_a"]


def test_residual_rejects_series_gated(cdl, tmp_path):
    with pytest.raises(ValueError):
        mb.off_pair_residual("crs_mux2t_x1", cdl["crs_mux2t_x1"], tmp_path)


def test_mux2tt_min_supply(cdl, tmp_path):
    rep = mb.min_supply("crs_mux2tt_x1", cdl["crs_mux2tt_x1"], tmp_path)
    assert rep["passed"]
    assert rep["levels"] == 2 and rep["paper_equation"].startswith("eq. 2")
    assert 0.15 <= rep["vdd_min_v"] <= 0.5
    assert rep["vdd_min_current_mode_v"] is None or rep["vdd_min_current_mode_v"] >= rep["vdd_min_v"]
    sw = {x["vdd_v"]: x for x in rep["sweep"]}
    assert sw[0.5]["worst_margin_v"] >= 0.1
    # just below the reported minimum the cell fails (unless the sweep floor was reached)
    below = round(rep["vdd_min_v"] - rep["step_v"], 4)
    if below in sw:
        assert sw[below]["worst_margin_v"] < 0.1
    assert 0.2 < rep["vt_tail_v"] < 0.8 and 0.2 < rep["vt_pair_v"] < 0.8
    assert 0.2 < rep["v_bias_v"] < 0.5
    assert math.isfinite(rep["vdd_min_paper_v"])


def test_port_order_by_name(cdl, tmp_path):
    """An extracted netlist's port order differs: the DUT line must connect by name."""
    src = cdl["crs_buf_x1"].read_text().replace(".SUBCKT crs_buf_x1 A A_N Y Y_N VBN VBP VPWR VGND",
                                                ".SUBCKT crs_buf_x1 VGND VPWR VBN VBP A_N Y A Y_N")
    p = tmp_path / "perm.spice"
    p.write_text(src)
    line = mb._dut_line("crs_buf_x1", p)
    assert line == "Xdut VGND VPWR_DUT VBN VBP A_N Y A Y_N crs_buf_x1"
    assert {d["g"] for d in mb.mos_instances(p, "crs_buf_x1")} == {"VBN", "A", "A_N", "VBP"}
