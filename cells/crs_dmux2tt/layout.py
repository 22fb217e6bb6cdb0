"""crs_dmux2tt: precharged triple-tail 2:1 MCML mux (two-row generator).

The triple-tail mux (Low-Voltage MOS Current Mode Logic Multiplexer, Fig. 2, as
crs_mux2tt_x1) plus
- clock devices MCA (on CSA) and MCB (on CSB), gate CK_N, drain VPWR, N x the pair
  like the select devices: while CK = 0 they pull both common sources towards VPWR
  (eq. 5a: each pair keeps 1/(1+N) of its tail), so both outputs rise to VDD through
  their loads, and the tails' current goes on flowing, from VPWR through MCA/MCB;
- the equaliser MEQ, a pfet_01v8 across Y and Y_N with gate CK, in an n-well of its
  own (n-tap on VPWR) in the middle of the upper row: it pulls the two rails together
  while CK = 0, against the residual current of eq. 5a.
Lower row: MB2 MA2 MSA MCA | MCB MSB MA1 MB1 (Y devices left, Y_N devices right);
MCA's and MCB's gate pads are joined on met2 (CK_N pin on MCA's). Both MEQ terminals
reach the islands on met1 above the VPWR rail: Y leftwards from its source strap
(below its diffusion), Y_N rightwards from its drain strap (above the diffusion), which
runs round the device's right end down to the same height.
"""
from __future__ import annotations

from layout.builder import Box
from layout.mcml_cell import Context, Lower, Upper, build_two_row, met2_join, upper_wire_y
from layout.xcell import mcon_pad, mcon_pad_dims
from layout.primitives import mos, mos_width, tap, tap_min_box
from layout.template import CELL_H, RAIL_W, clear_of_bias_tracks, li_grid_y, nearest_li_x, pin_pad_half
from rules import R, snap
from sizer.table import device

LOWER = [
    Lower("MB2", top="CSB", bottom="Y", gate="B_N"),
    Lower("MA2", top="CSA", bottom="Y", gate="A_N"),
    Lower("MSA", top="VPWR", bottom="CSA", gate="S_N"),
    Lower("MCA", top="VPWR", bottom="CSA", gate="CK_N"),
    Lower("MCB", top="VPWR", bottom="CSB", gate="CK_N", pin=False),
    Lower("MSB", top="VPWR", bottom="CSB", gate="S"),
    Lower("MA1", top="CSA", bottom="Y_N", gate="A"),
    Lower("MB1", top="CSB", bottom="Y_N", gate="B"),
]
UPPER = [Upper("TA", drain="CSA", over="MA2"), Upper("TB", drain="CSB", over="MB1")]


def _eq_plan(cell: str) -> dict:
    """x extents of the equaliser relative to its diffusion's left end (x = 0)."""
    d = device(cell, "MEQ")
    if d.m != 1:
        raise ValueError(f"{cell}/MEQ: drawn as one row of fingers (sources Y outside, drains Y_N inside)")
    dw = mos_width(d.l, d.nf)
    col_x1 = dw - R("licon.5c")  # right source column's li x1
    drop_x0 = snap(col_x1 + R("li.3"))  # Y_N runs down here
    tap_x0 = snap(max(drop_x0 + R("li.1") + R("li.3"), dw + R("difftap.3")))
    tap_x1 = snap(tap_x0 + R("licon.1"))
    nw_x0 = snap(-R("difftap.8"))
    nw_x1 = snap(tap_x1 + R("difftap.10"))
    return {"dev": d, "dw": dw, "drop_x0": drop_x0, "tap_x0": tap_x0, "nw_x0": nw_x0, "nw_x1": nw_x1}


def _equaliser(b, ctx: Context) -> None:
    cell = b.name
    met2_join(b, [ctx.pads["MCA"].cx, ctx.pads["MCB"].cx], ctx.pin_y, pin="CK_N")
    p = _eq_plan(cell)
    d = p["dev"]
    y_w = upper_wire_y(ctx)
    hx, hy = (v / 2 for v in mcon_pad_dims())
    # diffusion y so that the source strap (below it, side 'up') is centred on the wire
    y0 = snap(y_w - R("licon.5c") + R("li.5") + R("li.3") + R("li.1") / 2)
    # gate pad (left end) centred on the li1 grid: the CK pin column
    pad_off = snap(R("li.3") - R("licon.5c") + R("licon.1") / 2)
    x0 = snap(nearest_li_x(ctx.width / 2 - p["dw"] / 2 - pad_off) + pad_off)
    g = mos(b, x0=x0, y0=y0, w=d.w, l=d.l, nf=d.nf, kind="p", lvt=False, side="up", pads=("left",))
    pad = g.gate_pads["left"]
    # the pin: the li1 grid row nearest the pad whose met1 access pad clears the top VGND rail
    # and the wire below, and whose via stack up to met3 clears the VBN / VBP tracks
    half = pin_pad_half()
    rows = [j for j in range(40) if y_w + hy + R("m1.2") <= li_grid_y(j) - half
            and li_grid_y(j) + half + R("m1.2") <= CELL_H - RAIL_W / 2 and clear_of_bias_tracks(li_grid_y(j))]
    if not rows:
        raise ValueError(f"{cell}: no li1 grid row for the CK pin clear of the rail, the wire and the bias tracks")
    py = li_grid_y(min(rows, key=lambda j: abs(li_grid_y(j) - pad.cy)))
    b.pin("CK", "li1", Box(pad.x0, min(pad.y0, snap(py - R("li.1") / 2)), pad.x1, max(pad.y1, snap(py + R("li.1") / 2))))
    b.landmarks["gate_pad_CK"] = pad
    # Y: source strap -> met1 wire -> left island's drain column
    xs = g.s_cols[0].cx
    mcon_pad(b, xs, y_w)
    col_l = ctx.drains["Y"]
    mcon_pad(b, col_l.cx, y_w)
    b.rect("met1", Box(snap(col_l.cx - hx), snap(y_w - hy), snap(xs + hx), snap(y_w + hy)))
    # Y_N: drain strap -> right past the last source column -> down to the wire's height
    dx0 = snap(x0 + p["drop_x0"])
    dx1 = snap(dx0 + R("li.1"))
    b.rect("li1", Box(g.d_strap.x0, g.d_strap.y0, dx1, g.d_strap.y1))
    b.rect("li1", Box(dx0, snap(y_w - R("li.1") / 2), dx1, g.d_strap.y1))
    xd = snap((dx0 + dx1) / 2)
    mcon_pad(b, xd, y_w)
    col_r = ctx.drains["Y_N"]
    mcon_pad(b, col_r.cx, y_w)
    b.rect("met1", Box(snap(xd - hx), snap(y_w - hy), snap(col_r.cx + hx), snap(y_w + hy)))
    # n-tap on VPWR: its li1 drops onto the VPWR-strapped lower devices below
    tb = tap_min_box(snap(x0 + p["tap_x0"]), g.diff.y0)
    cover = tap(b, "n", tb)
    below = [ctx.geo[n].s_strap for n in ("MCA", "MCB", "MSA", "MSB")]
    hit = [s for s in below if s.x0 <= cover.x0 and cover.x1 <= s.x1]
    if not hit:
        raise ValueError(f"{cell}: the equaliser's n-tap is not above a VPWR-strapped device")
    b.rect("li1", Box(cover.x0, hit[0].y0, cover.x1, cover.y1))
    ny0 = snap(g.diff.y0 - R("difftap.8"))
    ny1 = snap(max(g.diff.y1 + R("difftap.8"), tb.y1 + R("difftap.10"), ny0 + R("nwell.1")))
    if ny1 > CELL_H - R("nwell.2a") / 2:  # the row above may be this cell flipped: its well mirrors ours
        raise ValueError(f"{cell}/MEQ: W {d.w} too wide: its n-well comes within nwell.2a of its mirror image")
    b.rect("nwell", Box(snap(x0 + p["nw_x0"]), ny0, snap(x0 + p["nw_x1"]), ny1))


def build(cell: str = "crs_dmux2tt"):
    p = _eq_plan(cell)
    return build_two_row(cell, LOWER, UPPER, extra=_equaliser,
                         reserve_upper=snap(2 * (p["nw_x1"] - p["nw_x0"]) + 2 * R("li.3")))
