"""Damage tests for the interface/bias family: each fault is caught.

- crs_d2c with A and A_N swapped in layout: LVS fails, and the extracted bench (expected
  outputs from the Verilog model) finds Y on the wrong rail.
- crs_bias with its VBP column cut (the inner node joining the OTA output MO2, the mirror
  output MP2 and the VBP track): LVS fails, and the DC bench finds the bias out of its limits.
"""
from __future__ import annotations

import pytest

import cells
from layout.gds import write_gds
from netlist.cdl import write_cdl
from tests.damage_util import cut_riser, edit, relabel
from verify.signoff import check_lvs, check_pex_sim


def _built(tmp_path_factory, cell):
    d = tmp_path_factory.mktemp(f"damage_{cell}")
    b = cells.builder(cell)
    return {"gds": write_gds(b, d / f"{cell}.gds"), "cdl": write_cdl(cell, d), "landmarks": b.landmarks}


@pytest.fixture(scope="module")
def d2c(tmp_path_factory):
    return _built(tmp_path_factory, "crs_d2c")


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    return _built(tmp_path_factory, "crs_bias")


def test_intact_copies_pass_lvs(d2c, bias, tmp_path):
    assert check_lvs(d2c["gds"], "crs_d2c", d2c["cdl"], tmp_path / "d2c")["passed"]
    assert check_lvs(bias["gds"], "crs_bias", bias["cdl"], tmp_path / "bias")["passed"]


def test_d2c_swapped_inputs_caught(d2c, tmp_path):
    bad = edit(d2c["gds"], tmp_path / "crs_d2c.gds", "crs_d2c", relabel({"A": "A_N", "A_N": "A"}))
    assert not check_lvs(bad, "crs_d2c", d2c["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, "crs_d2c", tmp_path / "sim")["passed"] is False


def test_bias_vbp_column_cut_caught(bias, tmp_path):
    col = bias["landmarks"]["vbp_column"]
    bad = edit(bias["gds"], tmp_path / "crs_bias.gds", "crs_bias", cut_riser(col, from_top=(1.2, 1.0)))
    assert not check_lvs(bad, "crs_bias", bias["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, "crs_bias", tmp_path / "sim")["passed"] is False
