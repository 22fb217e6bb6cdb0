"""crs_c2d: CMOS single-rail A (0 / VDD) to MCML differential Y = A, for 0.5 V.

Circuit: an MCML half-circuit (MIL load at VBP with bulk on drain, MIA gate A, MIT tail
of I_SS/2 at VBN) makes AB = not A at MCML levels (VDD, VDD - swing); A and AB drive the
crs_buf_x1 core (pair MA/MB on the tail MT, loads MPY/MPN), so the pair always sees at
least the MCML swing between its gates (A = VDD vs AB = VDD - swing; A = 0 vs AB = VDD).

Floorplan (left to right):
  - crs_buf_x1's core: Y island | MB (gate AB) MA (gate A), pads meeting at the axis |
    Y_N island (mirrored about the axis); the tail MT over the pair, a p+ tap beside it
  - MIA (lower row) with MIT over it (upper row), between the Y_N island and
  - the AB island (mirrored: drain column on its inner end) at the right end
  - two met1 tracks in the lower half: A (MA's gate riser to MIA's gate riser) and
    AB (MB's gate riser, MIA's drain, the AB island's drain column)
"""
from __future__ import annotations

from layout.builder import Box, CellBuilder, MirroredView
from layout.common import edge_keepout_li
from layout.mcml import island_edge_margin, island_width, load_island
from layout.primitives import gate_pad_reach, li_to_met2, mos, mos_width, tap, tap_min_box
from layout.template import (pin_pad_half, pin_y_above_rail, CELL_H, HD_LI_RAIL_H, RAIL_W, ROW_H, SITE_W, bias_y, frame, li_grid_x,
                             li_grid_y, nearest_li_x)
from layout.xcell import mcon_pad_dims, tail_implants, track
from rules import R, snap
from sizer.table import device

CELL = "crs_c2d"
GRID = SITE_W
OUT_PIN_ROW = 3  # li1 grid row of the output pins (y = 1.19), below the met1 tracks
A_TRACK_ROW = 4  # met1 track heights: li1 grid rows 4 (1.53) and 5 (1.87) + half a row
AB_TRACK_Y_ROWS = 5.5




def build(cell: str = CELL) -> CellBuilder:
    mt, ma, mb = device(cell, "MT"), device(cell, "MA"), device(cell, "MB")
    py, pn, pl = device(cell, "MPY"), device(cell, "MPN"), device(cell, "MIL")
    it, ia = device(cell, "MIT"), device(cell, "MIA")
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
    # MIA / MIT: gate pads on the left, difftap.9 from the Y_N island's n-well
    x_inv = snap(yn_well_x1 + R("difftap.9") + reach)
    it_w, ia_w = mos_width(it.l, it.nf), mos_width(ia.l, ia.nf)
    ab_well_x0_min = snap(x_inv + max(it_w, ia_w) + R("difftap.9"))
    need = ab_well_x0_min + island_width(pl) + x_isl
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

    # --- the AB half-circuit: MIA (lower row), MIT over it, the AB island at the right end ---
    mia = mos(b, x0=x_inv, y0=pair_y0, w=ia.w, l=ia.l, nf=ia.nf, kind="n", lvt=True, side="down", pads=("left",))
    ab_isl = load_island(MirroredView(b, width / 2), x_nwell=x_isl, dev=pl, drain_down_to=snap(ab_y - R("ct.1")))
    ab_drain = Box(width - ab_isl.drain.x1, ab_isl.drain.y0, width - ab_isl.drain.x0, ab_isl.drain.y1)
    ab_well_x0 = snap(width - ab_isl.nwell.x1)
    assert ab_well_x0 >= mia.diff.x1 + R("difftap.9") - 1e-9
    mit = mos(b, x0=x_inv, y0=snap(tail_yd1 - it.w), w=it.w, l=it.l, nf=it.nf, kind="n", lvt=True,
              side="down", pads=("left",))
    assert ab_well_x0 >= mit.diff.x1 + R("difftap.9") - 1e-9
    tail_implants(b, mit.diff, width)
    rx = snap(mia.s_strap.cx)
    b.rect("li1", Box(snap(rx - R("li.1") / 2), mit.d_strap.y0, mit.d_strap.x1, mit.d_strap.y1))
    b.landmarks["riser_MIT"] = b.rect("li1", Box(snap(rx - R("li.1") / 2), mia.s_strap.y0,
                                                 snap(rx + R("li.1") / 2), mit.d_strap.y1))
    _vbn_gate(b, mit)
    pad_ia = mia.gate_pads["left"]
    b.rect("li1", Box(pad_ia.x0, pad_ia.y0, pad_ia.x1, snap(a_y + R("ct.1") / 2)))
    b.landmarks["gate_pad_MIA"] = pad_ia

    # --- met1 tracks ----------------------------------------------------------------------
    b.landmarks["track_A"] = track(b, a_y, [pad_a.cx, pad_ia.cx])
    d_ia = mia.d_cols[len(mia.d_cols) // 2]
    assert d_ia.y0 <= ab_y - R("ct.1") / 2 <= d_ia.y1 and ab_drain.y0 <= ab_y - R("ct.1") / 2
    b.landmarks["track_AB"] = track(b, ab_y, [pad_b.cx, d_ia.cx, ab_drain.cx])
    return b


def _vbn_gate(b, t) -> None:
    """A top-row tail's gate pad rises to the VBN track."""
    pad = t.gate_pads["left"]
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(bias_y("VBN") + R("li.1") / 2)))
    li_to_met2(b, pad.cx, bias_y("VBN"))
