"""Building blocks of the interface and bias cells (crs_c2d, crs_d2c, crs_bias).

- `pisland`: pfet_01v8 rows in an n-well of their own, like layout/mcml.py's load
  island but with the wiring left to the caller's choice: a 'low' row below the
  VPWR rail and/or a 'high' row above it share the source strap on the rail; gate
  pads on the island's outer (left) end, joined by a gate column when both rows are
  present; the n-well tap column on the inner (right) end carries the drains of the
  rows listed in `tap_joins` (bulk on drain), or is dropped on the VPWR rail
  (`tap_to_vpwr`); a row in `diodes` gets its gate tied to its own drain by an li1
  bridge under its first source column.
- `mcon_pad`: an mcon with the met1 pad the MCML generator uses (long enclosure across x).
- `track`: one met1 wire at height y joining mcons at the given x positions.
Every spacing comes from the rule table (R); the island's rows take the VPWR-rail
heights of layout/mcml.py.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from layout.builder import Box
from layout.mcml import row_y0_above_vpwr, row_y0_below_vpwr
from layout.primitives import MosGeom, mcon_met1, mos, mos_width, tap
from layout.template import ROW_H
from rules import R, snap
from sizer.table import Device


@dataclass
class PIsland:
    nwell: Box
    tap: Box  # li1 column of the n-well tap (inner end)
    gate: Box | None  # li1 column joining the gate pads (outer end), or the one pad
    rows: dict[str, MosGeom] = field(default_factory=dict)


def pisland_width(devs: list[Device]) -> float:
    """n-well width of an island holding rows of these devices."""
    return snap(R("difftap.8") + max(mos_width(d.l, d.nf) for d in devs) + R("difftap.3") + R("licon.1")
                + R("difftap.10"))


def pisland(b, *, x_nwell: float, low: Device | None = None, high: Device | None = None,
            tap_joins: tuple[str, ...] = (), diodes: tuple[str, ...] = (), tap_to_vpwr: bool = False,
            tap_down_to: float | None = None) -> PIsland:
    """Draw an island whose n-well starts at x_nwell (left half convention, pads on the left)."""
    x_diff = snap(x_nwell + R("difftap.8"))
    rows: dict[str, MosGeom] = {}
    if low is not None:
        rows["low"] = mos(b, x0=x_diff, y0=row_y0_below_vpwr(low.w), w=low.w, l=low.l, nf=low.nf,
                          kind="p", lvt=False, side="down", pads=("left",))
    if high is not None:
        rows["high"] = mos(b, x0=x_diff, y0=row_y0_above_vpwr(), w=high.w, l=high.l, nf=high.nf,
                           kind="p", lvt=False, side="up", pads=("left",))
    if not rows:
        raise ValueError("an island needs a row")
    if low is not None and high is not None and (low.w, low.l, low.nf) != (high.w, high.l, high.nf):
        raise ValueError("the two rows of an island share their source columns: same W, L, nf")
    g0 = next(iter(rows.values()))
    for c in g0.s_cols:  # the source strap sits on the VPWR rail
        mcon_met1(b, c.cx, ROW_H, li_pad=True)
    # n-well tap on the inner end
    x_end = max(g.diff.x1 for g in rows.values())
    tx0 = snap(x_end + R("difftap.3"))
    ty0 = min(g.diff.y0 for g in rows.values())
    ty1 = max(g.diff.y1 for g in rows.values())
    tbox = Box(tx0, ty0, snap(tx0 + R("licon.1")), ty1)
    cover = tap(b, "n", tbox)
    col_y0, col_y1 = cover.y0, cover.y1
    for name in tap_joins:
        g = rows[name]
        b.rect("li1", Box(g.d_strap.x0, g.d_strap.y0, cover.x1, g.d_strap.y1))
        col_y0, col_y1 = min(col_y0, g.d_strap.y0), max(col_y1, g.d_strap.y1)
    if tap_to_vpwr:
        h = R("ct.1") / 2
        col_y0, col_y1 = min(col_y0, snap(ROW_H - h)), max(col_y1, snap(ROW_H + h))
        b.rect("mcon", Box(snap(cover.cx - h), snap(ROW_H - h), snap(cover.cx + h), snap(ROW_H + h)))
    if tap_down_to is not None:
        col_y0 = min(col_y0, tap_down_to)
    tcol = b.rect("li1", Box(cover.x0, col_y0, cover.x1, col_y1))
    for name in diodes:  # gate pad to drain strap, under the first source column
        g = rows[name]
        pad = g.gate_pads["left"]
        b.rect("li1", Box(pad.x0, g.d_strap.y0, g.d_strap.x0 + R("li.1"), g.d_strap.y1))
    pads = [g.gate_pads["left"] for g in rows.values()]
    gate = Box(pads[0].x0, min(p.y0 for p in pads), pads[0].x1, max(p.y1 for p in pads))
    if len(pads) > 1:
        b.rect("li1", gate)
    top = max(ty1, tcol.y1 if tap_to_vpwr else ty1)
    nwell = b.rect("nwell", Box(x_nwell, snap(ty0 - R("difftap.8")), snap(tbox.x1 + R("difftap.10")),
                                snap(max(top, ty1) + R("difftap.8"))))
    return PIsland(nwell, tcol, gate, rows)


def mcon_pad_dims() -> tuple[float, float]:
    """(x, y) of an mcon's met1 pad: m1.5 across x, m1.4 along y."""
    return snap(R("ct.1") + 2 * R("m1.5")), snap(R("ct.1") + 2 * R("m1.4"))


def mcon_pad(b, cx: float, cy: float) -> Box:
    h = R("ct.1") / 2
    b.rect("mcon", Box(snap(cx - h), snap(cy - h), snap(cx + h), snap(cy + h)))
    px, py = mcon_pad_dims()
    return b.rect("met1", Box(snap(cx - px / 2), snap(cy - py / 2), snap(cx + px / 2), snap(cy + py / 2)))


def track(b, y: float, xs: list[float]) -> Box:
    """A met1 wire at height y over the mcons at xs (each on an li1 shape the caller drew)."""
    px, py = mcon_pad_dims()
    for x in xs:
        mcon_pad(b, x, y)
    return b.rect("met1", Box(snap(min(xs) - px / 2), snap(y - py / 2), snap(max(xs) + px / 2), snap(y + py / 2)))


def tail_implants(b, diff: Box, width: float) -> None:
    """nsdm and lvtn of a top-row tail, reaching the cell's top edge; where they meet the
    edge they are widened to their own mirror image about the cell's centre, so a row
    stacked on top in the other orientation (FN, or mirrored) meets the same band."""
    from layout.template import CELL_H

    for layer, grow, width_rule in (("nsdm", R("nsd.5a"), "nsd.1"), ("lvtn", R("lvtn.3a") / 2, "lvtn.1a")):
        x0, x1 = snap(diff.x0 - grow), snap(diff.x1 + grow)
        b.rect(layer, Box(x0, diff.y0, x1, CELL_H))
        lo, hi = min(x0, snap(width - x1)), max(x1, snap(width - x0))
        b.rect(layer, Box(lo, snap(CELL_H - R(width_rule)), hi, CELL_H))
