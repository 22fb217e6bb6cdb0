"""Damage tests: a faulty copy of crs_buf_x1 must be caught, and by the check that should.

Each test builds the cell into a temporary folder, damages the GDS there with
klayout.db at a place the layout script names (its landmarks), and runs the
sign-off checks on the damaged copy.
"""
from __future__ import annotations


import klayout.db as db
import pytest

import cells
from layout.gds import write_gds
from layout.layers import LAYERS
from netlist.cdl import write_cdl
from tests.damage_util import dbox, edit, relabel
from rules import R
from verify.signoff import check_drc_klayout, check_drc_magic, check_lvs, check_pex_sim

CELL = "crs_buf_x1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    d = tmp_path_factory.mktemp("damage")
    b = cells.builder(CELL)
    gds = write_gds(b, d / f"{CELL}.gds")
    tap = write_gds(cells.builder("crs_tapdh"), d / "crs_tapdh.gds")
    cdl = write_cdl(CELL, d)
    return {"dir": d, "gds": gds, "tap": tap, "cdl": cdl, "landmarks": b.landmarks}




def test_intact_copy_passes(built, tmp_path):
    """The undamaged copy passes LVS: the faults below are the only difference."""
    assert check_lvs(built["gds"], CELL, built["cdl"], tmp_path)["passed"]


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
    """The only licon of gate pad A removed: gate A floats, LVS fails."""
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
    assert not res["passed"]


def test_swapped_inputs_caught_by_lvs_and_bench(built, tmp_path):
    """A and A_N exchanged in layout (their pins swapped): LVS fails on pins, the bench on sign."""

    bad = edit(built["gds"], tmp_path / f"{CELL}.gds", CELL, relabel({"A": "A_N", "A_N": "A"}))
    lv = check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")
    assert not lv["passed"]
    sim = check_pex_sim(bad, CELL, tmp_path / "sim")
    assert sim["passed"] is False
    assert all(not o["ok"] for c in sim["corners"].values() for r in c["rows"] for o in r["outputs"])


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
    assert not check_lvs(bad, CELL, built["cdl"], tmp_path / "lvs")["passed"]
    assert check_pex_sim(bad, CELL, tmp_path / "sim")["passed"] is False
