"""Faults of the triple-tail mux that must be caught, each by the check named in the issue."""
from __future__ import annotations

import dataclasses

import pytest

import cells
from layout.gds import write_gds
from netlist.cdl import write_cdl
from tests.damage_util import cut_riser, edit, relabel
from sizer import table
from verify.signoff import check_lvs, check_pex_sim

CELL = "crs_mux2tt_x1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage_mux")
    b = cells.builder(CELL)
    return {"dir": d, "gds": write_gds(b, d / f"{CELL}.gds"), "cdl": write_cdl(CELL, d), "landmarks": b.landmarks}




def test_select_devices_n1_caught_by_swing(tmp_path, monkeypatch):
    """Select devices sized N = 1 (as wide as a pair device): the off pair keeps half its
    tail, the rows with A != B lose their swing, and the extracted bench fails."""
    real = table.load_devices()
    pair_nf = next(d.nf for d in real[CELL] if d.name == "MA1")
    bad = {c: [dataclasses.replace(d, nf=pair_nf) if c == CELL and d.name in ("MSA", "MSB") else d for d in ds]
           for c, ds in real.items()}
    monkeypatch.setattr(table, "load_devices", lambda path=None: bad)
    gds = write_gds(cells.builder(CELL), tmp_path / f"{CELL}.gds")
    sim = check_pex_sim(gds, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    # the failing rows are exactly those where the deselected input differs
    for corner in sim["corners"].values():
        for row in corner["rows"]:
            s, a, b = row["inputs"]
            assert row["outputs"][0]["ok"] == (a == b), (row["inputs"], row["outputs"])


def test_sel_and_a_swapped_caught(built, tmp_path):
    """S and A exchanged in layout: LVS fails, and so does the truth-table bench."""

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, relabel({"S": "A", "A": "S", "S_N": "A_N", "A_N": "S_N"}))
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, CELL, tmp_path / "sim")["passed"] is False


def test_tail_drain_cut_caught_by_lvs_and_bench(built, tmp_path):
    """Tail TA's drain riser cut: CSA loses its tail; LVS and the bench both fail."""
    r_ = built["landmarks"]["riser_TA"]

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, cut_riser(r_))
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, CELL, tmp_path / "sim")["passed"] is False
