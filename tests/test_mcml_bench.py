"""verify/mcml_bench.py on the sizer's CDLs (pre-layout), biased by the library's own extracted
crs_bias (verify.library): delay/energy, off-pair residual (eq. 5a), minimum supply, mismatch
Monte Carlo, and that their checks can fail (a stated limit below the measured figure)."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from sizer import table
from spec import value as spec_value
from testbench.deck import dut_line
from verify import mcml_bench as mb
from netlist.cdl import write_cdl

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("crs_buf_x1", "crs_mux2tt_x1", "crs_mux2t_x1")



@pytest.fixture(scope="module")
def cdl(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdl")
    return {c: write_cdl(c, out) for c in CELLS}


def _check_delay(rep, cell):
    spec = table.cell(cell)
    assert rep["passed"]
    assert rep["delay_max_s"] == mb.delay_limits(cell) is not None
    nin = len(mb.bench(cell).INPUTS)
    for corner, cr in rep["corners"].items():
        assert len(cr["arcs"]) == nin * len(rep["loads_f"])  # every input has a sensitising arc
        by = {}
        for a in cr["arcs"]:
            assert a["delay_rise_s"] > 0 and a["delay_fall_s"] > 0, (corner, a)
            assert a["delay_worst_s"] <= rep["delay_max_s"][corner][f"{a['load_f'] * 1e15:g}fF"], (corner, a)
            assert a["within_limit"]
            # settled swing before each event, both polarities
            assert min(abs(v) for v in a["swing_final_v"]) >= spec.swing_v, (corner, a)
            # static current on crs_bias: within 20 % of I_SS
            for i in a["i_static_a"]:
                assert 0.8 * spec.iss_a < i <= 1.2 * spec.iss_a, (corner, a)
            assert a["pdp_j"] > 0
            by.setdefault(a["arc"], {})[a["load_f"]] = a["delay_worst_s"]
        for arc, d in by.items():
            assert d[50e-15] > d[5e-15] * 1.2, (corner, arc, d)  # 50 fF clearly slower than 5 fF
            assert cr["load_order_ok"][arc]
        # crs_bias holds its tracks through the transient (every copy switching at once)
        assert cr["vbp_v"][1] - cr["vbp_v"][0] < 5e-3
        assert cr["vbn_v"][1] - cr["vbn_v"][0] < 5e-3


def test_buf_delay_energy(cdl, bias, tmp_path):
    rep = mb.delay_energy("crs_buf_x1", cdl["crs_buf_x1"], tmp_path, bias=bias)
    _check_delay(rep, "crs_buf_x1")
    assert set(rep["corners"]) == {"tt", "ss"}
    # the buffer's supply current does not follow the data: < 0.1 % between the two states
    for cr in rep["corners"].values():
        for a in cr["arcs"]:
            assert a["i_static_row_diff_rel"] < 1e-3


def test_mux2t_delay_energy(cdl, bias, tmp_path):
    rep = mb.delay_energy("crs_mux2t_x1", cdl["crs_mux2t_x1"], tmp_path, corners=("tt",), bias=bias)
    _check_delay(rep, "crs_mux2t_x1")
    assert {a["arc"] for a in rep["corners"]["tt"]["arcs"]} == {"S->Y", "A->Y", "B->Y"}


def test_delay_limit_can_fail(cdl, bias, tmp_path, monkeypatch):
    """A stated delay limit below the simulated delay fails the bench (and the table missing fails it too)."""
    c = "crs_buf_x1"
    tight = {k: {ld: 1e-9 for ld in v} for k, v in mb.delay_limits(c).items()}
    monkeypatch.setattr(mb, "delay_limits", lambda cell: tight)
    rep = mb.delay_energy(c, cdl[c], tmp_path / "tight", corners=("tt",), bias=bias)
    assert not rep["passed"] and not any(a["within_limit"] for a in rep["corners"]["tt"]["arcs"])
    assert all(rep["corners"]["tt"]["load_order_ok"].values())  # only the limit failed
    monkeypatch.setattr(mb, "delay_limits", lambda cell: None)
    rep = mb.delay_energy(c, cdl[c], tmp_path / "none", corners=("tt",), bias=bias)
    assert not rep["passed"] and rep["delay_max_source"].startswith("none")


def test_buf_monte_carlo(cdl, bias, tmp_path):
    rep = mb.monte_carlo("crs_buf_x1", cdl["crs_buf_x1"], tmp_path, samples=10, seed=1, bias=bias)
    assert rep["samples"] == 10
    assert rep["distinct_draws"] == 10  # reset really re-draws the mismatch
    # the sessions and their seeds follow from the sample count alone (mc_plan), the margin from the spec
    assert list(zip(rep["session_seeds"], rep["session_samples"])) == mb.mc_plan(10, 1)
    assert rep["margin_v"] == spec_value("mc.margin_v")
    assert rep["samples_wrong_sign"] == 0
    assert rep["passed"], rep["worst_margin_v"]
    assert rep["worst_margin_v"] >= spec_value("mc.margin_v")
    assert rep["std_margin_v"] > 0
    # the bias is mismatched too: VBN differs from sample to sample
    assert len({x["vbn"] for x in rep["per_sample"]}) == 10


def test_mux2tt_off_pair_residual(cdl, bias, tmp_path):
    rep = mb.off_pair_residual("crs_mux2tt_x1", cdl["crs_mux2tt_x1"], tmp_path, corners=("tt", "ss"), bias=bias)
    devs = {d.name: d for d in table.devices("crs_mux2tt_x1")}
    n = devs["MSA"].total_w / devs["MA1"].total_w  # the sizer's N (select / pair width), mux_model.N_SEL = 16
    assert n == pytest.approx(16.0)
    assert rep["N"] == pytest.approx(n)
    assert rep["eq5a_fraction"] == pytest.approx(1 / (1 + n))
    for corner, cr in rep["corners"].items():
        ratios = [r["measured_over_expected"] for r in cr["rows"]]
        assert len(ratios) == 8
        # every row within the stated bound of eq. 5a (Low-Voltage MOS Current Mode Logic Multiplexer;
        # spec/crtail.toml checks.residual_tol_rel, 10 %); this holds with the triple-tail's pair/select
        # L = 0.5 (at L = 0.35 the rows draining into the low output fell to 0.89: drain-voltage effect
        # that eq. 5a ignores)
        assert rep["tolerance"] == spec_value("checks.residual_tol_rel")
        assert all(abs(x - 1) <= rep["tolerance"] for x in ratios), (corner, ratios)

        for r in cr["rows"]:
            assert r["ok"], (corner, r)
            assert 0.8 * rep["i_tail_nominal_a"] < r["i_tail_a"] <= 1.2 * rep["i_tail_nominal_a"]


def test_residual_rejects_series_gated(cdl, bias, tmp_path):
    with pytest.raises(ValueError):
        mb.off_pair_residual("crs_mux2t_x1", cdl["crs_mux2t_x1"], tmp_path, bias=bias)


def test_mux2tt_min_supply(cdl, bias, tmp_path, monkeypatch):
    rep = mb.min_supply("crs_mux2tt_x1", cdl["crs_mux2tt_x1"], tmp_path, bias=bias)
    assert rep["passed"]
    assert rep["vdd_min_stated_v"] == mb.stated_vdd_min("crs_mux2tt_x1") is not None
    assert rep["vdd_min_v"] <= rep["vdd_min_stated_v"]
    assert rep["levels"] == 2 and rep["paper_equation"].startswith("eq. 2")
    assert 0.15 <= rep["vdd_min_v"] <= 0.5
    assert rep["vdd_min_current_mode_v"] is None or rep["vdd_min_current_mode_v"] >= rep["vdd_min_v"]
    sw = {x["vdd_v"]: x for x in rep["sweep"]}
    assert rep["margin_v"] == spec_value("checks.vmin_margin_v")
    assert sw[0.5]["worst_margin_v"] >= rep["margin_v"]
    # just below the reported minimum the cell fails (unless the sweep floor was reached)
    below = round(rep["vdd_min_v"] - rep["step_v"], 4)
    if below in sw:
        assert sw[below]["worst_margin_v"] < rep["margin_v"]
    assert 0.2 < rep["vt_tail_v"] < 0.8 and 0.2 < rep["vt_pair_v"] < 0.8
    assert 0.2 < rep["v_bias_v"] < 0.5
    assert math.isfinite(rep["vdd_min_paper_v"])
    # the check can fail: a stated minimum below the simulated one, or none stated
    floor = round(rep["vdd_min_v"] - 0.03, 2)  # a shorter sweep that still reaches below the minimum
    monkeypatch.setattr(mb, "stated_vdd_min", lambda cell: rep["vdd_min_v"] - 0.01)
    low = mb.min_supply("crs_mux2tt_x1", cdl["crs_mux2tt_x1"], tmp_path / "low", bias=bias, vdd_min=floor)
    assert low["vdd_min_v"] == rep["vdd_min_v"] and not low["passed"]
    monkeypatch.setattr(mb, "stated_vdd_min", lambda cell: None)
    assert not mb.min_supply("crs_mux2tt_x1", cdl["crs_mux2tt_x1"], tmp_path / "none", bias=bias, vdd_min=floor)["passed"]


def test_stated_vdd_min_column():
    """spec/crtail.toml cells.<cell>.vdd_min_v: stated for every cell with an MCML bench (mcml_bench), none for the rest."""
    from verify import pexsim

    for c, spec in table.load_cells().items():
        v = mb.stated_vdd_min(c)
        mcml = spec.kind == "mcml" and pexsim.has_bench(c) and not hasattr(pexsim.bench(c), "pex_sim")
        assert (v is not None) == mcml, (c, v)
        if v is not None:
            assert 0.15 < v < spec.vdd_v and round(v * 100) == pytest.approx(v * 100, abs=1e-9), (c, v)


def test_port_order_by_name(cdl, tmp_path):
    """An extracted netlist's port order differs: the DUT line must connect by name."""
    src = cdl["crs_buf_x1"].read_text().replace(".SUBCKT crs_buf_x1 A A_N Y Y_N VBN VBP VPWR VGND",
                                                ".SUBCKT crs_buf_x1 VGND VPWR VBN VBP A_N Y A Y_N")
    p = tmp_path / "perm.spice"
    p.write_text(src)
    line = dut_line("crs_buf_x1", p)
    assert line == "Xdut VGND VPWR_DUT VBN VBP A_N Y A Y_N crs_buf_x1"
    assert {d["g"] for d in mb.mos_instances(p, "crs_buf_x1")} == {"VBN", "A", "A_N", "VBP"}
