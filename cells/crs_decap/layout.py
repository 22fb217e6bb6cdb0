"""crs_decap: VPWR-VGND decoupling, an nfet_01v8_lvt gate capacitor (gate VPWR;
source, drain and body VGND), with its own substrate tap.

The lvt device is used because at 0.5 V its channel is (weakly) inverted, so its
gate capacitance is near C_ox; a regular-Vt gate would sit in depletion.
"""
from layout.builder import Box, CellBuilder
from layout.common import ptap_to_rail
from layout.primitives import gate_pad_reach, mos, mos_width, tap_min_box
from layout.template import HD_LI_RAIL_H, ROW_H, frame, sites_for
from rules import R, snap
from sizer.table import device

CELL = "crs_decap"


def build() -> CellBuilder:
    d = device(CELL, "C0")
    b = CellBuilder(CELL)
    # x: keep-out, gate pad, device, diff-to-tap space, p+ tap, keep-out
    edge = snap(R("nsd.2"))  # implants stay an implant spacing from the cell ends
    x_dev = snap(edge + gate_pad_reach())
    x_tap = snap(x_dev + mos_width(d.l, d.nf) + R("difftap.3"))
    width = x_tap + tap_min_box(0, 0).w + edge
    frame(b, sites_for(width))
    # sources sit on the VGND li strip: the strap is the strip
    y0 = snap(HD_LI_RAIL_H / 2 + R("li.3") + R("li.5") - R("licon.5c") + R("li.1") - R("li.1"))
    g = mos(b, x0=x_dev, y0=y0, w=d.w, l=d.l, nf=d.nf, kind="n", lvt=True, side="up", pads=("left",))
    # drains are VGND too: one li plate over the device joins them to the sources
    b.rect("li1", Box(g.s_cols[0].x0, 0, g.s_cols[-1].x1, g.d_strap.y1))
    # gate to VPWR: li from the pad up into the frame's VPWR li stub (it has the mcon)
    pad = g.gate_pads["left"]
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, ROW_H))
    b.rect("li1", Box(0, snap(ROW_H - HD_LI_RAIL_H / 2), pad.x1, snap(ROW_H + HD_LI_RAIL_H / 2)))
    # nsdm reaches the row edge, where hd's own nsdm crosses it
    b.rect("nsdm", Box(g.diff.x0 - R("nsd.5a"), 0, g.diff.x1 + R("nsd.5a"), g.diff.y1 + R("nsd.5a")))
    ptap_to_rail(b, x_tap, top=False)
    return b
