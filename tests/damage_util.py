"""Edits the damage tests make on a copy of a cell's GDS (klayout.db)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from layout.layers import LAYERS


def edit(src: Path, dst: Path, cell: str, fn) -> Path:
    """Copy src to dst with fn(layout, cell) applied."""
    ly = db.Layout()
    ly.read(str(src))
    fn(ly, ly.cell(cell))
    ly.write(str(dst))
    return dst


def dbox(ly, b) -> db.Box:
    """A layout-script Box (um) as a database box."""
    s = 1 / ly.dbu
    return db.Box(round(b.x0 * s), round(b.y0 * s), round(b.x1 * s), round(b.y1 * s))


def relabel(names: dict[str, str]):
    """An edit that renames li1 labels (pins swapped in layout)."""
    def fn(ly, c):
        for lname in ("li1.label", "li1.pin"):
            li = ly.find_layer(*LAYERS[lname])
            if li is None:
                continue
            for s in c.shapes(li).each():
                if s.is_text() and s.text.string in names:
                    s.text = db.Text(names[s.text.string], s.text.trans)
    return fn


def cut_riser(r, from_top: tuple[float, float] = (0.25, 0.2)):
    """An edit that cuts a vertical li1 riser r in the gap just below its top end."""
    def fn(ly, c):
        li = ly.layer(*LAYERS["li1"])
        reg = db.Region(c.shapes(li))
        s = 1 / ly.dbu
        gap = db.Box(round((r.x0 - 0.01) * s), round((r.y1 - from_top[0]) * s),
                     round((r.x1 + 0.01) * s), round((r.y1 - from_top[1]) * s))
        c.shapes(li).clear()
        c.shapes(li).insert(reg - db.Region(gap))
    return fn


def cut_li(box, width: float = 0.05):
    """An edit that cuts li1 across the middle of a horizontal stretch `box` (um): a slot
    `width` wide, running the box's full height (and a hair beyond)."""
    def fn(ly, c):
        li = ly.layer(*LAYERS["li1"])
        reg = db.Region(c.shapes(li))
        s = 1 / ly.dbu
        cx = (box.x0 + box.x1) / 2
        gap = db.Box(round((cx - width / 2) * s), round((box.y0 - 0.01) * s),
                     round((cx + width / 2) * s), round((box.y1 + 0.01) * s))
        c.shapes(li).clear()
        c.shapes(li).insert(reg - db.Region(gap))
    return fn
