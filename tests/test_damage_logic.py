"""Damage tests for an asymmetric MCML logic cell (crs_and2_x1): each fault is caught."""
from __future__ import annotations

import pytest

import cells
from layout.gds import write_gds
from netlist.cdl import write_cdl
from tests.damage_util import cut_riser, edit, relabel
from verify.signoff import check_lvs, check_pex_sim

CELL = "crs_and2_x1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage_and2")
    b = cells.builder(CELL)
    return {"gds": write_gds(b, d / f"{CELL}.gds"), "cdl": write_cdl(CELL, d), "landmarks": b.landmarks}




def test_intact_copy_passes(built, tmp_path):
    assert check_lvs(built["gds"], CELL, built["cdl"], tmp_path)["passed"]


def test_swapped_inputs_caught_by_lvs(built, tmp_path):
    """A and B exchanged in layout. A & B is symmetric in function, so the truth-table bench
    cannot see it; the circuit is not (B steers the tail, A sits on top): LVS must."""

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, relabel({"A": "B", "B": "A", "A_N": "B_N", "B_N": "A_N"}))
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]


def test_tail_node_cut_caught_by_lvs_and_bench(built, tmp_path):
    """The tail's drain riser (node TAIL) cut: LVS fails, and the bench finds no swing."""
    r_ = built["landmarks"]["riser_MT"]

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, cut_riser(r_))
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, CELL, tmp_path / "sim")["passed"] is False
