"""Faults of the triple-tail mux that must be caught, each by the check the library names for it (swing, LVS, bench)."""
from __future__ import annotations

import dataclasses

import pytest

import cells
from layout.gds import write_gds
from netlist.cdl import write_cdl
from tests.damage_util import assert_lvs_fails_by, pex_sim, cut_riser, edit, relabel, round_trip_passes_lvs, assert_net_opened
from sizer import table
from verify.signoff import check_lvs

CELL = "crs_mux2tt_x1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage_mux")
    b = cells.builder(CELL)
    return {"dir": d, "gds": write_gds(b, d / f"{CELL}.gds"), "cdl": write_cdl(CELL, d), "landmarks": b.landmarks}


def test_round_trip_passes_lvs(built, tmp_path):
    """The no-op edit through the same `edit` the faults below use passes LVS."""
    round_trip_passes_lvs(built["gds"], CELL, built["cdl"], tmp_path)


def test_select_devices_n1_caught_by_swing(tmp_path, monkeypatch):
    """Select devices sized N = 1 (as wide as a pair device): the off pair keeps half its
    tail, the rows with A != B lose their swing, and the extracted bench fails."""
    real = table.load_devices()
    pair_nf = next(d.nf for d in real[CELL] if d.name == "MA1")
    bad = {c: [dataclasses.replace(d, nf=pair_nf) if c == CELL and d.name in ("MSA", "MSB") else d for d in ds]
           for c, ds in real.items()}
    monkeypatch.setattr(table, "load_devices", lambda path=None: bad)
    gds = write_gds(cells.builder(CELL), tmp_path / f"{CELL}.gds")
    sim = pex_sim(gds, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    # the failing rows are exactly those where the deselected input differs
    for corner in sim["corners"].values():
        assert corner["swing_ok"] is False  # the swing check is the one that fails
        for row in corner["rows"]:
            s, a, b = row["inputs"]
            assert row["outputs"][0]["ok"] == (a == b), (row["inputs"], row["outputs"])


def test_sel_and_a_swapped_caught(built, tmp_path):
    """S and A exchanged in layout: LVS fails on the pins (netgen pairs layout S with schematic
    A and so on), and the bench fails exactly in the rows where Y = S ? A : B differs from
    the swapped cell's A ? S : B, with the wrong sign."""
    names = {"S": "A", "A": "S", "S_N": "A_N", "A_N": "S_N"}
    ren = relabel(names)
    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, ren)
    assert ren.renamed == {n: 1 for n in names}
    assert_lvs_fails_by(check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs"), {"pins"},
                        {"nets", "open", "short", "devices", "properties"}, swaps=names)
    sim = pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    for corner, c in sim["corners"].items():
        assert c["swing_ok"] is False, corner  # the swing check is the one that fails
        for row in c["rows"]:
            s_, a, b = row["inputs"]
            o = row["outputs"][0]
            if (a if s_ else b) == (s_ if a else b):
                assert o["ok"], (corner, row)
            else:  # the swapped cell's output: wrong sign
                assert not o["ok"] and (o["diff_v"] > 0) != bool(o["want"]), (corner, row)


def test_tail_drain_cut_caught_by_lvs_and_bench(built, tmp_path):
    """Tail TA's drain riser cut: LVS fails on an opened net; the bench fails exactly in the
    rows with S = 1 (the A pair, on node CSA, has lost its tail TA), where the output has
    lost its swing; the rows with S = 0 (B pair on TB) pass."""
    r_ = built["landmarks"]["riser_TA"]

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, cut_riser(r_))
    assert_net_opened(bad, CELL, built["cdl"], tmp_path / "lvs")
    sim = pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    for corner, c in sim["corners"].items():
        assert c["swing_ok"] is False, corner  # the swing check is the one that fails
        for row in c["rows"]:
            o = row["outputs"][0]
            if row["inputs"][0] == 0:
                assert o["ok"], (corner, row)
            else:
                assert not o["ok"] and abs(o["diff_v"]) < sim["stated_swing_v"] / 2, (corner, row)
