"""crs_bias: VBN and VBP for the crtail cells from one external reference current.

Design (pre-layout choices measured in ngspice, figures in the datasheet):
- Reference: an external current I_REF = I_SS (0.3 uA) into VBN; no resistor (the sizer's
  device set has none). VBN is the gate of MD, a copy of a gate's tail, under MDP, a copy of
  an on pair device with its gate at VDD: MD sits at the drain-source voltage a tail has in a
  gate (~0.08 V), so a gate's tail carries I_REF (a plain diode copy gave 0.21-0.25 uA).
- VBP: the swing of Low-Voltage MOS Current Mode Logic Multiplexer, eq. 8, V_SWING = R_p I_SS,
  is set by holding a replica half-circuit (MRL load at VBP with bulk on drain, MRP on, MRT at
  VBN: exactly a crs_buf_x1 half) at VREF with an OTA, so R_p follows the load's corner and the
  tail's real current. 0.2 V is ~5 n U_T: by the G_m of Design of a CMOS Multiplexer with Ultra
  Low Power using Current Mode Logic Technology, Sec. II (tanh steering), the off device then
  keeps < 1 % of I_SS, and it leaves the noise margin of eq. 10 at a gain A_v of eq. 9 (same
  paper as eq. 8) above 2.
- OTA at 0.5 V: nfet_01v8_lvt pair (MO1 gate REP, MO2 gate VREF) on a VBN tail (MOT, in
  triode at these levels: the pair's sources sit near VGND, as eq. (2)'s headroom leaves
  no room for a saturated tail under a 0.3 V input), pfet_01v8 mirror (MP1/MP2) with bulk
  on the mirror node X: forward body bias is what makes a pfet_01v8 mirror conduct at
  0.5 V (with bulk on VPWR it starved and the loop railed).
- VREF = VDD - ~0.22 V without a resistor: two bulk-on-drain pfet_01v8 diodes in series
  (MVT 12 um over MVB 3 um of width). Both are the same device type in the same bias, so
  the division holds across corners (pre-layout VREF = 0.55-0.57 VDD at tt/ss/ff/sf/fs) and
  tracks VDD. They carry only pA-nA: VREF settles slowly at power-up (estimated ~0.1 ms at ss; not simulated).

Floorplan, left to right (layout/xcell.py, layout/mcml.py's load island):
  - REP island: the replica load MRL (crs_buf_x1's load: gates on the VBP track,
    bulk and drain on REP); its drain column meets MRP's drain strap
  - lower row: MRP (replica pair device, gate VPWR by a riser to the rail, pad on the
    right) | MO1 (gate REP) MO2 (gate VREF), pads on the left, sources joined (OT)
  - upper row: MRT over MRP (RT), a p+ tap, MOT over MO1/MO2 (OT)
  - the VBP column (MO2's drain strap up to MP2's drain strap, dropped on the VBP track)
  - X island (mirrored: tap column X facing the OTA): MP1 below the rail (diode),
    MP2 above it (drain VBP)
  - VREF island: MVT, both rows diode-connected, bulk on drain (VREF)
  - MVB (own n-well at VGND, gate/drain/bulk VGND, source VREF) in the lower half at the
    right end, its source strap joined to the VREF tap column; MD (the VBN diode, gate
    and drain on the VBN track) above it in the upper row, and a p+ tap
  - three met1 tracks in the lower half: REP, X, VREF
"""
from __future__ import annotations

from layout.builder import Box, CellBuilder, MirroredView
from layout.common import edge_keepout_li
from layout.mcml import island_edge_margin, island_width, load_island
from layout.primitives import gate_pad_reach, li_to_met2, mos, mos_width, tap, tap_min_box
from layout.template import CELL_H, HD_LI_RAIL_H, HD_NWELL_OVERHANG, RAIL_W, ROW_H, SITE_W, bias_y, frame
from layout.xcell import mcon_pad_dims, pisland, pisland_width, tail_implants, track
from rules import R, snap
from sizer.table import device

CELL = "crs_bias"


def build(cell: str = CELL) -> CellBuilder:
    d = {n: device(cell, n) for n in ("MD", "MDP", "MRT", "MRP", "MRL", "MOT", "MO1", "MO2", "MP1", "MP2", "MVT", "MVB")}
    b = CellBuilder(cell)
    enc = R("licon.5c")
    reach = gate_pad_reach()
    tap_w = tap_min_box(0, 0).w

    # --- x plan ---------------------------------------------------------------------------
    x_isl = island_edge_margin()
    rep_well_x1 = snap(x_isl + island_width(d["MRL"]))
    mrt_w, mot_w, md_w = (mos_width(d[n].l, d[n].nf) for n in ("MRT", "MOT", "MD"))
    mrp_w, mo_w = mos_width(d["MRP"].l, d["MRP"].nf), mos_width(d["MO1"].l, d["MO1"].nf)
    md_x0 = snap(rep_well_x1 + R("difftap.9") + reach)
    mdp_x0 = snap(md_x0 + md_w / 2 - mrp_w / 2)
    mrt_x0 = snap(md_x0 + md_w + R("difftap.3") + reach)
    mrp_x0 = snap(mrt_x0 + mrt_w / 2 - mrp_w / 2)
    assert mrp_x0 >= mdp_x0 + mrp_w + R("li.3") + R("li.1") - enc - 1e-9
    tap1_x0 = snap(mrt_x0 + mrt_w + R("difftap.3"))
    mot_x0 = snap(tap1_x0 + tap_w + R("difftap.3") + reach)
    # lower row: MO1 after MRP's right pad (bars poly.2 apart), MO2 after MO1's last source column
    mo1_x0 = snap(max(mrp_x0 + mrp_w + 2 * reach + R("poly.2"), mot_x0 - mo_w + 2 * R("li.1")))
    mo2_x0 = snap(mo1_x0 + mo_w - 2 * enc + 2 * R("li.3") + R("licon.1"))
    xw_x0 = snap(max(mo2_x0 + mo_w, mot_x0 + mot_w) + R("difftap.9"))  # X island n-well, left edge
    xw_w = pisland_width([d["MP1"], d["MP2"]])
    vw_x0 = snap(xw_x0 + xw_w + R("nwell.2a"))  # VREF island n-well
    vw_x1 = snap(vw_x0 + island_width(d["MVT"]))
    need = vw_x1 + R("nwell.2a") + pisland_width([d["MVB"]]) + x_isl
    n_sites = int(-(-round(need * 1000) // round(SITE_W * 1000)))
    f = frame(b, n_sites)
    width = f.width

    # --- y plan -----------------------------------------------------------------------------
    low_y0 = snap(edge_keepout_li() + R("poly.8") + R("licon.1") + 2 * R("licon.8a"))
    top_yd1 = snap(CELL_H - HD_LI_RAIL_H / 2 - R("li.3") - R("li.5") + enc)
    _, pyd = mcon_pad_dims()
    # three met1 tracks under the VPWR rail, a pad plus m1.2 apart: VREF, X, REP from the top
    vref_y = snap(ROW_H - RAIL_W / 2 - R("m1.2") - pyd / 2)
    x_y = snap(vref_y - pyd - R("m1.2"))
    rep_y = snap(x_y - pyd - R("m1.2"))

    # --- REP island and the replica MRP / MRT --------------------------------------------------
    mrp = mos(b, x0=mrp_x0, y0=low_y0, w=d["MRP"].w, l=d["MRP"].l, nf=d["MRP"].nf, kind="n", lvt=True,
              side="down", pads=("right",))
    rep = load_island(b, x_nwell=x_isl, dev=d["MRL"], drain_down_to=snap(rep_y - R("ct.1")))
    h = R("ct.1") / 2
    for name, g in (("MRP", mrp),):
        _gate_to_vpwr(b, g)
        b.landmarks[f"gate_pad_{name}"] = g.gate_pads["right"]

    # --- the VBN diode: MD (upper row) under... MDP (gate VPWR) between MD's drain and VBN ---------
    mdp = mos(b, x0=mdp_x0, y0=low_y0, w=d["MDP"].w, l=d["MDP"].l, nf=d["MDP"].nf, kind="n", lvt=True,
              side="down", pads=("right",))
    _gate_to_vpwr(b, mdp)
    md = _tail(b, md_x0, top_yd1, d["MD"], width)
    b.landmarks["riser_MD"] = _riser(b, md, mdp.s_strap)
    # MDP's drain (VBN) to MD's gate pad: a column left of MDP, then along MD's drain-strap height
    mpad = md.gate_pads["left"]
    cx0 = snap(mpad.x1 + R("li.3"))
    ncol = Box(cx0, mdp.d_strap.y0, snap(cx0 + R("li.1")), md.d_strap.y1)
    assert ncol.x1 + R("li.3") <= min(mdp.s_cols[0].x0, md.d_strap.x0) + 1e-9
    b.landmarks["vbn_column"] = b.rect("li1", ncol)
    b.rect("li1", Box(ncol.x0, mdp.d_strap.y0, mdp.d_strap.x1, mdp.d_strap.y1))
    b.rect("li1", Box(mpad.x0, md.d_strap.y0, ncol.x1, md.d_strap.y1))
    mrt = _tail(b, mrt_x0, top_yd1, d["MRT"], width)
    b.landmarks["riser_MRT"] = _riser(b, mrt, mrp.s_strap)
    _ptap(b, tap1_x0, mrt.diff.y0)

    # --- OTA: MO1, MO2 (lower row), MOT over them ----------------------------------------------
    mo1 = mos(b, x0=mo1_x0, y0=low_y0, w=d["MO1"].w, l=d["MO1"].l, nf=d["MO1"].nf, kind="n", lvt=True,
              side="down", pads=("left",))
    mo2 = mos(b, x0=mo2_x0, y0=low_y0, w=d["MO2"].w, l=d["MO2"].l, nf=d["MO2"].nf, kind="n", lvt=True,
              side="down", pads=("left",))
    b.rect("nsdm", Box(mdp.diff.x0 - R("nsd.5a"), mrp.diff.y0 - R("nsd.5a"), mo2.diff.x1 + R("nsd.5a"), mrp.diff.y1 + R("nsd.5a")))
    b.rect("lvtn", Box(mdp.diff.x0 - R("lvtn.3a") / 2, mrp.diff.y0 - R("lvtn.3a") / 2,
                       mo2.diff.x1 + R("lvtn.3a") / 2, mrp.diff.y1 + R("lvtn.3a") / 2))
    ot = b.rect("li1", Box(mo1.s_strap.x0, mo1.s_strap.y0, mo2.s_strap.x1, mo1.s_strap.y1))
    mot = _tail(b, mot_x0, top_yd1, d["MOT"], width)
    b.landmarks["riser_MOT"] = _riser(b, mot, ot)
    pad1, pad2 = mo1.gate_pads["left"], mo2.gate_pads["left"]
    b.rect("li1", Box(pad1.x0, pad1.y0, pad1.x1, snap(rep_y + h)))
    b.rect("li1", Box(pad2.x0, pad2.y0, pad2.x1, snap(vref_y + h)))
    b.landmarks["gate_pad_MO1"], b.landmarks["gate_pad_MO2"] = pad1, pad2

    # --- X island (mirrored about its own centre: tap column on the left) ----------------------
    c = snap(xw_x0 + xw_w / 2)
    xv = MirroredView(b, c)
    m = lambda bx: Box(snap(2 * c - bx.x1), bx.y0, snap(2 * c - bx.x0), bx.y1)  # noqa: E731
    xi = pisland(xv, x_nwell=snap(c - xw_w / 2), low=d["MP1"], high=d["MP2"], tap_joins=("low",), diodes=("low",))
    xtap = m(xi.tap)
    hi = xi.rows["high"]
    vcol = Box(snap(xtap.x0 - R("li.3") - R("li.1")), mo2.d_strap.y0, snap(xtap.x0 - R("li.3")), hi.d_strap.y1)
    assert vcol.x0 >= mo2.s_cols[-1].x1 + R("li.3") - 1e-9
    b.landmarks["vbp_column"] = b.rect("li1", vcol)
    hs = m(hi.d_strap)
    b.rect("li1", Box(vcol.x0, hs.y0, hs.x1, hs.y1))
    b.rect("li1", Box(mo2.d_strap.x0, mo2.d_strap.y0, vcol.x1, mo2.d_strap.y1))
    li_to_met2(b, vcol.cx, bias_y("VBP"))

    # --- VREF island, MVB, MD ---------------------------------------------------------------------
    vi = pisland(b, x_nwell=vw_x0, low=d["MVT"], high=d["MVT"], tap_joins=("low", "high"), diodes=("low", "high"))
    mvb_w = pisland_width([d["MVB"]])
    bw_x0 = snap(width - x_isl - mvb_w)
    assert bw_x0 >= vi.nwell.x1 + R("nwell.2a") - 1e-9
    bd = d["MVB"]
    by0 = snap(R("nwell.2a") / 2 + R("difftap.8"))  # its n-well half a spacing from the cell edge
    mvb = mos(b, x0=snap(bw_x0 + R("difftap.8")), y0=by0, w=bd.w, l=bd.l, nf=bd.nf, kind="p", lvt=False,
              side="down", pads=("left",))
    tb = Box(snap(mvb.diff.x1 + R("difftap.3")), mvb.diff.y0, snap(mvb.diff.x1 + R("difftap.3") + R("licon.1")),
             mvb.diff.y1)
    cover = tap(b, "n", tb)
    b.rect("li1", Box(cover.x0, 0, cover.x1, cover.y1))  # bulk to the VGND li strip
    b.rect("li1", Box(mvb.d_strap.x0, mvb.d_strap.y0, cover.x1, mvb.d_strap.y1))  # drain to bulk
    bpad = mvb.gate_pads["left"]
    b.rect("li1", Box(bpad.x0, mvb.d_strap.y0, mvb.d_strap.x0 + R("li.1"), mvb.d_strap.y1))  # gate to drain
    b.rect("nwell", Box(bw_x0, snap(mvb.diff.y0 - R("difftap.8")), snap(tb.x1 + R("difftap.10")),
                        snap(mvb.diff.y1 + R("difftap.8"))))
    # source (VREF) strap to the VREF island's tap column
    b.landmarks["vref_join"] = b.rect("li1", Box(vi.tap.x0, mvb.s_strap.y0, mvb.s_strap.x1, mvb.s_strap.y1))

    # --- met1 tracks ----------------------------------------------------------------------------------
    rd = mrp.d_cols[len(mrp.d_cols) // 2]
    b.landmarks["track_REP"] = track(b, rep_y, [rep.drain.cx, rd.cx, pad1.cx])
    xd = mo1.d_cols[len(mo1.d_cols) // 2]
    b.landmarks["track_X"] = track(b, x_y, [xd.cx, xtap.cx])
    b.landmarks["track_VREF"] = track(b, vref_y, [pad2.cx, vi.gate.cx])
    for y in (rep_y, x_y, vref_y):
        assert y - pyd / 2 >= low_y0 and y + pyd / 2 + R("m1.2") <= ROW_H - RAIL_W / 2 + 1e-9
    return b


def _gate_to_vpwr(b, g) -> None:
    """A lower-row device's right gate pad rises to the VPWR rail (mcon under the rail)."""
    pad = g.gate_pads["right"]
    h = R("ct.1") / 2
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(ROW_H + h)))
    b.rect("mcon", Box(snap(pad.cx - h), snap(ROW_H - h), snap(pad.cx + h), snap(ROW_H + h)))


def _tail(b, x0, yd1, dev, width):
    """An upper-row nfet (gate VBN, source on the top VGND strip), gate pad on the left."""
    t = mos(b, x0=x0, y0=snap(yd1 - dev.w), w=dev.w, l=dev.l, nf=dev.nf, kind="n", lvt=True, side="down",
            pads=("left",))
    tail_implants(b, t.diff, width)
    pad = t.gate_pads["left"]
    b.rect("li1", Box(pad.x0, pad.y0, pad.x1, snap(bias_y("VBN") + R("li.1") / 2)))
    li_to_met2(b, pad.cx, bias_y("VBN"))
    return t


def _riser(b, t, strap: Box) -> Box:
    """li1 from a top-row device's drain strap down to a lower-row source strap (widening the
    drain strap over the riser where they do not overlap enough)."""
    lo, hi = max(t.d_strap.x0, strap.x0), min(t.d_strap.x1, strap.x1)
    if hi - lo >= R("li.1"):
        rx = snap((lo + hi) / 2)
    else:
        rx = snap(min(max(strap.cx, t.gate_pads["left"].x1 + R("li.3") + R("li.1") / 2), strap.x1 - R("li.1") / 2))
        b.rect("li1", Box(min(t.d_strap.x0, snap(rx - R("li.1") / 2)), t.d_strap.y0,
                          max(t.d_strap.x1, snap(rx + R("li.1") / 2)), t.d_strap.y1))
    return b.rect("li1", Box(snap(rx - R("li.1") / 2), strap.y0, snap(rx + R("li.1") / 2), t.d_strap.y1))


def _ptap(b, x0, y0) -> None:
    """A p+ body tap in the upper row, tied to the top VGND strip."""
    cover = tap(b, "p", tap_min_box(x0, y0))
    b.rect("li1", Box(cover.x0, cover.y0, cover.x1, CELL_H))
