"""Edits the damage tests make on a copy of a cell's GDS (klayout.db), and what the tests
read back: the named cause of a failed LVS, and the no-op round trip through `edit`."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from layout.layers import LAYERS
from verify.netgen import parse_netgen_report
from verify.library import library_bias
from verify.signoff import check_lvs, check_pex_sim

# every layer a pin name is written on (layout/layers.py: label and pin purposes)
TEXT_LAYERS = tuple(k for k in LAYERS if k.endswith((".label", ".pin")))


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


def pex_sim(gds: Path, cell: str, work: Path) -> dict:
    """The sign-off's extracted bench of the cell, on the library's bias (crs_bias extracted
    once per build tree, shared by the pytest workers under verify.library's lock)."""
    return check_pex_sim(gds, cell, work, library_bias)


def identity(ly, c) -> None:
    """The no-op edit: `edit(src, dst, cell, identity)` only reads and writes the GDS."""


def texts(gds: Path, cell: str, names) -> dict[str, int]:
    """How many texts of each of `names` the cell holds on the label/pin layers."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    out = {n: 0 for n in names}
    for lname in TEXT_LAYERS:
        li = ly.find_layer(*LAYERS[lname])
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string in out:
                out[s.text.string] += 1
    return out


def relabel(names: dict[str, str]):
    """An edit that renames pin texts on every label/pin layer (li1, met1, met2, ...):
    pins swapped in layout. After the edit has run, `fn.renamed` holds how many texts of
    each old name it renamed."""
    def fn(ly, c):
        fn.renamed = {n: 0 for n in names}
        for lname in TEXT_LAYERS:
            li = ly.find_layer(*LAYERS[lname])
            if li is None:
                continue
            for s in c.shapes(li).each():
                if s.is_text() and s.text.string in names:
                    fn.renamed[s.text.string] += 1
                    s.text = db.Text(names[s.text.string], s.text.trans)
    fn.renamed = None
    return fn


def lvs_causes(res: dict) -> dict:
    """netgen's report of a check_lvs result, parsed: {"causes": [...], "evidence": [...], ...}."""
    if "report" not in res:
        raise ValueError(f"LVS result has no netgen report ({res.get('method', '?')})")
    return parse_netgen_report(Path(res["report"]).read_text(errors="replace"))


def assert_lvs_fails_by(res: dict, want: set[str], not_want: set[str] = frozenset(),
                        swaps: dict[str, str] | None = None) -> dict:
    """The LVS failed, netgen names every cause in `want` and none in `not_want`; with
    `swaps` (the relabel map), the pin table pairs exactly those exchanged labels."""
    assert not res["passed"], res
    d = lvs_causes(res)
    causes = set(d["causes"])
    assert want <= causes and not (not_want & causes), (d["causes"], d["evidence"])
    if swaps is not None:
        assert set(d["pin_pairs"]) == set(swaps.items()), (d["pin_pairs"], d["evidence"])
    return d


def round_trip_passes_lvs(gds: Path, cell: str, cdl: Path, work: Path) -> None:
    """The no-op edit through the same `edit` the faults use: geometry and texts unchanged,
    and the copy passes LVS (a broken edit path cannot pass for a caught fault)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    copy = edit(gds, work / f"{cell}.gds", cell, identity)
    a, b = db.Layout(), db.Layout()
    a.read(str(gds))
    b.read(str(copy))
    assert db.LayoutDiff().compare(a, b, 0), "the no-op edit changed the GDS"
    res = check_lvs(copy, cell, cdl, work / "lvs")
    assert res["passed"], lvs_causes(res) if "report" in res else res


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


def assert_net_opened(gds: Path, cell: str, cdl: Path, work: Path) -> dict:
    """LVS of a layout with a wire cut fails because netgen finds a net opened (and nothing else)."""
    from verify.signoff import check_lvs

    return assert_lvs_fails_by(check_lvs(gds, cell, cdl, work), {"nets", "open"}, {"short", "devices", "properties"})
