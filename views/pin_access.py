"""Pin access as a router sees it: from lib/crtail.lef alone (pins and OBS), is there, on every
signal pin, a point where the plain via stack li1 -> met1 -> met2 -> met3 lands without coming
closer than the spacing rule to anything of another net?

A router reaches an li1 pin through an mcon, then via1 and via2 up to met3 (no cell has met3).
The pads it needs at an access point p (rule table values):
- met1: the larger of the mcon pad (ct.1 + 2 m1.5 by ct.1 + 2 m1.4) and the via1 pad
  (via.1a + 2 via.5a by via.1a + 2 via.4a), long side along x or along y;
- met2: the larger of the via1 pad (via.1a + 2 m2.5 by via.1a + 2 m2.4) and the via2 pad
  (via2.1a + 2 via2.5 by via2.1a + 2 via2.4), either way round;
each at least m1.2 / m2.2 from every met1 / met2 shape of another net (pins of other nets, the
rails, OBS), and the mcon inside the pin's li1. Points are taken on the kit's track grid (x on the
met2 / li1 grid 0.23 + 0.46 i, y on the met1 / li1 grid 0.17 + 0.34 j), as a router prefers.
A pin with no such point can only be left on met1 sideways or across a rail: the crs_xor2_x1
inputs did that in a routed block (four met1 shorts to VGND).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from layout.template import LI_GRID_X as GRID_X, LI_GRID_Y as GRID_Y  # the kit's li1 / met track grid
from rules import R


@dataclass(frozen=True)
class Macro:
    name: str
    size: tuple[float, float]
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]]
    uses: dict[str, str]
    obs: list[tuple[str, tuple[float, float, float, float]]]


def parse_macros(lef_text: str) -> dict[str, Macro]:
    """Every MACRO of a LEF text: SIZE, pins (layer, rect), USE, OBS (layer, rect)."""
    out: dict[str, Macro] = {}
    name = pin = layer = None
    in_obs = False
    pins: dict = {}
    uses: dict = {}
    obs: list = []
    size = (0.0, 0.0)
    for raw in lef_text.splitlines():
        t = raw.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            name, pins, uses, obs, in_obs, pin = t[1], {}, {}, [], False, None
        elif name is None:
            continue
        elif t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
            pins[pin] = []
        elif t[0] == "USE" and pin:
            uses[pin] = t[1]
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = tuple(float(v) for v in t[1:5])
            if pin:
                pins[pin].append((layer, r))
            elif in_obs:
                obs.append((layer, r))
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) == 1 and in_obs:
            in_obs = False
        elif t[0] == "END" and len(t) > 1 and t[1] == name:
            out[name] = Macro(name, size, pins, uses, obs)
            name = None
    return out


def _pads() -> dict[str, list[tuple[float, float]]]:
    m1 = (max(R("ct.1") + 2 * R("m1.5"), R("via.1a") + 2 * R("via.5a")),
          max(R("ct.1") + 2 * R("m1.4"), R("via.1a") + 2 * R("via.4a")))
    m2 = (max(R("via.1a") + 2 * R("m2.5"), R("via2.1a") + 2 * R("via2.5")),
          max(R("via.1a") + 2 * R("m2.4"), R("via2.1a") + 2 * R("via2.4")))
    return {"met1": [m1, m1[::-1]], "met2": [m2, m2[::-1]]}


def _region(rects) -> db.Region:
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r.merged()


def _box(x: float, y: float, a: float, b: float) -> db.Box:
    return db.Box(round((x - a / 2) * 1000), round((y - b / 2) * 1000), round((x + a / 2) * 1000), round((y + b / 2) * 1000))


def _candidates(m: Macro, on_grid: bool, bb: db.Box) -> list[tuple[float, float]]:
    """Track grid points of the macro, or every manufacturing-grid (5 nm) point, inside bb (nm)."""
    if on_grid:
        w, ht = m.size
        xs = [round(GRID_X[1] + GRID_X[0] * i, 3) for i in range(int(w / GRID_X[0]) + 1)]
        ys = [round(GRID_Y[1] + GRID_Y[0] * j, 3) for j in range(int(ht / GRID_Y[0]) + 1)]
        return [(x, y) for x in xs for y in ys if bb.left <= x * 1000 <= bb.right and bb.bottom <= y * 1000 <= bb.top]
    step = round(R("grid") * 1000)
    xs = [i / 1000 for i in range(bb.left - bb.left % step, bb.right + 1, step)]
    ys = [j / 1000 for j in range(bb.bottom - bb.bottom % step, bb.top + 1, step)]
    return [(x, y) for x in xs for y in ys]


def access_points(m: Macro, pin: str, on_grid: bool = True) -> list[tuple[float, float]]:
    """Points of `pin` (track grid points, or any manufacturing-grid point) where the li1 -> met3 via stack lands
    clear of other nets (see module doc)."""
    pads = _pads()
    gap = {"met1": R("m1.2"), "met2": R("m2.2")}
    # what another net holds, grown by the spacing: a pad must not touch it
    keep_out = {lay: _region([r for p, rs in m.pins.items() if p != pin for (l, r) in rs if l == lay] +
                             [r for (l, r) in m.obs if l == lay]).sized(round(gap[lay] * 1000) - 1) for lay in gap}
    li = _region([r for (l, r) in m.pins[pin] if l == "li1"])
    if li.is_empty():
        return []
    c = R("ct.1")
    bb = li.bbox()
    pts = []
    for x, y in _candidates(m, on_grid, bb):
        if not (db.Region(_box(x, y, c, c)) - li).is_empty():
            continue
        if all(any(not db.Region(_box(x, y, a, b)).overlapping(keep_out[lay]).count() for a, b in pads[lay])
               for lay in gap):
            pts.append((x, y))
    return pts


def blocked_pins(lef_text: str, on_grid: bool = True) -> dict[str, list[str]]:
    """{macro: [signal pins with no access point]} (empty lists left out)."""
    out = {}
    for name, m in parse_macros(lef_text).items():
        bad = [p for p in m.pins if m.uses.get(p) == "SIGNAL" and not access_points(m, p, on_grid)]
        if bad:
            out[name] = bad
    return out
