"""MCML building blocks shared by every current-mode cell.

- `load_island`: the two pfet_01v8 loads of one output in an n-well of their own
  whose n+ tap is tied to that output (bulk on drain: the load style that holds
  at 0.5 V; with the bulk on VPWR the sub-threshold load saturates by V_SD ~0.1 V and
  acts as a current source, measured pre-layout). Two rows of fingers share one source strap
  on the VPWR rail; gate pads sit on the island's outer end (VBP), the drain and
  the well tap on its inner end.
- `island_edge_margin`: how far an island's n-well stays from the cell's ends:
  an hd neighbour's VPWR n-well overhangs the boundary by 0.19 um and nwell.2a
  asks 1.27 um between wells.
All islands are drawn for the left half; the right half uses MirroredView.
"""
from __future__ import annotations

from dataclasses import dataclass

from layout.builder import Box
from layout.primitives import MosGeom, li_to_met2, mcon_met1, mos, mos_width, tap
from layout.template import HD_LI_RAIL_H, HD_NWELL_OVERHANG, ROW_H, bias_y
from rules import R, snap
from sizer.table import Device


def island_edge_margin() -> float:
    return snap(R("nwell.2a") + HD_NWELL_OVERHANG)


def row_y0_below_vpwr(w: float) -> float:
    """Diffusion y0 of a 'down' row whose source strap is centred on the VPWR rail."""
    yd1 = ROW_H - HD_LI_RAIL_H / 2 - R("li.3") - R("li.5") + R("licon.5c")
    return snap(yd1 - w)


def row_y0_above_vpwr() -> float:
    """Diffusion y0 of an 'up' row whose source strap is centred on the VPWR rail."""
    return snap(ROW_H + HD_LI_RAIL_H / 2 + R("li.3") + R("li.5") - R("licon.5c"))


def island_width(dev: Device) -> float:
    """nwell width of a load island (pfet rows + tap column + enclosures)."""
    return snap(R("difftap.8") + mos_width(dev.l, dev.nf) + R("difftap.3") + R("licon.1") + R("difftap.10"))


@dataclass
class Island:
    nwell: Box
    drain: Box  # li1 column on the inner end: drains, well tap (the output net)
    vbp: Box  # li1 column on the outer end joining the gate pads
    rows: list[MosGeom]


def load_island(b, *, x_nwell: float, dev: Device, drain_down_to: float) -> Island:
    """Draw one output's loads with the island's n-well starting at x_nwell (left half).

    dev.m rows of dev.nf fingers (2 rows: one below, one above the VPWR rail).
    drain_down_to: lowest y the drain column must reach (to meet the pair's drain strap).
    """
    if dev.m != 2:
        raise ValueError(f"{dev.cell}/{dev.name}: a load island holds 2 rows (m=2), got m={dev.m}")
    x_diff = snap(x_nwell + R("difftap.8"))
    low = mos(b, x0=x_diff, y0=row_y0_below_vpwr(dev.w), w=dev.w, l=dev.l, nf=dev.nf,
              kind="p", lvt=False, side="down", pads=("left",))
    high = mos(b, x0=x_diff, y0=row_y0_above_vpwr(), w=dev.w, l=dev.l, nf=dev.nf,
               kind="p", lvt=False, side="up", pads=("left",))
    # sources: the shared strap sits on the VPWR rail; mcons at every source column
    for c in low.s_cols:
        mcon_met1(b, c.cx, ROW_H, li_pad=True)
    # well tap on the inner end, tied to the drains (bulk on drain)
    tx0 = snap(low.diff.x1 + R("difftap.3"))
    tbox = Box(tx0, low.diff.y0, snap(tx0 + R("licon.1")), high.diff.y1)
    tap(b, "n", tbox)
    drain = b.rect("li1", Box(tbox.x0, min(drain_down_to, low.d_strap.y0), tbox.x1, high.d_strap.y1))
    for g in (low, high):
        b.rect("li1", Box(g.d_strap.x0, g.d_strap.y0, drain.x1, g.d_strap.y1))
    nwell = b.rect("nwell", Box(x_nwell, snap(low.diff.y0 - R("difftap.8")),
                                snap(tbox.x1 + R("difftap.10")), snap(high.diff.y1 + R("difftap.8"))))
    # gate pads of both rows joined on the outer end, and dropped onto the VBP track
    pl, ph = low.gate_pads["left"], high.gate_pads["left"]
    vbp = b.rect("li1", Box(pl.x0, pl.y0, pl.x1, ph.y1))
    li_to_met2(b, vbp.cx, bias_y("VBP"))
    return Island(nwell, drain, vbp, [low, high])
