"""crs_buf_x1: MCML buffer, Y = A (differential), for 0.5 V.

Floorplan (left half drawn, right half mirrored; nets in brackets are the right half's):
  - outer ends: a load island per output, Y [Y_N]: pfet_01v8 loads, bulk on drain
  - centre, lower row: the pair MB [MA], gate A_N [A], drain Y [Y_N], sources on
    a strap above them (TAIL); gate pads meet in the middle, where the input
    pins rise to a free li1 grid point
  - centre, upper row: the tail MT (gate VBN), sources on the top VGND strip,
    drain strap joined to the pair's source strap; a p+ tap beside it
"""
from __future__ import annotations

from layout.builder import Box, CellBuilder, MirroredView
from layout.common import edge_keepout_li
from layout.mcml import island_edge_margin, island_width, load_island
from layout.primitives import gate_pad_reach, li_to_met2, mos, mos_width, tap, tap_min_box
from layout.template import (pin_y_above_rail, CELL_H, HD_LI_RAIL_H, RAIL_W, SITE_W, bias_y, frame, li_grid_x,
                             li_grid_y, nearest_li_x)
from rules import R, snap
from sizer.table import device

CELL = "crs_buf_x1"
GRID = SITE_W  # li1 x pitch = site width
OUT_PIN_ROW = 5  # li1 grid row of the output pins (y = 1.87: clear of both rails' met1)




def build(cell: str = CELL) -> CellBuilder:
    mt, ma, mb = device(cell, "MT"), device(cell, "MA"), device(cell, "MB")
    py, pn = device(cell, "MPY"), device(cell, "MPN")
    assert (ma.w, ma.l, ma.nf) == (mb.w, mb.l, mb.nf) and (py.w, py.l, py.nf, py.m) == (pn.w, pn.l, pn.nf, pn.m)
    b = CellBuilder(cell)
    enc = R("licon.5c")

    # --- x plan (left half) -------------------------------------------------------
    x_isl = island_edge_margin()
    x_isl_end = snap(x_isl + island_width(py))
    pair_w = mos_width(mb.l, mb.nf)
    pad_off = snap(R("li.3") - enc + R("licon.1") / 2)  # pad centre beyond the diffusion end
    mb_x0_min = snap(x_isl_end + R("difftap.9"))
    k = 0
    while li_grid_x(k) - pad_off - pair_w < mb_x0_min - 1e-9:
        k += 1
    pad_a_n = li_grid_x(k)  # MB's gate pad centre: the A_N pin column
    mb_x1 = snap(pad_a_n - pad_off)
    # the two gate bars (each reaching gate_pad_reach past its diffusion) need poly.2 between them
    j = 1
    while 2 * pad_off + j * GRID - 2 * gate_pad_reach() < R("poly.2") - 1e-9:
        j += 1
    width = snap(2 * pad_a_n + j * GRID)  # pads at pad_a_n and width - pad_a_n: j grid steps apart
    n_sites = round(width / SITE_W)
    f = frame(b, n_sites)
    assert abs(f.width - width) < 1e-6

    # --- y plan -----------------------------------------------------------------------
    pair_y0 = snap(edge_keepout_li() + R("poly.8") + R("licon.1") + 2 * R("licon.8a"))
    tail_yd1 = snap(CELL_H - HD_LI_RAIL_H / 2 - R("li.3") - R("li.5") + enc)  # source strap = VGND strip
    tail_y0 = snap(tail_yd1 - mt.w)
    pair_s_strap_top = snap(pair_y0 + mb.w - enc + R("li.5") + R("li.3") + R("li.1"))
    assert tail_y0 - R("poly.8") - R("licon.1") - 2 * R("licon.8a") >= pair_s_strap_top + R("li.3") - 1e-9, \
        f"{cell}: tail W {mt.w} too wide for the upper row"
    pin_y = pin_y_above_rail(RAIL_W / 2)

    # --- halves: island + pair device (left: Y, A_N, MB; right: Y_N, A, MA) ----------
    halves = {}
    for side, view, dev, load, gate, out in (("left", b, mb, py, "A_N", "Y"),
                                            ("right", MirroredView(b, width / 2), ma, pn, "A", "Y_N")):
        g = mos(view, x0=snap(mb_x1 - pair_w), y0=pair_y0, w=dev.w, l=dev.l, nf=dev.nf,
                kind="n", lvt=True, side="down", pads=("right",))
        isl = load_island(view, x_nwell=x_isl, dev=load, drain_down_to=g.d_strap.y0)
        # drain strap out to the island's drain column, under the pair's first source column
        view.rect("li1", Box(isl.drain.x0, g.d_strap.y0, g.d_strap.x1, g.d_strap.y1))
        # input pin: the gate pad rises to a li1 grid point clear of the VGND rail
        pad = g.gate_pads["right"]
        view.pin(gate, "li1", Box(pad.x0, pad.y0, pad.x1, snap(pin_y + R("li.1") / 2)))
        # output pin on the drain column at a grid point (tab out if the column misses it)
        ox = nearest_li_x(isl.drain.cx)
        oy = li_grid_y(OUT_PIN_ROW)
        tab = Box(min(isl.drain.x0, snap(ox - R("li.1") / 2)), snap(oy - R("li.1") / 2),
                  max(isl.drain.x1, snap(ox + R("li.1") / 2)), snap(oy + R("li.1") / 2))
        assert tab.x1 + R("li.3") <= g.s_cols[0].x0 + 1e-9, f"{cell}: output tab too close to the pair"
        view.pin(out, "li1", tab)
        halves[side] = (g, isl)
        view.landmarks[f"gate_pad_{gate}"] = pad

    gl, _ = halves["left"]
    # the pair's source straps meet across the middle (TAIL)
    s_y0, s_y1 = gl.s_strap.y0, gl.s_strap.y1
    b.rect("li1", Box(gl.s_strap.x0, s_y0, snap(width - gl.s_strap.x0), s_y1))

    # --- tail, centred, gate pad on its left, p+ tap on its right -----------------------
    tail_w = mos_width(mt.l, mt.nf)
    tx0 = snap(width / 2 - tail_w / 2)
    t = mos(b, x0=tx0, y0=tail_y0, w=mt.w, l=mt.l, nf=mt.nf, kind="n", lvt=True, side="down", pads=("left",))
    # implants and lvtn reach the top edge, where a neighbour row's own meet them
    b.rect("nsdm", Box(t.diff.x0 - R("nsd.5a"), t.diff.y0, t.diff.x1 + R("nsd.5a"), CELL_H))
    b.rect("lvtn", Box(t.diff.x0 - R("lvtn.3a") / 2, t.diff.y0, t.diff.x1 + R("lvtn.3a") / 2, CELL_H))
    # tail drain strap to the pair's sources: the one wire of node TAIL
    join = b.rect("li1", Box(snap(width / 2 - R("li.1") / 2), s_y0, snap(width / 2 + R("li.1") / 2), t.d_strap.y1))
    b.landmarks["tail_join"] = join
    b.rect("li1", Box(t.d_strap.x0, t.d_strap.y0, t.d_strap.x1, t.d_strap.y1))
    # VBN: the tail's gate pad rises to the VBN track
    pad = t.gate_pads["left"]
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(bias_y("VBN") + R("li.1") / 2)))
    li_to_met2(b, pad.cx, bias_y("VBN"))
    # substrate tap (the cell's own body contact) right of the tail, tied to the top VGND strip
    tb = tap_min_box(snap(t.diff.x1 + R("difftap.3")), t.diff.y0)
    cover = tap(b, "p", tb)
    b.rect("li1", Box(cover.x0, cover.y0, cover.x1, CELL_H))
    return b


if __name__ == "__main__":
    bb = build()
    print(bb.name, max(x.x1 for x in bb.shapes["prBoundary"]))
