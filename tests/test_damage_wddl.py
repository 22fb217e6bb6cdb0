"""Damage tests of the WDDL family (crs_wddl_and2): a faulty copy must be caught.

The cell is built into a temporary folder, its GDS damaged there with klayout.db at a
place the layout script names (its landmarks), and the sign-off checks run on the copy:
- the no-op edit through the same path passes LVS and the bench;
- A and A_N exchanged in layout (their pin labels swapped): LVS fails on the pins (netgen
  pairs layout A with schematic A_N), and the transient bench sees the evaluations with
  B = 1 come out with Y and Y_N exchanged (the cell computes !A & B there);
- the NAND output NT cut between the pfets' drain column and the inverter's gate (an
  inner node): LVS fails on an opened net, and the bench fails: the inverter's gate
  floats, so Y misses 0 where the model wants it.
"""
from __future__ import annotations

import klayout.db as db
import pytest

import cells
from layout.gds import write_gds
from layout.layers import LAYERS
from netlist.cdl import write_cdl
from tests.damage_util import assert_lvs_fails_by, dbox, edit, pex_sim, relabel, round_trip_passes_lvs, assert_net_opened
from verify.signoff import check_lvs

CELL = "crs_wddl_and2"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage_wddl")
    b = cells.builder(CELL)
    gds = write_gds(b, d / f"{CELL}.gds")
    cdl = write_cdl(CELL, d)
    return {"dir": d, "gds": gds, "cdl": cdl, "landmarks": b.landmarks}


def _levels(sim):
    """(corner, load, phase record, tolerance) of every phase of the bench."""
    tol = sim["level_tolerance_v"]
    for corner, cr in sim["corners"].items():
        for load, x in cr["loads"].items():
            for p in x["phases"]:
                yield corner, load, p, tol


def test_round_trip_passes(built, tmp_path):
    """The no-op edit through `edit` passes LVS and the bench: the faults below are the only difference."""
    round_trip_passes_lvs(built["gds"], CELL, built["cdl"], tmp_path / "rt")
    assert pex_sim(tmp_path / "rt" / f"{CELL}.gds", CELL, tmp_path / "sim")["passed"] is True


def test_swapped_rails_caught_by_lvs_and_bench(built, tmp_path):
    names = {"A": "A_N", "A_N": "A"}
    ren = relabel(names)
    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, ren)
    assert ren.renamed == {"A": 1, "A_N": 1}
    assert_lvs_fails_by(check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs"), {"pins"},
                        {"nets", "open", "short", "devices", "properties"}, swaps=names)
    sim = pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    vdd = sim["vdd_v"]
    n = 0
    for corner, load, p, tol in _levels(sim):
        if p["phase"] != "evaluate":
            continue
        a, b = p["inputs"]
        # with B = 1 the cell evaluates !A & B: the model's rails exchanged; with B = 0 both agree
        want = p["want"][::-1] if b else p["want"]
        assert all(abs(v - w * vdd) <= tol for v, w in zip(p["v_out"], want)), (corner, load, p)
        if b:
            assert not p["ok"], (corner, load, p)
            n += 1
    assert n > 0, "the schedule must evaluate rows with B = 1"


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
    assert_net_opened(bad, CELL, built["cdl"], tmp_path / "lvs")
    sim = pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    vdd = sim["vdd_v"]
    for corner, load, p, tol in _levels(sim):
        (y, yn), (wy, wyn) = p["v_out"], p["want"]
        # Y_N (the other half) still follows the model; Y, behind the floating gate, misses every 0
        assert abs(yn - wyn * vdd) <= tol, (corner, load, p)
        if wy == 0:
            assert abs(y) > tol and not p["ok"], (corner, load, p)
