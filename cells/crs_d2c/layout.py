"""crs_d2c: MCML differential A/A_N to a CMOS single-rail Y = A, for 0.5 V.

Circuit: two identical stages, each an nfet_01v8_lvt pair on a VBN tail into a pfet_01v8
mirror (bulk on the mirror node). The Y stage (MT, MA gate A -> X, MB gate A_N -> Y, MP1
diode on X, MP2 X -> Y) drives the pin Y rail to rail; its twin (MT2, MA2 gate A_N -> X2,
MB2 gate A -> YB, MP3, MP4) has its inputs swapped, so its output YB (an internal net) is
the complement. One stage is always in the "output high" state (its tail current through
its diode) and the other in "output low" (its tail starved by the low output): the sum,
the cell's supply current, is the same in both states.

Floorplan: the two stages side by side, the twin a copy of the Y stage moved right by the
stage width (layout/builder.ShiftedView), so both see the same parasitics. One stage (left
to right):
  - the mirror island (n-well tied to X): MP1 below the VPWR rail (diode: gate, drain and
    bulk on X), MP2 above it (gate X, drain Y); the tap column on the inner end is X, and
    MP2's drain strap runs past it to the Y column, which drops to the pair's drain strap
    (the Y pin on the Y stage, YB unlabelled on the twin)
  - centre, lower row: the pair MB [MA], drain Y [X], sources on a strap above them
    (TAIL); gate pads meet in the middle
  - centre, upper row: the tail MT (gate VBN), sources on the top VGND strip; a p+ tap
  - MA's drain (X) reaches the island's tap column on one met1 track
Inputs: pad order A_N (MB), A (MA), A (MB2), A_N (MA2). The Y stage's pads carry the pins;
A joins MB2 on met2 along the pin row, A_N joins MA2 on a met2 bridge one level up (legs
at the outer pads), so the two joins cross nothing.
"""
from __future__ import annotations

from dataclasses import dataclass

from layout.builder import Box, CellBuilder, MirroredView, ShiftedView
from layout.common import edge_keepout_li
from layout.mcml import island_edge_margin
from layout.mcml_cell import met2_join
from layout.primitives import gate_pad_reach, li_to_met2, mos, mos_width, tap, tap_min_box
from layout.template import (MET2_GRID, pin_pad_half, pin_y_above_rail, CELL_H, HD_LI_RAIL_H, HD_NWELL_OVERHANG,
                             RAIL_W, ROW_H, SITE_W, bias_y, frame, li_grid_x, li_grid_y, nearest_li_x)
from layout.xcell import mcon_pad_dims, pisland, pisland_width, tail_implants, track
from rules import R, snap
from sizer.table import device

CELL = "crs_d2c"
GRID = SITE_W
Y_PIN_ROW = 3  # li1 grid row of the Y pin (y = 1.19)
X_TRACK_ROW = 5  # the X met1 track sits on li1 grid row 5's height (y = 1.87)


@dataclass(frozen=True)
class Stage:
    tail: str
    out_dev: str  # pair device on the output (left, the mirror output's side)
    x_dev: str  # pair device on the mirror node
    diode: str
    mirror: str
    out: str  # output net
    pins: bool  # the stage's pads and output carry the cell's pins


STAGES = (Stage("MT", "MB", "MA", "MP1", "MP2", out="Y", pins=True),
          Stage("MT2", "MB2", "MA2", "MP3", "MP4", out="YB", pins=False))


def _sizes(cell: str, s: Stage) -> tuple:
    return tuple((d.model, d.w, d.l, d.nf, d.m) for d in (device(cell, n) for n in
                 (s.tail, s.out_dev, s.x_dev, s.diode, s.mirror)))


def _plan(cell: str, s: Stage) -> dict:
    """x plan of one stage (origin at its left end) and its width in sites."""
    mt, ma, mb = device(cell, s.tail), device(cell, s.x_dev), device(cell, s.out_dev)
    p1, p2 = device(cell, s.diode), device(cell, s.mirror)
    assert (ma.w, ma.l, ma.nf) == (mb.w, mb.l, mb.nf)
    enc = R("licon.5c")
    x_isl = island_edge_margin()
    x_isl_end = snap(x_isl + pisland_width([p1, p2]))
    tap_x1 = snap(x_isl_end - R("difftap.10"))  # the tap column's right edge
    # output column on a li1 grid column, li.3 right of the tap column
    ycx = nearest_li_x(tap_x1 + R("li.3") + R("li.1") / 2)
    while ycx - R("li.1") / 2 < tap_x1 + R("li.3") - 1e-9:
        ycx = snap(ycx + GRID)
    pair_w = mos_width(mb.l, mb.nf)
    pad_off = snap(R("li.3") - enc + R("licon.1") / 2)
    mb_x0_min = snap(max(x_isl_end + R("difftap.9"), ycx + R("li.1") / 2 + R("li.3") - enc))
    k = 0
    while li_grid_x(k) - pad_off - pair_w < mb_x0_min - 1e-9:
        k += 1
    pad_out = li_grid_x(k)
    mb_x1 = snap(pad_out - pad_off)
    j = 1
    while 2 * pad_off + j * GRID - 2 * gate_pad_reach() < R("poly.2") - 1e-9:
        j += 1
    axis = snap(pad_out + j * GRID / 2)
    ma_x1 = snap(2 * axis - (mb_x1 - pair_w))  # MA's diffusion right end
    # right end: the pair keeps difftap.9 from an hd neighbour's overhanging VPWR n-well
    # (or from the twin's island well, which sits further in than that)
    tail_w = mos_width(mt.l, mt.nf)
    tap_w = tap_min_box(0, 0).w
    right = max(ma_x1 + HD_NWELL_OVERHANG + R("difftap.9"),
                axis + tail_w / 2 + R("difftap.3") + tap_w + R("difftap.3"))
    n_sites = int(-(-round(right * 1000) // round(SITE_W * 1000)))
    return {"ycx": ycx, "pair_w": pair_w, "mb_x1": mb_x1, "axis": axis, "tail_w": tail_w, "n_sites": n_sites}


def _stage(b: CellBuilder, cell: str, s: Stage, dx: float, width: float) -> dict[str, Box]:
    """Draw one stage with its left end at x = dx; returns its landmarks (cell coordinates)."""
    v = ShiftedView(b, dx) if dx else b
    mt, ma, mb = device(cell, s.tail), device(cell, s.x_dev), device(cell, s.out_dev)
    p1, p2 = device(cell, s.diode), device(cell, s.mirror)
    pl = _plan(cell, s)
    axis, pair_w, mb_x1 = pl["axis"], pl["pair_w"], pl["mb_x1"]
    enc = R("licon.5c")
    x_isl = island_edge_margin()
    pair_y0 = snap(edge_keepout_li() + R("poly.8") + R("licon.1") + 2 * R("licon.8a"))
    tail_yd1 = snap(CELL_H - HD_LI_RAIL_H / 2 - R("li.3") - R("li.5") + enc)
    tail_y0 = snap(tail_yd1 - mt.w)
    pin_y = pin_y_above_rail(RAIL_W / 2)
    lm: dict[str, Box] = {}

    # --- mirror island ----------------------------------------------------------------------
    isl = pisland(v, x_nwell=x_isl, low=p1, high=p2, tap_joins=("low",), diodes=("low",))
    hi = isl.rows["high"]

    # --- pair: the output device (left) and the mirror-node device (mirrored) ------------------
    geo = {}
    for side, view, dev in (("left", v, mb), ("right", MirroredView(v, axis), ma)):
        g = mos(view, x0=snap(mb_x1 - pair_w), y0=pair_y0, w=dev.w, l=dev.l, nf=dev.nf,
                kind="n", lvt=True, side="down", pads=("right",))
        pad = g.gate_pads["right"]
        riser = Box(pad.x0, pad.y0, pad.x1, snap(pin_y + R("li.1") / 2))
        if s.pins:
            view.pin(dev.g, "li1", riser)
        else:
            view.rect("li1", riser)
        if side == "right":
            pad = Box(2 * axis - pad.x1, pad.y0, 2 * axis - pad.x0, pad.y1)
        lm[f"gate_pad_{dev.name}"] = pad.moved(dx, 0)
        geo[side] = g
    gl = geo["left"]
    mirror = lambda bx: Box(2 * axis - bx.x1, bx.y0, 2 * axis - bx.x0, bx.y1)  # noqa: E731
    gr_dcols = [mirror(c) for c in geo["right"].d_cols]
    # sources of both halves meet across the middle (the stage's tail node)
    v.rect("li1", Box(gl.s_strap.x0, gl.s_strap.y0, snap(2 * axis - gl.s_strap.x0), gl.s_strap.y1))

    # --- output: the mirror output's drain strap -> output column -> the pair's drain strap ----
    ycx = pl["ycx"]
    ycol = v.rect("li1", Box(snap(ycx - R("li.1") / 2), gl.d_strap.y0, snap(ycx + R("li.1") / 2), hi.d_strap.y1))
    v.rect("li1", Box(hi.d_strap.x0, hi.d_strap.y0, ycol.x1, hi.d_strap.y1))
    v.rect("li1", Box(ycol.x0, gl.d_strap.y0, gl.d_strap.x1, gl.d_strap.y1))
    lm[f"column_{s.out}"] = ycol.moved(dx, 0)
    oy = li_grid_y(Y_PIN_ROW)
    if s.pins:
        v.pin(s.out, "li1", Box(ycol.x0, snap(oy - R("li.1") / 2), ycol.x1, snap(oy + R("li.1") / 2)))

    # --- mirror node: the x device's middle drain column -> island tap column, one met1 track -----
    ty = li_grid_y(X_TRACK_ROW)
    _, py = mcon_pad_dims()
    assert ty - py / 2 >= oy + pin_pad_half() + R("m1.2") - 1e-9
    assert ty + py / 2 + R("m1.2") <= ROW_H - RAIL_W / 2 + 1e-9
    xcol = gr_dcols[len(gr_dcols) // 2]
    assert xcol.y0 <= ty - R("ct.1") / 2 and isl.tap.y0 <= ty - R("ct.1") / 2
    lm[f"track_{device(cell, s.diode).d}"] = track(v, ty, [isl.tap.cx, xcol.cx]).moved(dx, 0)

    # --- tail, centred on the axis, gate pad left, p+ tap right ---------------------------------
    tx0 = snap(axis - pl["tail_w"] / 2)
    assert tx0 - gate_pad_reach() >= isl.nwell.x1 + R("difftap.9") - 1e-9 or tail_y0 >= isl.nwell.y1 + R("difftap.9")
    t = mos(v, x0=tx0, y0=tail_y0, w=mt.w, l=mt.l, nf=mt.nf, kind="n", lvt=True, side="down", pads=("left",))
    tail_implants(b, t.diff.moved(dx, 0), width)
    join = v.rect("li1", Box(snap(axis - R("li.1") / 2), gl.s_strap.y0, snap(axis + R("li.1") / 2), t.d_strap.y1))
    lm[f"tail_join_{s.tail}"] = join.moved(dx, 0)
    pad = t.gate_pads["left"]
    v.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(bias_y("VBN") + R("li.1") / 2)))
    li_to_met2(v, pad.cx, bias_y("VBN"))
    tb = tap_min_box(snap(t.diff.x1 + R("difftap.3")), t.diff.y0)
    cover = tap(v, "p", tb)
    v.rect("li1", Box(cover.x0, cover.y0, cover.x1, CELL_H))
    assert pl["n_sites"] * SITE_W >= tb.x1
    return lm


def _bridge_y(pin_y: float) -> float:
    """The met2 grid row of the A_N bridge: clear (m2.2) of the A wire and the via pads on the pin row."""
    low = pin_y + R("via.1a") / 2 + R("m2.5") + R("m2.2") + R("m2.1") / 2
    pitch, off = MET2_GRID
    k = 0
    while off + pitch * k < low - 1e-9:
        k += 1
    y = round(off + pitch * k, 3)
    assert y + R("m2.1") / 2 + R("m2.2") <= bias_y("VBP") - R("m2.1") / 2
    return y


def build(cell: str = CELL) -> CellBuilder:
    if _sizes(cell, STAGES[0]) != _sizes(cell, STAGES[1]):
        raise ValueError(f"{cell}: the twin stage must be sized as the Y stage (equal current in both states)")
    b = CellBuilder(cell)
    n = _plan(cell, STAGES[0])["n_sites"]
    width = frame(b, 2 * n).width
    for k, s in enumerate(STAGES):
        b.landmarks.update(_stage(b, cell, s, snap(k * n * SITE_W), width))
    # inputs: A (MA -> MB2, inner pair of pads) on the pin row, A_N (MB -> MA2, outer) on a bridge
    pin_y = pin_y_above_rail(RAIL_W / 2)
    lm = b.landmarks
    y0, y1 = STAGES
    met2_join(b, [lm[f"gate_pad_{y0.x_dev}"].cx, lm[f"gate_pad_{y1.out_dev}"].cx], pin_y, pin="A")
    met2_join(b, [lm[f"gate_pad_{y0.out_dev}"].cx, lm[f"gate_pad_{y1.x_dev}"].cx], pin_y, _bridge_y(pin_y), pin="A_N")
    # the damage tests' names for the Y stage
    lm["gate_pad_A"], lm["gate_pad_A_N"] = lm[f"gate_pad_{y0.x_dev}"], lm[f"gate_pad_{y0.out_dev}"]
    lm["y_column"], lm["x_track"], lm["tail_join"] = lm["column_Y"], lm["track_X"], lm["tail_join_MT"]
    return b


if __name__ == "__main__":
    bb = build()
    print(bb.name, max(x.x1 for x in bb.shapes["prBoundary"]))
