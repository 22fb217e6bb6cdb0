"""Damage tests of the WDDL family (crs_wddl_and2): a faulty copy must be caught.

The cell is built into a temporary folder, its GDS damaged there with klayout.db at a
place the layout script names (its landmarks), and the sign-off checks run on the copy:
- A and A_N exchanged in layout (their pin labels swapped): LVS fails, and the transient
  bench sees wrong evaluations (the model's rails are not met);
- the NAND output NT cut between the pfets' drain column and the inverter's gate (an
  inner node): LVS fails, and the bench fails (the inverter's gate floats).
"""
from __future__ import annotations

import klayout.db as db
import pytest

import cells
from layout.gds import write_gds
from layout.layers import LAYERS
from netlist.cdl import write_cdl
from tests.damage_util import dbox, edit, relabel
from verify.signoff import check_lvs, check_pex_sim

CELL = "crs_wddl_and2"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage_wddl")
    b = cells.builder(CELL)
    gds = write_gds(b, d / f"{CELL}.gds")
    cdl = write_cdl(CELL, d)
    return {"dir": d, "gds": gds, "cdl": cdl, "landmarks": b.landmarks}


def test_intact_copy_passes(built, tmp_path):
    """The undamaged copy passes LVS and the bench: the faults below are the only difference."""
    assert check_lvs(built["gds"], CELL, built["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(built["gds"], CELL, tmp_path / "sim")["passed"] is True


def test_swapped_rails_caught_by_lvs_and_bench(built, tmp_path):
    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, relabel({"A": "A_N", "A_N": "A"}))
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]
    sim = check_pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    # every corner sees evaluations whose rails differ from the model
    for cr in sim["corners"].values():
        wrong = [p for p in cr["loads"]["5fF"]["phases"] if p["phase"] == "evaluate" and not p["ok"]]
        assert wrong, "the swap must show in the evaluated rails"


def test_cut_inner_node_caught_by_lvs_and_bench(built, tmp_path):
    w = built["landmarks"]["wire_NT_to_inv"]

    def cut(ly, c):
        li = ly.layer(*LAYERS["li1"])
        r = db.Region(c.shapes(li))
        mid = (w.x0 + w.x1) / 2
        gap = db.Region(dbox(ly, type(w)(mid - 0.05, w.y0 - 0.01, mid + 0.05, w.y1 + 0.01)))
        assert (r & gap).area() > 0, "the cut must remove li1"
        c.shapes(li).clear()
        c.shapes(li).insert(r - gap)

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, cut)
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, CELL, tmp_path / "sim")["passed"] is False
