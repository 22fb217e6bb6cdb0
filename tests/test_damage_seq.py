"""Damage tests for the clocked MCML cells: the latch (crs_latch_x1) and the precharged mux
(crs_dmux2tt). Each fault is caught by LVS, with the cause netgen names, and where it has
one by the cell's extracted bench, in the rows the fault should break."""
from __future__ import annotations

import pytest

import cells
from layout.gds import write_gds
from netlist.cdl import write_cdl
from tests.damage_util import assert_lvs_fails_by, cut_li, edit, pex_sim, relabel, round_trip_passes_lvs, texts, assert_net_opened
from verify.dmux_bench import WARMUP
from verify.signoff import check_lvs

CLEAN = {"nets", "open", "short", "devices", "properties"}  # none of these for a pure label swap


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
def test_round_trip_passes_lvs(which, latch, dmux, tmp_path):
    """The no-op edit through the same `edit` the faults use passes LVS."""
    b = {"latch": latch, "dmux": dmux}[which]
    round_trip_passes_lvs(b["gds"], b["cell"], b["cdl"], tmp_path)


def test_latch_clock_and_data_swapped_caught_by_lvs(latch, tmp_path):
    """CK and D exchanged: LVS fails on the pins, netgen pairing each with the other."""
    c = latch["cell"]
    names = {"CK": "D", "D": "CK", "CK_N": "D_N", "D_N": "CK_N"}
    ren = relabel(names)
    bad = edit(latch["gds"], tmp_path / f"{c}.gds", c, ren)
    assert ren.renamed == texts(latch["gds"], c, names) and all(ren.renamed.values())
    assert_lvs_fails_by(check_lvs(bad, c, latch["cdl"], tmp_path / "lvs"), {"pins"}, CLEAN, swaps=names)


def test_latch_cross_couple_cut_caught_by_lvs_and_bench(latch, tmp_path):
    """MH2's drain (Q) no longer reaches MH1's gate: LVS fails on an opened net (MH1's gate a
    net of its own); the bench fails on hold: the latch still tracks D while CK = 1 (every
    transparent check passes) but no longer holds through CK = 0 (hold_survives_s is None;
    holding Q = 1, which needs MH1, fails)."""
    c = latch["cell"]
    bad = edit(latch["gds"], tmp_path / f"{c}.gds", c, cut_li(latch["landmarks"]["xcouple_link"]))
    assert_net_opened(bad, c, latch["cdl"], tmp_path / "lvs")
    sim = pex_sim(bad, c, tmp_path / "sim")
    assert sim["passed"] is False
    for corner, cr in sim["corners"].items():
        track = [k for k in cr["checks"] if k["ck"] == 1]
        hold = [k for k in cr["checks"] if k["ck"] == 0]
        assert track and all(k["ok"] for k in track), (corner, track)
        assert cr["hold_survives_s"] is None, corner
        assert any(not k["ok"] for k in hold if k["want_q"] == 1), (corner, hold)


def test_dmux_clock_rails_swapped_caught_by_lvs_and_bench(dmux, tmp_path):
    """CK and CK_N exchanged, on every label layer (CK_N also has a met1 label): the cell
    precharges while it should evaluate and evaluates while it should precharge. LVS fails
    on the pins (CK paired with CK_N); the bench fails every evaluation (the rails held
    together), and each precharge phase shows the row's evaluation instead."""
    c = dmux["cell"]
    names = {"CK": "CK_N", "CK_N": "CK"}
    have = texts(dmux["gds"], c, names)
    assert have["CK_N"] >= 2 and have["CK"] >= 1, have  # li1 + met1 labels of CK_N: all must move
    ren = relabel(names)
    bad = edit(dmux["gds"], tmp_path / f"{c}.gds", c, ren)
    assert ren.renamed == have
    assert texts(bad, c, names) == {"CK": have["CK_N"], "CK_N": have["CK"]}
    assert_lvs_fails_by(check_lvs(bad, c, dmux["cdl"], tmp_path / "lvs"), {"pins"}, CLEAN, swaps=names)
    sim = pex_sim(bad, c, tmp_path / "sim")
    assert sim["passed"] is False
    swing = sim["stated_swing_v"]
    for corner, cr in sim["corners"].items():
        for k, cy in enumerate(cr["cycles"]):
            # evaluation (CK = 1) precharges: the rails stay within a quarter of the swing
            assert not cy["eval_ok"] and abs(cy["eval_diff_v"]) < swing / 4, (corner, k, cy)
            # precharge (CK = 0) evaluates: the rails part with the model's sign for the row
            y, yn = cy["precharge_v"]
            if k >= WARMUP:
                assert not cy["precharge_ok"], (corner, k, cy)
            assert (y > yn) == bool(cy["want_y"]) and abs(y - yn) >= swing / 2, (corner, k, cy)
