"""Damage tests: a faulty copy of crs_buf_x1 must be caught, and by the check that should.

Each test builds the cell into a temporary folder, damages the GDS there with
klayout.db at a place the layout script names (its landmarks), and runs the
sign-off checks on the damaged copy. Every LVS failure is asserted by the cause netgen
names (verify.netgen.CAUSES); the same edit path with a no-op edit passes LVS.
"""
from __future__ import annotations


import klayout.db as db
import pytest

import cells
from layout.gds import write_gds
from layout.layers import LAYERS
from netlist.cdl import write_cdl
from tests.damage_util import assert_lvs_fails_by, pex_sim, dbox, edit, relabel, round_trip_passes_lvs, assert_net_opened
from rules import R
from verify.signoff import check_drc_klayout, check_drc_magic, check_lvs

CELL = "crs_buf_x1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage")
    b = cells.builder(CELL)
    gds = write_gds(b, d / f"{CELL}.gds")
    tap = write_gds(cells.builder("crs_tapdh"), d / "crs_tapdh.gds")
    cdl = write_cdl(CELL, d)
    return {"dir": d, "gds": gds, "tap": tap, "cdl": cdl, "landmarks": b.landmarks}




def test_round_trip_passes_lvs(built, tmp_path):
    """The no-op edit through `edit` leaves the GDS as it was and passes LVS: the faults
    below are the only difference."""
    round_trip_passes_lvs(built["gds"], CELL, built["cdl"], tmp_path)


def test_spacing_below_rule_caught_by_drc(built, tmp_path):
    """An li1 shape placed 0.10 um from the TAIL wire (li.3 asks 0.17): both DRCs fail on li spacing."""
    j = built["landmarks"]["tail_join"]
    gap = 0.10
    assert gap < R("li.3")

    def add(ly, c):
        li = ly.layer(*LAYERS["li1"])
        box = type(j)(j.x1 + gap, j.y0, j.x1 + gap + R("li.1"), j.y1)
        c.shapes(li).insert(dbox(ly, box))

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, add)
    m = check_drc_magic(bad, CELL, built["tap"], tmp_path / "m")
    k = check_drc_klayout(bad, CELL, built["tap"], tmp_path / "k")
    assert not m["passed"] and any("li.3" in e[0] for e in m["tapped"]["errors"])
    assert not k["passed"] and any(e[0] == "li.3" for e in k["tapped"]["errors"])


def test_missing_only_contact_caught_by_lvs(built, tmp_path):
    """The only licon of gate pad A removed: the gate floats off its pin, LVS fails on an open.
    netgen reports it as a pin left on a net of its own ("(no pin, node is a_..#)"); which of
    the symmetric A / A_N it names is its choice, so the test asserts the open, not the name."""
    pad = built["landmarks"]["gate_pad_A"]

    def cut(ly, c):
        li = ly.layer(*LAYERS["licon1"])
        r = db.Region(c.shapes(li))
        hit = r.interacting(db.Region(dbox(ly, pad)))
        assert hit.count() == 1, "gate pad A must have exactly one licon"
        c.shapes(li).clear()
        c.shapes(li).insert(r - hit)

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, cut)
    res = check_lvs(bad, CELL, built["cdl"], tmp_path)
    assert_lvs_fails_by(res, {"open"}, {"short", "devices", "properties"})


def test_swapped_inputs_caught_by_lvs_and_bench(built, tmp_path):
    """A and A_N exchanged in layout (their labels swapped): netgen finds the nets swapped
    (the buffer cannot tell A from A_N without the labels, so it names no pin: "Probably
    connections are swapped."), and the bench sees every row inverted at full swing."""
    ren = relabel({"A": "A_N", "A_N": "A"})
    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, ren)
    assert ren.renamed == {"A": 1, "A_N": 1}
    lv = check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")
    assert_lvs_fails_by(lv, {"swapped"}, {"nets", "open", "short", "devices", "properties"})
    sim = pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    for corner, c in sim["corners"].items():
        assert c["swing_ok"] is False, corner  # the swing check is the one that fails
        for r in c["rows"]:
            for o in r["outputs"]:
                # the output has the opposite sign of the model's, with the stated swing
                got = o["diff_v"] if o["want"] == 0 else -o["diff_v"]
                assert not o["ok"] and got >= sim["stated_swing_v"], (corner, r)


def test_cut_tail_drain_caught_by_lvs_and_bench(built, tmp_path):
    """The tail drain's only wire to the pair cut: LVS fails, the bench loses its swing."""
    j = built["landmarks"]["tail_join"]

    def cut(ly, c):
        li = ly.layer(*LAYERS["li1"])
        r = db.Region(c.shapes(li))
        mid = (j.y0 + j.y1) / 2
        gap = db.Region(dbox(ly, type(j)(j.x0 - 0.01, mid - 0.1, j.x1 + 0.01, mid + 0.1)))
        c.shapes(li).clear()
        c.shapes(li).insert(r - gap)

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, cut)
    assert_net_opened(bad, CELL, built["cdl"], tmp_path / "lvs")
    sim = pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    for corner, c in sim["corners"].items():
        assert c["swing_ok"] is False, corner  # the swing check is the one that fails
        for r in c["rows"]:
            for o in r["outputs"]:
                # no tail current: both rails sit at the top, less than half the stated swing apart
                assert not o["ok"] and abs(o["diff_v"]) < sim["stated_swing_v"] / 2, (corner, r)
