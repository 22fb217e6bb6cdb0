"""Static CMOS rows for the WDDL cells (crs_wddl_and2, crs_wddl_or2).

A WDDL cell is two complementary static gates, one per row of the double-height
template: NAND2+INV (an AND) and NOR2+INV (an OR). Each row is drawn like an hd
row: nfets in a strip near the row's VGND rail (the "outer" strip), pfets in a
strip inside the VPWR n-well band (the "inner" strip), three poly gates crossing
both strips:

    stack strip    : [M] G1 [x] G2 [rail_S] I [OUT]     (G1, G2 in series; x uncontacted)
    parallel strip : [rail_P] G1 [M] G2 [rail_P] I [OUT] (G1, G2 in parallel)

For a NAND the stack strip is the n strip (rail_S = VGND, rail_P = VPWR), for a
NOR it is the p strip. M is the NAND/NOR output, driving the inverter gate I.
In the gap between the strips, two li1 levels:
- the contact row next to the stack strip: the poly contacts of G1 and G2 (the
  input pins), the riser of M at the left end and the output riser at the right;
- the M wire next to the parallel strip: from the M riser to the parallel
  strip's M column and on to the poly contact of I.
Rail columns leave the strips away from the gap, onto their rail's li strip.

Each cell carries its own taps at its left end (a p+ tap under each VGND rail,
an n+ tap tied to VPWR inside the n-well band), so the cell is latch-up
safe and its bodies are tied on their own (LVS of the lone cell).
Every spacing comes from the rule table; sizes from the sizer table.
Drawn for the lower row in row-local coordinates (y = 0 at the row's VGND rail);
the upper row goes through a mirror about the VPWR rail.
"""
from __future__ import annotations

from dataclasses import dataclass

from layout.builder import Box, CellBuilder, Pin
from layout.common import edge_keepout_li, ptap_to_rail, vpwr_nwell_band
from layout.primitives import cut_row, licon, tap, tap_min_box
from layout.template import HD_LI_RAIL_H, HD_NTAP_IMPLANT_Y0, HD_NWELL_BAND, LI_GRID_X, LI_GRID_Y, ROW_H, SITE_W, frame, li_grid_x
from rules import R, snap, snap_up
from sizer.table import device


class YMirror:
    """Draw into `target` through a mirror about y = axis (the upper row of a cell)."""

    def __init__(self, target: CellBuilder, axis: float):
        self.target, self.axis = target, axis
        self.name, self.shapes, self.landmarks = target.name, target.shapes, target.landmarks

    def m(self, b: Box) -> Box:
        return Box(b.x0, snap(2 * self.axis - b.y1), b.x1, snap(2 * self.axis - b.y0))

    def rect(self, layer: str, box: Box) -> Box:
        self.target.rect(layer, self.m(box))
        return box

    def pin(self, name: str, layer: str, box: Box, use: str = "SIGNAL") -> Pin:
        self.target.pin(name, layer, self.m(box), use)
        return Pin(name, layer, box, use)


@dataclass(frozen=True)
class Row:
    """One static gate + inverter. Device names are the sizer table's."""

    kind: str  # "nand" or "nor"
    g1: str  # input on the gate next to M (series device at the M end)
    g2: str  # input on the gate next to the rail
    mid: str  # NAND/NOR output net (inverter input)
    out: str  # inverter output (a cell output)
    s1: str  # stack device on G1
    s2: str  # stack device on G2
    p1: str  # parallel device on G1
    p2: str  # parallel device on G2
    inv_s: str  # inverter device in the stack strip
    inv_p: str  # inverter device in the parallel strip


# ---- geometry helpers (all from the rule table) ---------------------------------------


def _end() -> float:
    """Contacted diffusion end: licon enclosure + licon + licon-to-gate."""
    return snap(R("licon.5c") + licon() + R("licon.11"))


def _col_out() -> float:
    """How far a diffusion contact column's li1 may reach beyond its diffusion edge."""
    return snap(R("li.5") - R("licon.5c"))


def pc_to_diff(strip: str) -> float:
    """Poly contact (licon) to a strip's diffusion: licon.14, or licon.9 (+ psdm.5a) for p."""
    return R("licon.9") if strip == "p" else R("licon.14")


def wire_to_strip(strip: str) -> float:
    """M wire (holding a poly contact) to the diffusion edge of the parallel strip."""
    return snap(max(_col_out() + R("li.3"), pc_to_diff(strip)))


def levels(kind: str) -> tuple[str, str]:
    """(stack strip, parallel strip) of a NAND ('n', 'p') or a NOR ('p', 'n')."""
    return ("n", "p") if kind == "nand" else ("p", "n")


def gap_height(kind: str) -> float:
    """Strip-to-strip distance holding the contact row and the M wire."""
    s, p = levels(kind)
    return snap(pc_to_diff(s) + licon() + R("li.5") + R("li.3") + R("li.1") + wire_to_strip(p))


def n_strip_y0() -> float:
    """Lowest n-diffusion edge: its contact columns keep li.3 from the rail's li strip."""
    return snap(edge_keepout_li() + _col_out())


def p_strip_y1_max() -> float:
    """Highest p-diffusion edge: non-rail columns keep li.3 from the VPWR li strip."""
    return snap(ROW_H - HD_LI_RAIL_H / 2 - R("li.3") - _col_out())


@dataclass
class XPlan:
    x_d0: float
    g: list[float]  # left edges of G1, G2, I
    x_d1: float


def x_plan(cell: str, row: Row, x_d0: float) -> XPlan:
    """Gate positions: G1 after a contacted end; G1's contact hammers right into the
    uncontacted series region, G2's left, so both sit clear of the rail columns;
    I's contact (on the M wire) sits left of I, clear of the output riser."""
    L = [device(cell, row.s1).l, device(cell, row.s2).l, device(cell, row.inv_s).l]
    lc, ex8, ex8a = licon(), R("licon.8"), R("licon.8a")
    g1 = snap(x_d0 + _end())
    # G1 contact: li just clear of the M riser (column at x_d0 + licon.5c)
    g1_li0 = snap(x_d0 + R("licon.5c") + lc + R("li.3"))
    g1_poly1 = snap(g1_li0 + lc + ex8)
    # G2 contact mirrors G1's: its li ends li.3 before the rail column right of G2
    g2_li1_off = snap(L[1] + R("licon.11") - R("li.3"))  # li x1 relative to g2
    g2_poly0_off = snap(g2_li1_off - lc - ex8)  # poly pad x0 relative to g2
    g2_poly1_off = snap(g2_li1_off + ex8)  # poly pad x1 relative to g2
    g2 = snap(max(g1_poly1 + R("poly.2") - g2_poly0_off,  # pad to pad
                  g1_poly1 + R("poly.2"),  # G1 pad to the G2 line
                  g1 + L[0] + R("poly.2") - g2_poly0_off,  # G2 pad to the G1 line
                  g1 + L[0] + 2 * R("licon.11") + lc))  # contacted M column in the parallel strip
    # I contact on the M wire: its li (li.5 along the wire) ends li.3 before the output
    # riser; the poly pad runs from there to cover the I line
    i_li1_off = snap(L[2] + R("licon.11") - R("li.3"))  # relative to gI
    i_poly0_off = snap(i_li1_off - R("li.5") - lc - ex8)
    # vertical distance between the contact-row poly pads and the M-level pad
    s_strip, p_strip = levels(row.kind)
    dy = snap((gap_height(row.kind) - wire_to_strip(p_strip) - R("li.1") - ex8a) - (pc_to_diff(s_strip) + lc + ex8a))
    need_dx = snap_up((R("poly.2") ** 2 - dy ** 2) ** 0.5) if 0 <= dy < R("poly.2") else (0.0 if dy > 0 else R("poly.2"))
    gi = snap(max(g2 + L[1] + R("poly.2") - i_poly0_off,  # I pad to the G2 line
                  g2 + g2_poly1_off + need_dx - i_poly0_off,  # I pad to G2's pad (other level)
                  g2 + g2_poly1_off + R("poly.2"),  # G2 pad to the I line
                  g2 + L[1] + 2 * R("licon.11") + lc))  # contacted rail column
    x_d1 = snap(gi + L[2] + _end())
    return XPlan(x_d0, [g1, g2, gi], x_d1)


def row_width(cell: str, row: Row) -> float:
    """Rightmost diffusion edge of a row whose diffusion starts at 0."""
    return x_plan(cell, row, 0.0).x_d1


def tap_x() -> float:
    return snap((SITE_W - tap_min_box(0, 0).w) / 2)


def diff_x0() -> float:
    """Leftmost diffusion: a diffusion-tap spacing right of the tap column."""
    return snap(tap_x() + licon() + R("difftap.3"))


def right_margin() -> float:
    """Diffusion to the cell's right end: the n strip's nsdm keeps nsd.2 from it (an hd
    neighbour's nsdm reaches its edge and crosses the VGND row edge), lvtn half its spacing."""
    return snap(max(R("nsd.5a") + R("nsd.2"), R("lvtn.3a") / 2 + R("lvtn.2") / 2))


# ---- drawing -------------------------------------------------------------------------------


def _contacts(b, x0: float, y0: float, y1: float) -> Box:
    """A diffusion contact column with left edge x0 over diffusion y0..y1; returns its li1."""
    lc = licon()
    cuts = cut_row(b, "licon1", x0, x0 + lc, y0 + R("licon.5c"), y1 - R("licon.5c"), lc, R("licon.2"), "y")
    return b.rect("li1", Box(x0, snap(cuts[0].y0 - R("li.5")), snap(x0 + lc), snap(cuts[-1].y1 + R("li.5"))))


def _poly_contact(b, lx0: float, ly0: float) -> tuple[Box, Box]:
    """A poly contact with its licon at (lx0, ly0): poly pad (licon.8 across, licon.8a along y),
    li pad (li.5 along y), npc. Returns (poly pad, li pad)."""
    lc = licon()
    cut = b.rect("licon1", Box(lx0, ly0, snap(lx0 + lc), snap(ly0 + lc)))
    poly = b.rect("poly", cut.grow(R("licon.8"), R("licon.8a")))
    li = b.rect("li1", cut.grow(0, R("li.5")))
    return poly, li


def draw_row(b, cell: str, row: Row, x_d0: float, width: float) -> dict[str, Box]:
    """Draw one row (row-local coordinates) into b (a builder or a YMirror). Returns landmarks."""
    lc = licon()
    xp = x_plan(cell, row, x_d0)
    devs = {k: device(cell, getattr(row, k)) for k in ("s1", "s2", "p1", "p2", "inv_s", "inv_p")}
    stack_is_n = row.kind == "nand"
    n_keys, p_keys = (("s1", "s2", "inv_s"), ("p1", "p2", "inv_p")) if stack_is_n else \
        (("p1", "p2", "inv_p"), ("s1", "s2", "inv_s"))
    for keys in (n_keys, p_keys):
        if len({devs[k].w for k in keys}) != 1:
            raise ValueError(f"{cell}/{row.out}: devices of one strip must share W")
    for a, c in zip(n_keys, p_keys):
        if devs[a].l != devs[c].l:
            raise ValueError(f"{cell}/{row.out}: {getattr(row, a)} and {getattr(row, c)} share a gate: equal L")
    for k in devs:
        if devs[k].nf != 1 or devs[k].m != 1:
            raise ValueError(f"{cell}/{getattr(row, k)}: drawn as one finger (nf = m = 1)")
        want_model = "nfet" if k in n_keys else "pfet"
        if want_model not in devs[k].model:
            raise ValueError(f"{cell}/{getattr(row, k)}: {devs[k].model} in the {want_model} strip")
    wn, wp = devs[n_keys[0]].w, devs[p_keys[0]].w
    lvt = "lvt" in devs[n_keys[0]].model
    if any(("lvt" in devs[k].model) != lvt for k in n_keys) or any("lvt" in devs[k].model for k in p_keys):
        raise ValueError(f"{cell}: the n strip is all lvt or all regular; pfets regular")
    # y: n strip, gap, p strip
    yn0 = n_strip_y0()
    yn1 = snap(yn0 + wn)
    yp0 = snap(yn1 + gap_height(row.kind))
    yp1 = snap(yp0 + wp)
    if yp1 > p_strip_y1_max() + 1e-9:
        raise ValueError(f"{cell}: Wn {wn} + Wp {wp} do not fit the row (p strip ends {yp1} > {p_strip_y1_max()})")
    if yp0 < HD_NWELL_BAND[0] + R("difftap.8") - 1e-9 or yn1 > HD_NWELL_BAND[0] - R("difftap.9") + 1e-9:
        raise ValueError(f"{cell}: strips do not fit the VPWR n-well band")
    ndiff = b.rect("diff", Box(x_d0, yn0, xp.x_d1, yn1))
    pdiff = b.rect("diff", Box(x_d0, yp0, xp.x_d1, yp1))
    L = [devs[n_keys[i]].l for i in range(3)]
    for g, l_ in zip(xp.g, L):
        b.rect("poly", Box(g, snap(yn0 - R("poly.8")), snap(g + l_), snap(yp1 + R("poly.8"))))
    # implants: nsdm reaches the row's VGND edge, psdm the cell's right end and the VPWR rail
    # (where the other row's psdm meets it)
    b.rect("nsdm", Box(snap(x_d0 - R("nsd.5a")), 0, snap(xp.x_d1 + R("nsd.5a")), snap(yn1 + R("nsd.5a"))))
    b.rect("psdm", Box(snap(x_d0 - R("psd.5a")), snap(yp0 - R("psd.5a")), width, ROW_H))
    if lvt:
        b.rect("lvtn", Box(snap(x_d0 - R("lvtn.3a") / 2), 0, snap(xp.x_d1 + R("lvtn.3a") / 2),
                           snap(yn1 + R("lvtn.3a") / 2)))
    # contact columns: region k sits left of gate k (k = 0..2) or right of I (k = 3)
    col_x = [snap(x_d0 + R("licon.5c")),
             snap((xp.g[0] + L[0] + xp.g[1]) / 2 - lc / 2),
             snap((xp.g[1] + L[1] + xp.g[2]) / 2 - lc / 2),
             snap(xp.g[2] + L[2] + R("licon.11"))]
    rail_s, rail_p = ("VGND", "VPWR") if stack_is_n else ("VPWR", "VGND")
    stack_nets = [row.mid, None, rail_s, row.out]
    par_nets = [rail_p, row.mid, rail_p, row.out]
    strips = {"n": (yn0, yn1), "p": (yp0, yp1)}
    s_key, p_key = ("n", "p") if stack_is_n else ("p", "n")
    cols = {}
    for key, nets in ((s_key, stack_nets), (p_key, par_nets)):
        y0, y1 = strips[key]
        for k, net in enumerate(nets):
            if net is None:
                continue
            c = _contacts(b, col_x[k], y0, y1)
            cols[(key, k)] = c
            if net == "VGND":  # down onto the row's VGND li strip
                b.rect("li1", Box(c.x0, 0, c.x1, c.y1))
            elif net == "VPWR":  # up onto the VPWR li strip
                b.rect("li1", Box(c.x0, c.y0, c.x1, ROW_H))
    # the gap: contact row next to the stack strip, M wire next to the parallel strip
    up = stack_is_n  # the gap lies above the stack strip (n) or below it (p)
    s_edge = yn1 if stack_is_n else yp0
    p_edge = yp0 if stack_is_n else yn1
    sgn = 1 if up else -1

    def span(edge: float, d0: float, d1: float) -> tuple[float, float]:
        a, c = snap(edge + sgn * d0), snap(edge + sgn * d1)
        return (min(a, c), max(a, c))

    d_s = pc_to_diff(s_key)
    cy0, cy1 = span(s_edge, d_s, d_s + lc)  # contact-row licon
    d_p = wire_to_strip(p_key)
    my0, my1 = span(p_edge, -(d_p + R("li.1")), -d_p)  # M wire
    lm = {}
    # G1, G2 contacts (input pins)
    g1_li0 = snap(x_d0 + R("licon.5c") + lc + R("li.3"))
    g2_li1 = snap(xp.g[1] + L[1] + R("licon.11") - R("li.3"))
    pins_in = []
    for name, lx0 in ((row.g1, g1_li0), (row.g2, snap(g2_li1 - lc))):
        poly, li = _poly_contact(b, lx0, cy0)
        # poly pad joins its gate line
        gx = xp.g[0] if name == row.g1 else xp.g[1]
        gl = L[0] if name == row.g1 else L[1]
        b.rect("poly", Box(min(poly.x0, gx), poly.y0, max(poly.x1, snap(gx + gl)), poly.y1))
        pins_in.append((name, li))
        lm[f"gate_pad_{name}"] = li
    # M: riser from the stack strip's M column (left end) across the gap to the M wire
    cs = cols[(s_key, 0)]
    riser = b.rect("li1", Box(cs.x0, min(cs.y0, my0), cs.x1, max(cs.y1, my1)))
    lm[f"riser_{row.mid}"] = riser
    # I contact on the M wire, left of the output riser
    i_li1 = snap(xp.g[2] + L[2] + R("licon.11") - R("li.3"))
    ilx0 = snap(i_li1 - R("li.5") - lc)
    assert abs((my1 - my0) - lc) < 1e-9, "the M wire is one licon tall"
    cut = b.rect("licon1", Box(ilx0, my0, snap(ilx0 + lc), my1))
    ipoly = cut.grow(R("licon.8"), R("licon.8a"))
    b.rect("poly", Box(ipoly.x0, ipoly.y0, max(ipoly.x1, snap(xp.g[2] + L[2])), ipoly.y1))
    # one npc over the row's poly contacts (no npc.2 gaps between them)
    cuts = [lm[f"gate_pad_{row.g1}"], lm[f"gate_pad_{row.g2}"], cut]
    b.rect("npc", Box(min(c.x0 for c in cuts), min(cy0, my0), max(c.x1 for c in cuts), max(cy1, my1)).grow(R("npc.licon")))
    wire = b.rect("li1", Box(cs.x0, my0, i_li1, my1))
    lm[f"wire_{row.mid}"] = wire
    # the parallel strip's M column joins the wire
    cp = cols[(p_key, 1)]
    b.rect("li1", Box(cp.x0, min(cp.y0, my0), cp.x1, max(cp.y1, my1)))
    # the M wire's only stretch between the parallel strip's M column and the I contact
    lm[f"wire_{row.mid}_to_inv"] = Box(cp.x1, my0, ilx0, my1)
    # output riser joins both strips' output columns
    a, c = cols[(s_key, 3)], cols[(p_key, 3)]
    orise = b.rect("li1", Box(a.x0, min(a.y0, c.y0), a.x1, max(a.y1, c.y1)))
    lm[f"out_{row.out}"] = orise
    # pins: li shapes covering a grid point
    for name, li in pins_in:
        b.pin(name, "li1", _on_grid(li))
    b.pin(row.out, "li1", _on_grid(orise))
    return lm


def _on_grid(box: Box) -> Box:
    """The part of a pin's li1 that is the pin; checks it covers an li1 grid point."""
    xs = [LI_GRID_X[1] + LI_GRID_X[0] * i for i in range(int(box.x1 / LI_GRID_X[0]) + 2)]
    ys = [LI_GRID_Y[1] + LI_GRID_Y[0] * j for j in range(int(box.y1 / LI_GRID_Y[0]) + 2)]
    if not any(box.x0 - 1e-9 <= x <= box.x1 + 1e-9 for x in xs) or \
       not any(box.y0 - 1e-9 <= y <= box.y1 + 1e-9 for y in ys):
        raise ValueError(f"pin li1 {box} covers no li1 grid point")
    return box


def grid_shift(cell: str, rows: list[Row], slack: float) -> float:
    """Shift (<= slack, on the 5 nm grid) of the diffusion start that puts every pin pad on the li1 grid
    with the most margin."""
    best, best_m = None, -1.0
    steps = int(round(slack / 0.005))
    for k in range(steps + 1):
        dx = snap(k * 0.005)
        m = min(_pin_margin(cell, r, snap(diff_x0() + dx)) for r in rows)
        if m > best_m + 1e-9:
            best, best_m = dx, m
    if best_m < 0:
        raise ValueError(f"{cell}: no shift puts every pin on the li1 grid")
    return best


def _pin_margin(cell: str, row: Row, x_d0: float) -> float:
    """Smallest x distance of a pin's li edge to the grid point it covers (negative: none covered)."""
    lc = licon()
    xp = x_plan(cell, row, x_d0)
    L = [device(cell, getattr(row, k)).l for k in ("s1", "s2", "inv_s")]
    g1_li0 = snap(x_d0 + R("licon.5c") + lc + R("li.3"))
    g2_li1 = snap(xp.g[1] + L[1] + R("licon.11") - R("li.3"))
    out0 = snap(xp.g[2] + L[2] + R("licon.11"))
    spans = [(g1_li0, g1_li0 + lc), (g2_li1 - lc, g2_li1), (out0, out0 + lc)]
    worst = 1.0
    for a, c in spans:
        i0 = round((a - LI_GRID_X[1]) / LI_GRID_X[0])
        m = max(min(x - a, c - x) for x in (li_grid_x(i0 - 1), li_grid_x(i0), li_grid_x(i0 + 1)))
        worst = min(worst, m)
    return worst


def build_wddl(cell: str, lower: Row, upper: Row) -> CellBuilder:
    """A WDDL cell: `lower` in the lower row, `upper` in the upper row (mirrored about VPWR)."""
    b = CellBuilder(cell)
    need = diff_x0() + max(row_width(cell, lower), row_width(cell, upper)) + right_margin()
    n_sites = int(-(-round(need * 1000) // round(SITE_W * 1000)))
    f = frame(b, n_sites)
    width = f.width
    slack = snap(width - need)
    x_d0 = snap(diff_x0() + grid_shift(cell, [lower, upper], slack))
    b.landmarks.update(draw_row(b, cell, lower, x_d0, width))
    top = YMirror(b, ROW_H)
    for k, v in draw_row(top, cell, upper, x_d0, width).items():
        b.landmarks[k] = top.m(v)
    # VPWR li strip over the full width (both rows' pfet rail columns land on it), mcons per site
    lh = HD_LI_RAIL_H / 2
    b.rect("li1", Box(0, snap(ROW_H - lh), width, snap(ROW_H + lh)))
    h = R("ct.1") / 2
    for i in range(n_sites):
        x = li_grid_x(i)
        b.rect("mcon", Box(snap(x - h), snap(ROW_H - h), snap(x + h), snap(ROW_H + h)))
    # taps at the left end: p+ under both VGND rails, n+ in the VPWR n-well band
    tx = tap_x()
    for is_top in (False, True):
        ptap_to_rail(b, tx, top=is_top)
    for t in b.shapes["tap"]:
        g = t.grow(R("psd.5b"))
        b.rect("psdm", Box(0, g.y0, g.x1, g.y1))
    # the n+ tap where crs_tapdh and hd taps put theirs (lower part of the VPWR band), so its
    # nsdm lines up with theirs; li up to the VPWR li strip
    y0 = max(HD_NWELL_BAND[0] + R("difftap.10"), HD_NTAP_IMPLANT_Y0 + R("nsd.5b"))
    nt = tap_min_box(tx, snap(y0))
    cover = tap(b, "n", nt)
    g = nt.grow(R("nsd.5b"))
    b.rect("nsdm", Box(0, g.y0, g.x1, g.y1))
    b.rect("li1", Box(cover.x0, cover.y0, cover.x1, ROW_H))
    vpwr_nwell_band(b, width)
    return b
