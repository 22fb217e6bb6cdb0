"""lib/crtail.lef: regenerated from the cells' GDS it equals the committed file, and every pin
rect lies on a GDS shape of its layer carrying its net's label (a moved pin is caught)."""
from pathlib import Path

import pytest

import cells
from layout.gds import write_gds
from sizer import table
from views import lef

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("lefgds")
    for c in table.load_cells():
        write_gds(cells.builder(c), d / f"{c}.gds")
    return d


def test_lef_regenerates_equal(gds_dir):
    fresh = lef.lef(gds_dir, sorted(table.load_cells()))
    committed = (ROOT / "lib" / "crtail.lef").read_text()
    assert fresh == committed, "lib/crtail.lef is stale: run python -m views.lef after make"


def test_pins_lie_on_their_shapes(gds_dir):
    text = (ROOT / "lib" / "crtail.lef").read_text()
    assert lef.check_pins_on_shapes(text, gds_dir) == []
    pins = lef.parse_pins(text)
    assert set(pins) == set(table.load_cells())
    for c, p in pins.items():
        assert set(p) == set(table.cell(c).pins)


def test_moved_pin_is_caught(gds_dir):
    text = (ROOT / "lib" / "crtail.lef").read_text()
    # move crs_buf_x1's A pin 1 um to the right: off its pad
    pins = lef.parse_pins(text)
    (layer, (x0, y0, x1, y1)), = pins["crs_buf_x1"]["A"]
    old = f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"
    start = text.index("MACRO crs_buf_x1")
    i = text.index(old, text.index("PIN A\n", start))
    bad = text[:i] + f"RECT {x0 + 1:.3f} {y0:.3f} {x1 + 1:.3f} {y1:.3f} ;" + text[i + len(old):]
    problems = lef.check_pins_on_shapes(bad, gds_dir)
    assert any(p.startswith("crs_buf_x1/A:") for p in problems), problems
