"""Pin access as the router sees lib/crtail.lef (views/pin_access.py).

Every signal pin of every cell has a point where the plain via stack li1 -> met1 -> met2 -> met3
lands clear of every other net's metal (rule spacing), and every MCML cell has one on the kit's
track grid. A routed block found the opposite at crs_xor2_x1 / crs_and2_x1/x2: their A_N join ran
on met2 along the pin row right over the B / B_N pins, the met1 around them was taken, and the
router left across the VGND rail (four met1 shorts). The damage test puts such a strap back.
The bias pins: a segment of the full-width track (views/lef.py), the rest of the track met2 OBS."""
from __future__ import annotations

import re
from pathlib import Path

from views import pin_access as pa
from views.lef import BIAS_ACCESS_TRACKS, bias_pin_segment

ROOT = Path(__file__).resolve().parent.parent
LEF = (ROOT / "lib" / "crtail.lef").read_text()
WDDL = ("crs_wddl_and2", "crs_wddl_or2")  # CMOS cells drawn like the kit's: pins reached off the track grid


def test_every_signal_pin_has_a_via_stack_access_point():
    assert pa.blocked_pins(LEF, on_grid=False) == {}


def test_mcml_pins_have_on_grid_access_points():
    blocked = {c: p for c, p in pa.blocked_pins(LEF, on_grid=True).items() if c not in WDDL}
    assert blocked == {}


def test_a_strap_over_a_pin_is_caught():
    """crs_xor2_x1 with a met2 wire of another net along the pin row over B (the old A_N join)."""
    macros = pa.parse_macros(LEF)
    m = macros["crs_xor2_x1"]
    assert pa.access_points(m, "B")
    (x0, y0, x1, y1), = [r for l, r in m.pins["B"] if l == "li1"]
    strap = (x0 - 2.0, 0.78, x1 + 2.0, 0.92)  # where the A_N join ran: y 0.78 .. 0.92
    bad = pa.Macro(m.name, m.size, m.pins, m.uses, m.obs + [("met2", strap)])
    assert pa.access_points(bad, "B") == [] and pa.access_points(bad, "B", on_grid=False) == []


def test_bias_pins_are_a_segment_and_the_track_is_obstruction():
    macros = pa.parse_macros(LEF)
    for name, m in macros.items():
        w = m.size[0]
        seg = bias_pin_segment(w)
        for net in ("VBN", "VBP"):
            rects = [r for l, r in m.pins.get(net, []) if l == "met2"]
            if not rects:
                continue
            if seg is None:  # too narrow to cut: the whole track is the pin
                assert all(r[0] == 0 and abs(r[2] - w) < 1e-6 for r in rects), (name, net)
                continue
            assert all(abs(r[0] - seg[0]) < 1e-6 and abs(r[2] - seg[1]) < 1e-6 for r in rects), (name, net, rects)
            assert abs(seg[1] - seg[0] - BIAS_ACCESS_TRACKS * 0.46) < 1e-6
            # the rest of the track is obstruction on both sides
            y0, y1 = rects[0][1], rects[0][3]
            obs = [r for l, r in m.obs if l == "met2" and abs(r[1] - y0) < 1e-6 and abs(r[3] - y1) < 1e-6]
            assert any(r[0] == 0 and abs(r[2] - seg[0]) < 1e-6 for r in obs), (name, net)
            assert any(abs(r[0] - seg[1]) < 1e-6 and abs(r[2] - w) < 1e-6 for r in obs), (name, net)
    assert bias_pin_segment(0.46) is None and bias_pin_segment(17.94) is not None


def test_no_cell_met2_where_a_pdn_drops_its_vias():
    """pdngen drops via stacks from the straps onto the met1 rails, with met2 (and met3) pads the
    rail's height: a cell's met2 inside a rail's band (+ m2.2) would be shorted to that rail (a
    join bridge under VPWR did exactly that in the block: LVS found A shorted to VPWR)."""
    from rules import R
    from layout.template import CELL_H, RAIL_W, ROW_H

    bands = [(y - RAIL_W / 2 - R("m2.2"), y + RAIL_W / 2 + R("m2.2")) for y in (0.0, ROW_H, CELL_H)]
    hits = []
    for name, m in pa.parse_macros(LEF).items():
        rects = [(p, r) for p, rs in m.pins.items() for l, r in rs if l == "met2"] + [("OBS", r) for l, r in m.obs if l == "met2"]
        for p, (x0, y0, x1, y1) in rects:
            if any(y0 < b1 - 1e-9 and y1 > b0 + 1e-9 for b0, b1 in bands):
                hits.append((name, p, (x0, y0, x1, y1)))
    assert hits == []
