"""Damage tests for the clocked MCML cells: the latch (crs_latch_x1) and the precharged mux
(crs_dmux2tt). Each fault is caught by LVS and by the cell's extracted bench."""
from __future__ import annotations

import pytest

import cells
from layout.gds import write_gds
from netlist.cdl import write_cdl
from tests.damage_util import cut_li, edit, relabel
from verify.signoff import check_lvs, check_pex_sim


def _built(tmp_path_factory, cell):
    d = tmp_path_factory.mktemp(f"damage_{cell}")
    b = cells.builder(cell)
    return {"cell": cell, "gds": write_gds(b, d / f"{cell}.gds"), "cdl": write_cdl(cell, d), "landmarks": b.landmarks}


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    return _built(tmp_path_factory, "crs_latch_x1")


@pytest.fixture(scope="module")
def dmux(tmp_path_factory):
    return _built(tmp_path_factory, "crs_dmux2tt")


@pytest.mark.parametrize("which", ["latch", "dmux"])
def test_intact_copies_pass_lvs(which, latch, dmux, tmp_path):
    b = {"latch": latch, "dmux": dmux}[which]
    assert check_lvs(b["gds"], b["cell"], b["cdl"], tmp_path)["passed"]


def test_latch_clock_and_data_swapped_caught_by_lvs(latch, tmp_path):
    c = latch["cell"]
    bad = edit(latch["gds"], tmp_path / f"{c}.gds", c, relabel({"CK": "D", "D": "CK", "CK_N": "D_N", "D_N": "CK_N"}))
    assert not check_lvs(bad, c, latch["cdl"], tmp_path / "lvs")["passed"]


def test_latch_cross_couple_cut_caught_by_lvs_and_bench(latch, tmp_path):
    """MH2's drain (Q) no longer reaches MH1's gate: the hold pair cannot hold."""
    c = latch["cell"]
    bad = edit(latch["gds"], tmp_path / f"{c}.gds", c, cut_li(latch["landmarks"]["xcouple_link"]))
    assert not check_lvs(bad, c, latch["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, c, tmp_path / "sim")["passed"] is False


def test_dmux_clock_rails_swapped_caught_by_lvs_and_bench(dmux, tmp_path):
    """CK and CK_N exchanged: the cell precharges while it should evaluate."""
    c = dmux["cell"]
    bad = edit(dmux["gds"], tmp_path / f"{c}.gds", c, relabel({"CK": "CK_N", "CK_N": "CK"}))
    assert not check_lvs(bad, c, dmux["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, c, tmp_path / "sim")["passed"] is False
