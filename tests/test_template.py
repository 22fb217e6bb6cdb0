"""Every cell follows the template: size on the site grid, rails, bias tracks, marker, li1 pins on grid."""
import pytest

import cells
from layout.template import BIAS_TRACKS, CELL_H, LI_GRID_X, LI_GRID_Y, RAIL_W, ROW_H, SITE_W, bias_y
from sizer import table

EPS = 1e-6


def _on_grid(v, pitch, offset):
    k = round((v - offset) / pitch)
    return abs(offset + k * pitch - v) < EPS


@pytest.mark.parametrize("name", cells.names())
def test_template(name):
    b = cells.builder(name)
    spec = table.cell(name)
    (bnd,) = b.shapes["prBoundary"]
    assert (bnd.x0, bnd.y0) == (0, 0) and abs(bnd.y1 - CELL_H) < EPS
    assert _on_grid(bnd.x1, SITE_W, 0), f"{name}: width {bnd.x1} is not a multiple of {SITE_W}"
    assert b.shapes["areaid.sc"] == [bnd]
    pins = {(p.name, p.layer): p for p in b.pins}
    # rails: VGND at both outer edges, VPWR in the middle, 0.48 um, full width, met1
    supplies = [p for p in b.pins if p.layer == "met1" and p.name in ("VPWR", "VGND")]
    rails = sorted((p.box.cy, p.name) for p in supplies)
    assert [n for _, n in rails] == ["VGND", "VPWR", "VGND"]
    assert [round(y, 3) for y, _ in rails] == [0, ROW_H, CELL_H]
    for p in supplies:
        assert abs(p.box.h - RAIL_W) < EPS and p.box.x0 == 0 and abs(p.box.x1 - bnd.x1) < EPS
    nx = int(bnd.x1 / LI_GRID_X[0]) + 2  # li1 grid columns across the whole cell
    # a signal pin may add a met1 pad (a stack on its li1 pin): it covers a met1 track point
    # of the kit's grid (x as li1, y 0.17 + 0.34 k) inside the net's li1 pin
    for p in b.pins:
        if p.layer == "met1" and p.name not in ("VPWR", "VGND"):
            li = [q.box for q in b.pins if q.name == p.name and q.layer == "li1"]
            assert li, f"{name}: met1 pin {p.name} has no li1 pin"
            pts = [(LI_GRID_X[1] + LI_GRID_X[0] * i, LI_GRID_Y[1] + LI_GRID_Y[0] * j) for i in range(nx) for j in range(20)]
            assert any(p.box.x0 - EPS <= x <= p.box.x1 + EPS and p.box.y0 - EPS <= y <= p.box.y1 + EPS
                       and any(q.x0 - EPS <= x <= q.x1 + EPS and q.y0 - EPS <= y <= q.y1 + EPS for q in li)
                       for x, y in pts), f"{name}: met1 pin {p.name} {p.box} shares no grid point with its li1 pin"
    # bias tracks: met2, own y each, full width
    for net in BIAS_TRACKS:
        p = pins[(net, "met2")]
        assert abs(p.box.cy - bias_y(net)) < EPS and p.box.x0 == 0 and abs(p.box.x1 - bnd.x1) < EPS
    # every CDL pin is drawn; signal pins are li1 shapes covering a li1 grid point
    drawn = {p.name for p in b.pins}
    assert set(spec.pins) == drawn, f"{name}: pins drawn {sorted(drawn)} vs CDL {sorted(spec.pins)}"
    for p in b.pins:
        if p.layer != "li1":
            continue
        xs = [LI_GRID_X[1] + LI_GRID_X[0] * i for i in range(nx)]
        ys = [LI_GRID_Y[1] + LI_GRID_Y[0] * j for j in range(20)]
        hit = [(x, y) for x in xs for y in ys
               if p.box.x0 - EPS <= x <= p.box.x1 + EPS and p.box.y0 - EPS <= y <= p.box.y1 + EPS]
        assert hit, f"{name}: pin {p.name} {p.box} covers no li1 grid point"
