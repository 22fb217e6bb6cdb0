import json
import sys
from pathlib import Path


import klayout.db as db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from verify.kit_xor import (LAYERS, PR_BOUNDARY, check_not_kit_copy,  # noqa: E402
                            kit_cells_per_width, kit_gds_path)



def test_kit_gds_is_installed():
    """The XOR checks compare against the kit's hd GDS: a missing kit fails, never skips."""
    assert kit_gds_path().exists(), f"sky130 hd GDS not found: {kit_gds_path()}"

H = 5440  # nm, dbu 0.001


def _new_cell(name, width):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    c.shapes(ly.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, width, H))
    return ly, c


def _copy_inv1(trans):
    kit = db.Layout()
    kit.read(str(kit_gds_path()))
    inv = kit.cell("sky130_fd_sc_hd__inv_1")
    w = 1380
    ly, c = _new_cell("fake_copy", w)
    for ld in LAYERS.values():
        li = kit.find_layer(*ld)
        c.shapes(ly.layer(*ld)).insert(db.Region(inv.begin_shapes_rec(li)).transformed(trans))
    return ly, c


def test_synthetic_cell_passes(tmp_path):
    w = 460 * 3
    ly, c = _new_cell("crtail_synth", w)
    shp = lambda ld: c.shapes(ly.layer(*ld))  # noqa: E731
    shp(LAYERS["met1"]).insert(db.Box(0, -240, w, 240))
    shp(LAYERS["met1"]).insert(db.Box(0, 2480, w, 2960))
    shp(LAYERS["met1"]).insert(db.Box(0, 5200, w, 5680))
    shp(LAYERS["li1"]).insert(db.Box(170, 400, 340, 2300))
    shp(LAYERS["li1"]).insert(db.Box(700, 3100, 900, 5000))
    shp(LAYERS["diff"]).insert(db.Box(135, 235, 1200, 900))
    shp(LAYERS["diff"]).insert(db.Box(135, 3600, 1200, 5100))
    shp(LAYERS["poly"]).insert(db.Box(500, 100, 650, 5300))
    gds = tmp_path / "synth.gds"
    ly.write(str(gds))
    rep = tmp_path / "rep.json"
    r = check_not_kit_copy(gds, "crtail_synth", rep)
    assert r.comparisons > 0
    assert r.equal_to == []
    assert r.passed
    d = json.loads(rep.read_text())
    assert d["passed"] is True and d["comparisons"] == r.comparisons
    # 4 half variants x kit cells 1.38 um wide, plus windows against the
    # narrower (0.46: 3 offsets, 0.92: 2 offsets) kit cells in 4 variants
    hist = kit_cells_per_width()
    assert r.kit_cells_same_width == hist[1.38]
    assert r.window_comparisons == 4 * (3 * hist[0.46] + 2 * hist[0.92])
    assert r.comparisons == 4 * r.kit_cells_same_width + r.window_comparisons


def test_inv1_copy_bottom_half_is_flagged(tmp_path):
    ly, c = _copy_inv1(db.Trans())
    gds = tmp_path / "copy_bot.gds"
    ly.write(str(gds))
    r = check_not_kit_copy(gds, "fake_copy")
    assert "sky130_fd_sc_hd__inv_1" in r.equal_to
    assert {"variant": "bottom:N", "kit_cell": "sky130_fd_sc_hd__inv_1"} in r.matches
    assert not r.passed


def test_inv1_copy_top_half_flipped_is_flagged(tmp_path):
    # MX, then shift up so the row occupies y 2.72..5.44 (y' = 5.44 - y)
    ly, c = _copy_inv1(db.Trans(db.Trans.M0, db.Vector(0, H)))
    gds = tmp_path / "copy_top.gds"
    ly.write(str(gds))
    r = check_not_kit_copy(gds, "fake_copy")
    assert "sky130_fd_sc_hd__inv_1" in r.equal_to
    assert {"variant": "top:MX->N", "kit_cell": "sky130_fd_sc_hd__inv_1"} in r.matches
    assert not r.passed


def test_inv1_copy_mirrored_in_x_is_flagged(tmp_path):
    # FN placement in the bottom row (x' = W - x)
    ly, c = _copy_inv1(db.Trans(db.Trans.M90, db.Vector(1380, 0)))
    gds = tmp_path / "copy_fn.gds"
    ly.write(str(gds))
    r = check_not_kit_copy(gds, "fake_copy")
    assert "sky130_fd_sc_hd__inv_1" in r.equal_to
    assert not r.passed


def test_empty_cell_is_not_a_copy_but_reported(tmp_path):
    # only a boundary: trivially equal to nothing, but fill/tap cells have rails,
    # so nothing empty-vs-empty may count as copy
    ly, c = _new_cell("crtail_empty", 460)
    gds = tmp_path / "empty.gds"
    ly.write(str(gds))
    r = check_not_kit_copy(gds, "crtail_empty")
    assert r.equal_to == []


def test_wide_cell_is_compared_by_windows(tmp_path):
    # 46 um: no kit cell that wide, but every narrower kit cell is slid across
    ly, c = _new_cell("crtail_wide", 460 * 100)
    c.shapes(ly.layer(*LAYERS["li1"])).insert(db.Box(0, 0, 100, 100))
    gds = tmp_path / "wide.gds"
    ly.write(str(gds))
    r = check_not_kit_copy(gds, "crtail_wide")
    assert r.kit_cells_same_width == 0
    hist = kit_cells_per_width()
    expected = 4 * sum(n * (100 - round(w / 0.46) + 1) for w, n in hist.items() if w < 46)
    assert r.window_comparisons == expected
    assert r.comparisons == r.window_comparisons > 0
    assert r.equal_to == []
    assert r.passed


WIDE = 460 * 44  # 20.24 um


def _rails(ly, c, width):
    """kit-style power rails, full width, for both rows."""
    for y in (0, 2720, 5440):
        c.shapes(ly.layer(*LAYERS["li1"])).insert(db.Box(0, y - 85, width, y + 85))
        c.shapes(ly.layer(*LAYERS["met1"])).insert(db.Box(0, y - 240, width, y + 240))


def _own_devices(ly, c, xs):
    for x in xs:
        c.shapes(ly.layer(*LAYERS["diff"])).insert(db.Box(x, 300, x + 1300, 1100))
        c.shapes(ly.layer(*LAYERS["diff"])).insert(db.Box(x, 3900, x + 1300, 4900))
        c.shapes(ly.layer(*LAYERS["poly"])).insert(db.Box(x + 500, 150, x + 650, 5290))
        c.shapes(ly.layer(*LAYERS["li1"])).insert(db.Box(x + 170, 400, x + 340, 2300))
        c.shapes(ly.layer(*LAYERS["li1"])).insert(db.Box(x + 900, 3100, x + 1070, 5000))


def test_wide_cell_with_embedded_inv1_is_flagged_with_offset(tmp_path):
    ly, c = _new_cell("crtail_embed", WIDE)
    _rails(ly, c, WIDE)
    _own_devices(ly, c, [8000, 11000, 15000])
    kit = db.Layout()
    kit.read(str(kit_gds_path()))
    inv = kit.cell("sky130_fd_sc_hd__inv_1")
    for ld in LAYERS.values():
        reg = db.Region(inv.begin_shapes_rec(kit.find_layer(*ld))).moved(4600, 0)
        c.shapes(ly.layer(*ld)).insert(reg)
    gds = tmp_path / "embed.gds"
    ly.write(str(gds))
    r = check_not_kit_copy(gds, "crtail_embed")
    assert r.kit_cells_same_width == 0
    assert "sky130_fd_sc_hd__inv_1" in r.equal_to
    assert {"variant": "bottom:N", "kit_cell": "sky130_fd_sc_hd__inv_1",
            "offset_um": 4.6, "x_in_cell_um": 4.6} in r.matches
    assert not r.passed


def test_wide_synthetic_non_copy_passes(tmp_path):
    ly, c = _new_cell("crtail_wide_ok", WIDE)
    _rails(ly, c, WIDE)
    _own_devices(ly, c, [1000, 4600, 8000, 11000, 15000])
    gds = tmp_path / "wide_ok.gds"
    ly.write(str(gds))
    rep = tmp_path / "rep.json"
    r = check_not_kit_copy(gds, "crtail_wide_ok", rep)
    assert r.comparisons > 0 and r.window_comparisons > 0
    assert r.equal_to == [] and r.matches == []
    assert r.passed
    # rail-only stretches reproduce fill_*/tap cells: recorded, not flagged
    assert r.rail_only_window_matches
    assert json.loads(rep.read_text())["passed"] is True
