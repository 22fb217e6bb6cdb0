"""Device and wiring primitives for sky130A, drawn with klayout.db (no PCells).

Every spacing, width and enclosure comes from the committed rule table via R().
Geometry conventions (used by every cell):
- MOSFETs have vertical poly fingers across a horizontal diffusion strip; nf is
  even so both outer source/drain columns are sources. Sources are strapped on
  li1 on one side of the strip, drains on the other side; the gates are tied by
  a poly bar on the drain side with a poly contact (licon + NPC + li1 pad) just
  beyond each requested end of the strip.
- `side="up"` puts bar and drain strap above the diffusion, `"down"` below.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from layout.builder import Box, CellBuilder
from rules import R, snap, snap_up

# ---- rule shorthands (names are the kit's; values from rules/sky130A.csv) ----


def licon() -> float:
    return R("licon.1")


def n_cuts(span: float, cut: float, space: float) -> int:
    """How many cuts of size `cut` at spacing `space` fit in `span` (>= 1 if span >= cut)."""
    return max(0, int(math.floor((span + space + 1e-9) / (cut + space))))


def cut_row(b: CellBuilder, layer: str, x0: float, x1: float, y0: float, y1: float,
            cut: float, space: float, axis: str) -> list[Box]:
    """Centred cuts in the box, along `axis` ('x' or 'y'); the other axis holds one cut."""
    out = []
    if axis == "y":
        n = n_cuts(y1 - y0, cut, space)
        if n < 1:
            raise ValueError(f"no room for a {layer} cut in {y1 - y0:.3f} um")
        tot = n * cut + (n - 1) * space
        ys = snap(y0 + (y1 - y0 - tot) / 2)
        xc = snap((x0 + x1) / 2 - cut / 2)
        for k in range(n):
            yk = snap(ys + k * (cut + space))
            out.append(b.rect(layer, Box(xc, yk, snap(xc + cut), snap(yk + cut))))
    else:
        n = n_cuts(x1 - x0, cut, space)
        if n < 1:
            raise ValueError(f"no room for a {layer} cut in {x1 - x0:.3f} um")
        tot = n * cut + (n - 1) * space
        xs = snap(x0 + (x1 - x0 - tot) / 2)
        yc = snap((y0 + y1) / 2 - cut / 2)
        for k in range(n):
            xk = snap(xs + k * (cut + space))
            out.append(b.rect(layer, Box(xk, yc, snap(xk + cut), snap(yc + cut))))
    return out


# ---- MOSFET -------------------------------------------------------------------


@dataclass
class MosGeom:
    """Where a drawn MOSFET's terminals are, for the cell script to wire up."""

    diff: Box
    s_cols: list[Box]  # li1 columns of the sources
    d_cols: list[Box]  # li1 columns of the drains
    s_strap: Box  # li1 strap joining the sources
    d_strap: Box | None  # li1 strap joining the drains
    gate_bar: Box  # poly
    gate_pads: dict[str, Box] = field(default_factory=dict)  # 'left'/'right' -> li1 pad
    bbox: Box | None = None


def finger_pitch(l: float) -> float:
    """Poly pitch of a multi-finger device: gate + contact + two contact-to-gate gaps."""
    return snap(l + licon() + 2 * R("licon.11"))


def mos_width(l: float, nf: int) -> float:
    """Diffusion length (x) of an nf-finger device with contacted ends."""
    end = R("licon.5c") + licon()
    return snap(2 * end + nf * l + nf * (licon() + 2 * R("licon.11")) - licon())


def gate_pad_reach() -> float:
    """How far a gate pad (poly contact) sticks out beyond the diffusion end, incl. poly enclosure."""
    return snap(R("li.3") - R("licon.5c") + licon() + R("licon.8"))


def mos_height_extents(w: float) -> tuple[float, float]:
    """(below, above) extents of li1/poly outside the diffusion, for side='up'."""
    below = R("li.3") + R("li.1") + (R("li.5") - R("licon.5c"))  # source strap
    above = R("poly.8") + licon() + 2 * R("licon.8a")  # gate bar with a contact row
    return snap(below), snap(above)


def mos(b: CellBuilder, *, x0: float, y0: float, w: float, l: float, nf: int,
        kind: str, lvt: bool, side: str = "up", pads: tuple[str, ...] = ("left",)) -> MosGeom:
    """Draw an nf-finger MOSFET whose diffusion starts at (x0, y0), W per finger w, length l.

    kind 'n' (nsdm; lvtn if lvt) or 'p' (psdm; the caller draws the n-well).
    """
    if nf < 2 or nf % 2:
        raise ValueError(f"nf must be even and >= 2 (sources outside), got {nf}")
    if w < R("difftap.2") - 1e-9:
        raise ValueError(f"W per finger {w} < difftap.2 {R('difftap.2')}")
    if l < R("poly.1a") - 1e-9:
        raise ValueError(f"L {l} < poly.1a {R('poly.1a')}")
    lc, enc_end, g2c = licon(), R("licon.5c"), R("licon.11")
    p = finger_pitch(l)
    xd1 = snap(x0 + mos_width(l, nf))
    yd1 = snap(y0 + w)
    diff = b.rect("diff", Box(x0, y0, xd1, yd1))
    imp = "nsdm" if kind == "n" else "psdm"
    b.rect(imp, diff.grow(R("nsd.5a") if kind == "n" else R("psd.5a")))
    if lvt:
        b.rect("lvtn", diff.grow(R("lvtn.3a") / 2))

    up = side == "up"
    # contact columns
    s_cols, d_cols = [], []
    for j in range(nf + 1):
        cx0 = snap(x0 + enc_end + j * p)
        cuts = cut_row(b, "licon1", cx0, cx0 + lc, y0 + enc_end, yd1 - enc_end, lc, R("licon.2"), "y")
        col = Box(cx0, cuts[0].y0 - R("li.5"), snap(cx0 + lc), cuts[-1].y1 + R("li.5"))
        (s_cols if j % 2 == 0 else d_cols).append(col)

    # straps: sources on the far side from the gate bar, drains under/over the bar
    sgap = R("li.3")
    if up:
        s_strap = Box(s_cols[0].x0, snap(y0 + enc_end - R("li.5") - sgap - R("li.1")),
                      s_cols[-1].x1, snap(y0 + enc_end - R("li.5") - sgap))
        d_strap = Box(d_cols[0].x0, snap(yd1 - enc_end + R("li.5") + sgap),
                      d_cols[-1].x1, snap(yd1 - enc_end + R("li.5") + sgap + R("li.1")))
    else:
        s_strap = Box(s_cols[0].x0, snap(yd1 - enc_end + R("li.5") + sgap),
                      s_cols[-1].x1, snap(yd1 - enc_end + R("li.5") + sgap + R("li.1")))
        d_strap = Box(d_cols[0].x0, snap(y0 + enc_end - R("li.5") - sgap - R("li.1")),
                      d_cols[-1].x1, snap(y0 + enc_end - R("li.5") - sgap))
    b.rect("li1", s_strap)
    b.rect("li1", d_strap)
    for c in s_cols:
        b.rect("li1", c.union(Box(c.x0, s_strap.y0, c.x1, s_strap.y1)))
    for c in d_cols:
        b.rect("li1", c.union(Box(c.x0, d_strap.y0, c.x1, d_strap.y1)))

    # poly fingers and the gate bar
    bar_h = snap(lc + 2 * R("licon.8a"))
    if up:
        bar = Box(0, snap(yd1 + R("poly.8")), 0, snap(yd1 + R("poly.8") + bar_h))
        fy0, fy1 = snap(y0 - R("poly.8")), bar.y1
    else:
        bar = Box(0, snap(y0 - R("poly.8") - bar_h), 0, snap(y0 - R("poly.8")))
        fy0, fy1 = bar.y0, snap(yd1 + R("poly.8"))
    gx = [snap(x0 + enc_end + lc + g2c + j * p) for j in range(nf)]
    for g in gx:
        b.rect("poly", Box(g, fy0, snap(g + l), fy1))
    reach = gate_pad_reach()
    bx0 = snap(x0 - reach) if "left" in pads else gx[0]
    bx1 = snap(xd1 + reach) if "right" in pads else snap(gx[-1] + l)
    bar = Box(bx0, bar.y0, bx1, bar.y1)
    b.rect("poly", bar)

    gate_pads = {}
    for end in pads:
        if end == "left":
            lx1 = snap(s_cols[0].x0 - R("li.3"))
            lx0 = snap(lx1 - lc)
        elif end == "right":
            lx0 = snap(s_cols[-1].x1 + R("li.3"))
            lx1 = snap(lx0 + lc)
        else:
            raise ValueError(f"pad end {end!r}")
        cy0 = snap(bar.y0 + R("licon.8a"))
        cut = b.rect("licon1", Box(lx0, cy0, lx1, snap(cy0 + lc)))
        b.rect("npc", cut.grow(R("npc.licon")))
        gate_pads[end] = b.rect("li1", Box(cut.x0, snap(cut.y0 - R("li.5")), cut.x1, snap(cut.y1 + R("li.5"))))

    geo = MosGeom(diff, s_cols, d_cols, s_strap, d_strap, bar, gate_pads)
    boxes = [diff, s_strap, d_strap, bar, *gate_pads.values()]
    bb = boxes[0]
    for x in boxes[1:]:
        bb = bb.union(x)
    geo.bbox = bb
    return geo


# ---- taps, contacts, vias -------------------------------------------------------


def tap(b: CellBuilder, kind: str, box: Box) -> Box:
    """A substrate (kind 'p': p+ tap, psdm) or n-well (kind 'n': n+ tap, nsdm) tap with
    a column of licons and its li1 cover; returns the li1 cover."""
    b.rect("tap", box)
    b.rect("psdm" if kind == "p" else "nsdm", box.grow(R("psd.5b") if kind == "p" else R("nsd.5b")))
    lc = licon()
    vertical = box.h >= box.w
    if vertical:
        cuts = cut_row(b, "licon1", box.x0, box.x1, box.y0 + R("licon.7"), box.y1 - R("licon.7"), lc, R("licon.2"), "y")
        cover = Box(cuts[0].x0, cuts[0].y0 - R("li.5"), cuts[0].x1, cuts[-1].y1 + R("li.5"))
    else:
        cuts = cut_row(b, "licon1", box.x0 + R("licon.7"), box.x1 - R("licon.7"), box.y0, box.y1, lc, R("licon.2"), "x")
        cover = Box(cuts[0].x0 - R("li.5"), cuts[0].y0, cuts[-1].x1 + R("li.5"), cuts[0].y1)
    return b.rect("li1", cover)


def tap_min_box(x: float, y: float, vertical: bool = True) -> Box:
    """Smallest tap holding one licon: licon.7 enclosure along its length, none across
    (as the kit's own taps), long enough for the tap area rule (nsd.10b)."""
    lc = licon()
    across = lc
    along = snap_up(max(lc + 2 * R("licon.7"), R("nsd.10b") / across))
    return Box(x, y, snap(x + across), snap(y + along)) if vertical else Box(x, y, snap(x + along), snap(y + across))


def mcon_met1(b: CellBuilder, cx: float, cy: float, li_pad: bool = True) -> Box:
    """li1 -> met1 contact centred at (cx, cy); returns the met1 pad (area >= m1.6)."""
    h = licon() / 2
    cut = b.rect("mcon", Box(snap(cx - h), snap(cy - h), snap(cx + h), snap(cy + h)))
    if li_pad:
        b.rect("li1", cut)
    side = snap_up(max(R("ct.1") + 2 * R("m1.5"), math.sqrt(R("m1.6"))))
    return b.rect("met1", Box(snap(cx - side / 2), snap(cy - side / 2), snap(cx + side / 2), snap(cy + side / 2)))


def via_met2(b: CellBuilder, cx: float, cy: float, m1_long_x: bool = False) -> tuple[Box, Box]:
    """met1 -> met2 via at (cx, cy); returns (met1 pad, met2 pad).
    m1_long_x: the met1 pad's long enclosure (via.5a) across x, keeping it low (between tracks)."""
    v = R("via.1a")
    cut = b.rect("via", Box(snap(cx - v / 2), snap(cy - v / 2), snap(cx + v / 2), snap(cy + v / 2)))
    m1 = b.rect("met1", cut.grow(R("via.5a"), R("via.4a")) if m1_long_x else cut.grow(R("via.4a"), R("via.5a")))
    m2 = b.rect("met2", cut.grow(R("m2.4"), R("m2.5")))
    return m1, m2


def li_to_met2(b: CellBuilder, cx: float, cy: float, m1_long_x: bool = False) -> Box:
    """Stack li1 -> mcon -> met1 -> via -> met2 at one point; returns the met1 pad."""
    m1 = mcon_met1(b, cx, cy)
    m1v, _ = via_met2(b, cx, cy, m1_long_x)
    return m1.union(m1v)


def li_wire(b: CellBuilder, x0: float, y0: float, x1: float, y1: float, w: float | None = None) -> Box:
    """A straight li1 wire from (x0,y0) to (x1,y1) (horizontal or vertical), width >= li.1."""
    w = w or R("li.1")
    h = w / 2
    if abs(y1 - y0) < 1e-9:
        return b.rect("li1", Box(snap(min(x0, x1) - h), snap(y0 - h), snap(max(x0, x1) + h), snap(y0 + h)))
    if abs(x1 - x0) < 1e-9:
        return b.rect("li1", Box(snap(x0 - h), snap(min(y0, y1) - h), snap(x0 + h), snap(max(y0, y1) + h)))
    raise ValueError("li_wire: only horizontal or vertical wires")
