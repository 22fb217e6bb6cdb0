"""crs_d2c: MCML differential A/A_N to a CMOS single-rail Y = A, for 0.5 V.

Floorplan (crs_buf_x1's centre with one island, layout/xcell.py):
  - left end: the mirror island (n-well tied to X): MP1 below the VPWR rail
    (diode: gate, drain and bulk on X), MP2 above it (gate X, drain Y); the tap
    column on the inner end is X, and MP2's drain strap runs past it to the
    Y column, which drops to the pair's drain strap and carries the Y pin
  - centre, lower row: the pair MB [MA], gate A_N [A], drain Y [X], sources on a
    strap above them (TAIL); gate pads meet in the middle (input pins)
  - centre, upper row: the tail MT (gate VBN), sources on the top VGND strip; a p+ tap
  - MA's drain (X) reaches the island's tap column on one met1 track
"""
from __future__ import annotations

from layout.builder import Box, CellBuilder, MirroredView
from layout.common import edge_keepout_li
from layout.mcml import island_edge_margin
from layout.primitives import gate_pad_reach, li_to_met2, mos, mos_width, tap, tap_min_box
from layout.template import (pin_pad_half, pin_y_above_rail, CELL_H, HD_LI_RAIL_H, HD_NWELL_OVERHANG, RAIL_W, ROW_H, SITE_W, bias_y, frame,
                             li_grid_x, li_grid_y, nearest_li_x)
from layout.xcell import mcon_pad_dims, pisland, pisland_width, tail_implants, track
from rules import R, snap
from sizer.table import device

CELL = "crs_d2c"
GRID = SITE_W
Y_PIN_ROW = 3  # li1 grid row of the Y pin (y = 1.19)
X_TRACK_ROW = 5  # the X met1 track sits on li1 grid row 5's height (y = 1.87)




def build(cell: str = CELL) -> CellBuilder:
    mt, ma, mb = device(cell, "MT"), device(cell, "MA"), device(cell, "MB")
    p1, p2 = device(cell, "MP1"), device(cell, "MP2")
    assert (ma.w, ma.l, ma.nf) == (mb.w, mb.l, mb.nf)
    b = CellBuilder(cell)
    enc = R("licon.5c")

    # --- x plan -------------------------------------------------------------------------
    x_isl = island_edge_margin()
    x_isl_end = snap(x_isl + pisland_width([p1, p2]))
    tap_x1 = snap(x_isl_end - R("difftap.10"))  # the tap column's right edge
    # Y column on a li1 grid column, li.3 right of the tap column
    ycx = nearest_li_x(tap_x1 + R("li.3") + R("li.1") / 2)
    while ycx - R("li.1") / 2 < tap_x1 + R("li.3") - 1e-9:
        ycx = snap(ycx + GRID)
    ycol = Box(snap(ycx - R("li.1") / 2), 0, snap(ycx + R("li.1") / 2), 0)  # x only
    pair_w = mos_width(mb.l, mb.nf)
    pad_off = snap(R("li.3") - enc + R("licon.1") / 2)
    mb_x0_min = snap(max(x_isl_end + R("difftap.9"), ycol.x1 + R("li.3") - enc))
    k = 0
    while li_grid_x(k) - pad_off - pair_w < mb_x0_min - 1e-9:
        k += 1
    pad_a_n = li_grid_x(k)
    mb_x1 = snap(pad_a_n - pad_off)
    j = 1
    while 2 * pad_off + j * GRID - 2 * gate_pad_reach() < R("poly.2") - 1e-9:
        j += 1
    axis = snap(pad_a_n + j * GRID / 2)
    ma_x1 = snap(2 * axis - (mb_x1 - pair_w))  # MA's diffusion right end
    # right end: the pair keeps difftap.9 from an hd neighbour's overhanging VPWR n-well
    tail_w = mos_width(mt.l, mt.nf)
    tap_w = tap_min_box(0, 0).w
    right = max(ma_x1 + HD_NWELL_OVERHANG + R("difftap.9"),
                axis + tail_w / 2 + R("difftap.3") + tap_w + R("difftap.3"))
    n_sites = int(-(-round(right * 1000) // round(SITE_W * 1000)))
    f = frame(b, n_sites)
    width = f.width

    # --- y plan -------------------------------------------------------------------------
    pair_y0 = snap(edge_keepout_li() + R("poly.8") + R("licon.1") + 2 * R("licon.8a"))
    tail_yd1 = snap(CELL_H - HD_LI_RAIL_H / 2 - R("li.3") - R("li.5") + enc)
    tail_y0 = snap(tail_yd1 - mt.w)
    pin_y = pin_y_above_rail(RAIL_W / 2)

    # --- mirror island ----------------------------------------------------------------------
    isl = pisland(b, x_nwell=x_isl, low=p1, high=p2, tap_joins=("low",), diodes=("low",))
    hi = isl.rows["high"]

    # --- pair: MB (left, gate A_N, drain Y) and MA (mirrored, gate A, drain X) --------------
    geo = {}
    for side, view, dev, gate in (("left", b, mb, "A_N"), ("right", MirroredView(b, axis), ma, "A")):
        g = mos(view, x0=snap(mb_x1 - pair_w), y0=pair_y0, w=dev.w, l=dev.l, nf=dev.nf,
                kind="n", lvt=True, side="down", pads=("right",))
        pad = g.gate_pads["right"]
        view.pin(gate, "li1", Box(pad.x0, pad.y0, pad.x1, snap(pin_y + R("li.1") / 2)))
        view.landmarks[f"gate_pad_{gate}"] = pad
        geo[side] = g
    gl = geo["left"]
    mirror = lambda bx: Box(2 * axis - bx.x1, bx.y0, 2 * axis - bx.x0, bx.y1)  # noqa: E731
    gr_dcols = [mirror(c) for c in geo["right"].d_cols]
    # sources of both halves meet across the middle (TAIL)
    b.rect("li1", Box(gl.s_strap.x0, gl.s_strap.y0, snap(2 * axis - gl.s_strap.x0), gl.s_strap.y1))

    # --- Y: MP2's drain strap -> Y column -> MB's drain strap ------------------------------
    ycol = b.rect("li1", Box(ycol.x0, gl.d_strap.y0, ycol.x1, hi.d_strap.y1))
    b.rect("li1", Box(hi.d_strap.x0, hi.d_strap.y0, ycol.x1, hi.d_strap.y1))
    b.rect("li1", Box(ycol.x0, gl.d_strap.y0, gl.d_strap.x1, gl.d_strap.y1))
    b.landmarks["y_column"] = ycol
    oy = li_grid_y(Y_PIN_ROW)
    b.pin("Y", "li1", Box(ycol.x0, snap(oy - R("li.1") / 2), ycol.x1, snap(oy + R("li.1") / 2)))

    # --- X: MA's middle drain column -> island tap column, one met1 track -----------------
    ty = li_grid_y(X_TRACK_ROW)
    _, py = mcon_pad_dims()
    assert ty - py / 2 >= oy + pin_pad_half() + R("m1.2") - 1e-9
    assert ty + py / 2 + R("m1.2") <= ROW_H - RAIL_W / 2 + 1e-9
    xcol = gr_dcols[len(gr_dcols) // 2]
    assert xcol.y0 <= ty - R("ct.1") / 2 and isl.tap.y0 <= ty - R("ct.1") / 2
    b.landmarks["x_track"] = track(b, ty, [isl.tap.cx, xcol.cx])

    # --- tail, centred on the axis, gate pad left, p+ tap right ---------------------------
    tx0 = snap(axis - tail_w / 2)
    assert tx0 - gate_pad_reach() >= isl.nwell.x1 + R("difftap.9") - 1e-9 or tail_y0 >= isl.nwell.y1 + R("difftap.9")
    t = mos(b, x0=tx0, y0=tail_y0, w=mt.w, l=mt.l, nf=mt.nf, kind="n", lvt=True, side="down", pads=("left",))
    tail_implants(b, t.diff, width)
    join = b.rect("li1", Box(snap(axis - R("li.1") / 2), gl.s_strap.y0, snap(axis + R("li.1") / 2), t.d_strap.y1))
    b.landmarks["tail_join"] = join
    pad = t.gate_pads["left"]
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(bias_y("VBN") + R("li.1") / 2)))
    li_to_met2(b, pad.cx, bias_y("VBN"))
    tb = tap_min_box(snap(t.diff.x1 + R("difftap.3")), t.diff.y0)
    cover = tap(b, "p", tb)
    b.rect("li1", Box(cover.x0, cover.y0, cover.x1, CELL_H))
    assert width >= tb.x1
    return b


if __name__ == "__main__":
    bb = build()
    print(bb.name, max(x.x1 for x in bb.shapes["prBoundary"]))
