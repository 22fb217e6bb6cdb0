"""crs_c2d: CMOS single-rail A (0 / VDD) to MCML differential Y = A, for 0.5 V.

Circuit: a static CMOS inverter (MIN: nfet_01v8_lvt, MIP: pfet_01v8) makes AB = not A at
full CMOS swing; A and AB drive the crs_buf_x1 core (pair MA/MB on the tail MT, loads
MPY/MPN). Both pair gates always sit at opposite rails, so the tail current is fully
steered in either state and the supply current does not follow A (the inverter draws only
its leakage, pA, at rest).

Floorplan (left to right):
  - crs_buf_x1's core: Y island | MB (gate AB) MA (gate A), pads meeting at the axis |
    Y_N island (mirrored about the axis); the tail MT over the pair, a p+ tap beside it
  - the inverter, right of the Y_N island (its own n-well a nwell.2a away from the
    island's): MIN in the lower row, sources strapped below it onto the bottom VGND li strip,
    gate bar and drain strap above; MIP in the upper row (an n-well tied
    to VPWR by its own tap, sources on the VPWR rail), gate bar and drain strap above.
    The two gate pads sit one above the other and are joined by one li1 column (A); the
    drain straps run right, past MIP's well tap, to one li1 column (AB)
  - two met1 tracks in the lower half: A (MA's gate riser to the A column) and
    AB (MB's gate riser to the AB column)
"""
from __future__ import annotations

from layout.builder import Box, CellBuilder, MirroredView
from layout.common import edge_keepout_li
from layout.mcml import island_edge_margin, island_width, load_island
from layout.primitives import gate_pad_reach, li_to_met2, mos, mos_width, tap, tap_min_box
from layout.template import (pin_pad_half, pin_y_above_rail, CELL_H, HD_LI_RAIL_H, RAIL_W, ROW_H, SITE_W, bias_y, frame, li_grid_x,
                             li_grid_y, nearest_li_x)
from layout.xcell import mcon_pad_dims, pisland, tail_implants, track
from rules import R, snap
from sizer.table import device

CELL = "crs_c2d"
GRID = SITE_W
OUT_PIN_ROW = 3  # li1 grid row of the output pins (y = 1.19), below the met1 tracks


def build(cell: str = CELL) -> CellBuilder:
    mt, ma, mb = device(cell, "MT"), device(cell, "MA"), device(cell, "MB")
    py, pn = device(cell, "MPY"), device(cell, "MPN")
    inn, inp = device(cell, "MIN"), device(cell, "MIP")
    assert (ma.w, ma.l, ma.nf) == (mb.w, mb.l, mb.nf) and (py.w, py.l, py.nf, py.m) == (pn.w, pn.l, pn.nf, pn.m)
    b = CellBuilder(cell)
    enc = R("licon.5c")
    reach = gate_pad_reach()

    # --- x plan -------------------------------------------------------------------------------
    x_isl = island_edge_margin()
    x_isl_end = snap(x_isl + island_width(py))
    pair_w = mos_width(mb.l, mb.nf)
    pad_off = snap(R("li.3") - enc + R("licon.1") / 2)
    k = 0
    while li_grid_x(k) - pad_off - pair_w < x_isl_end + R("difftap.9") - 1e-9:
        k += 1
    pad_ab = li_grid_x(k)  # MB's gate pad centre
    mb_x1 = snap(pad_ab - pad_off)
    j = 1
    while 2 * pad_off + j * GRID - 2 * reach < R("poly.2") - 1e-9:
        j += 1
    axis = snap(pad_ab + j * GRID / 2)
    yn_well_x1 = snap(2 * axis - x_isl)  # right edge of the Y_N island's n-well
    # the inverter: MIP's n-well (VPWR) a nwell.2a from the Y_N island's (Y_N); MIN's diffusion
    # starts where MIP's does, so their gate pads line up
    x_inv_diff = snap(yn_well_x1 + R("nwell.2a") + R("difftap.8"))
    in_w = max(mos_width(inn.l, inn.nf), mos_width(inp.l, inp.nf))
    inv_well_x1 = snap(x_inv_diff + mos_width(inp.l, inp.nf) + R("difftap.3") + R("licon.1") + R("difftap.10"))
    assert x_inv_diff + in_w <= inv_well_x1
    need = inv_well_x1 + x_isl  # the AB column sits in the edge margin, li.3 outside the tap
    n_sites = int(-(-round(need * 1000) // round(SITE_W * 1000)))
    f = frame(b, n_sites)
    width = f.width

    # --- y plan -------------------------------------------------------------------------------
    pair_y0 = snap(edge_keepout_li() + R("poly.8") + R("licon.1") + 2 * R("licon.8a"))
    tail_yd1 = snap(CELL_H - HD_LI_RAIL_H / 2 - R("li.3") - R("li.5") + enc)
    pin_y = pin_y_above_rail(RAIL_W / 2)
    _, pyd = mcon_pad_dims()
    pad_half = pin_pad_half()
    a_y = snap(li_grid_y(OUT_PIN_ROW) + pad_half + R("m1.2") + pyd / 2)  # clear of the output pins' access pads
    ab_y = snap(a_y + pyd + R("m1.2"))
    assert ab_y + pyd / 2 + R("m1.2") <= ROW_H - RAIL_W / 2 + 1e-9

    # --- buf core: islands Y (left), Y_N (mirrored about the axis), pair --------------------
    geo, isl = {}, {}
    for side, view, dev, load, gate, out in (("left", b, mb, py, "AB", "Y"),
                                            ("right", MirroredView(b, axis), ma, pn, "A", "Y_N")):
        g = mos(view, x0=snap(mb_x1 - pair_w), y0=pair_y0, w=dev.w, l=dev.l, nf=dev.nf,
                kind="n", lvt=True, side="down", pads=("right",))
        il = load_island(view, x_nwell=x_isl, dev=load, drain_down_to=g.d_strap.y0)
        view.rect("li1", Box(il.drain.x0, g.d_strap.y0, g.d_strap.x1, g.d_strap.y1))
        pad = g.gate_pads["right"]
        view.landmarks[f"gate_pad_{gate}"] = pad
        rise_to = a_y if gate == "A" else ab_y
        view.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(rise_to + R("ct.1") / 2)))
        if gate == "A":
            view.pin("A", "li1", Box(pad.x0, pad.y0, pad.x1, snap(pin_y + R("li.1") / 2)))
        ox = nearest_li_x(il.drain.cx)
        oy = li_grid_y(OUT_PIN_ROW)
        tab = Box(min(il.drain.x0, snap(ox - R("li.1") / 2)), snap(oy - R("li.1") / 2),
                  max(il.drain.x1, snap(ox + R("li.1") / 2)), snap(oy + R("li.1") / 2))
        assert tab.x1 + R("li.3") <= g.s_cols[0].x0 + 1e-9, f"{cell}: output tab too close to the pair"
        view.pin(out, "li1", tab)
        geo[side], isl[side] = g, il
    gl = geo["left"]
    mirror_axis = lambda bx: Box(2 * axis - bx.x1, bx.y0, 2 * axis - bx.x0, bx.y1)  # noqa: E731
    b.rect("li1", Box(gl.s_strap.x0, gl.s_strap.y0, snap(2 * axis - gl.s_strap.x0), gl.s_strap.y1))
    pad_a = mirror_axis(geo["right"].gate_pads["right"])
    pad_b = gl.gate_pads["right"]

    # --- tail MT over the pair ----------------------------------------------------------------
    tail_w = mos_width(mt.l, mt.nf)
    t = mos(b, x0=snap(axis - tail_w / 2), y0=snap(tail_yd1 - mt.w), w=mt.w, l=mt.l, nf=mt.nf,
            kind="n", lvt=True, side="down", pads=("left",))
    tail_implants(b, t.diff, width)
    b.landmarks["tail_join"] = b.rect("li1", Box(snap(axis - R("li.1") / 2), gl.s_strap.y0,
                                                 snap(axis + R("li.1") / 2), t.d_strap.y1))
    _vbn_gate(b, t)
    tb = tap_min_box(snap(t.diff.x1 + R("difftap.3")), t.diff.y0)
    cover = tap(b, "p", tb)
    b.rect("li1", Box(cover.x0, cover.y0, cover.x1, CELL_H))

    # --- the inverter: MIN (lower row) and MIP (upper row, its own VPWR n-well) ----------------
    x_inv = snap(x_inv_diff)
    # MIN's implants keep their full spacing from the bottom edge, where a row stacked below
    # may end a band of its own (a tail's nsdm/lvtn); its source strap drops onto the VGND strip
    yn0 = snap(max(R("nsd.5a") + R("nsd.2"), R("lvtn.3a") / 2 + R("lvtn.2")))
    mn = mos(b, x0=x_inv, y0=yn0, w=inn.w, l=inn.l, nf=inn.nf, kind="n", lvt=True, side="up", pads=("left",))
    b.rect("li1", Box(mn.s_strap.x0, 0, mn.s_strap.x1, mn.s_strap.y1))
    pi = pisland(b, x_nwell=snap(x_inv - R("difftap.8")), high=inp, tap_to_vpwr=True)
    mp = pi.rows["high"]
    assert pi.nwell.x0 >= yn_well_x1 + R("nwell.2a") - 1e-9
    assert mn.diff.y1 + R("difftap.9") <= pi.nwell.y0 + 1e-9
    pad_n, pad_p = mn.gate_pads["left"], mp.gate_pads["left"]
    assert abs(pad_n.x0 - pad_p.x0) < 1e-9
    b.landmarks["gate_pad_MIN"] = pad_n
    a_lo = min(pad_n.y0, snap(a_y - R("ct.1") / 2))
    assert a_lo >= mn.s_strap.y1 + R("li.3") - 1e-9
    b.landmarks["a_column"] = a_col = b.rect("li1", Box(pad_n.x0, a_lo, pad_n.x1, pad_p.y1))
    assert a_col.x1 + R("li.3") <= mp.s_strap.x0 + 1e-9
    # AB: both drain straps run right, past the well tap column, to one li1 column
    abx0 = snap(pi.tap.x1 + R("li.3"))
    ab_col = b.rect("li1", Box(abx0, mn.d_strap.y0, snap(abx0 + R("li.1")), mp.d_strap.y1))
    assert mp.d_strap.y0 >= pi.tap.y1 + R("li.3") - 1e-9
    for g in (mn, mp):
        b.rect("li1", Box(g.d_strap.x0, g.d_strap.y0, ab_col.x1, g.d_strap.y1))
    b.landmarks["ab_column"] = ab_col
    assert ab_col.x1 <= width - R("li.3") and ab_col.y0 <= ab_y - R("ct.1") / 2 and a_col.y0 <= a_y - R("ct.1") / 2

    # --- met1 tracks ----------------------------------------------------------------------
    b.landmarks["track_A"] = track(b, a_y, [pad_a.cx, a_col.cx])
    b.landmarks["track_AB"] = track(b, ab_y, [pad_b.cx, ab_col.cx])
    return b


def _vbn_gate(b, t) -> None:
    """A top-row tail's gate pad rises to the VBN track."""
    pad = t.gate_pads["left"]
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(bias_y("VBN") + R("li.1") / 2)))
    li_to_met2(b, pad.cx, bias_y("VBN"))
