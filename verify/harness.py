"""Sign-off layouts around a cell: the cell between two taps, and an abutment array.

Cells are checked in context because a lone cell shows tap faults by design,
and because what matters is that cells abut: with themselves in N and FN, in
rows stacked in both orientations, and with sky130_fd_sc_hd cells in the hd
rows a double-height cell spans.
"""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db

from layout.template import CELL_H, ROW_H

TAP = "crs_tapdh"
HD_NEIGHBOURS = ("sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1")


def kit_hd_gds() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: export PDK_ROOT=/path/to/pdks (holding sky130A)")
    p = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    if not p.exists():
        raise RuntimeError(f"kit GDS not found: {p} (is PDK_ROOT right?)")
    return p


def _import_cell(dst: db.Layout, gds: Path, name: str) -> db.Cell:
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(name)
    if c is None:
        raise RuntimeError(f"{gds}: no cell {name}")
    new = dst.create_cell(name)
    new.copy_tree(c)
    return new


def _width(cell: db.Cell, layout: db.Layout) -> int:
    li = layout.find_layer(235, 4)
    if li is not None:
        bb = db.Region(cell.begin_shapes_rec(li)).bbox()
        if not bb.empty():
            return bb.width()
    # kit cells carry their outline on 236/0 (or only their rails)
    li = layout.find_layer(236, 0)
    if li is not None:
        bb = db.Region(cell.begin_shapes_rec(li)).bbox()
        if not bb.empty():
            return bb.width()
    li = layout.find_layer(68, 20)
    return db.Region(cell.begin_shapes_rec(li)).bbox().width()


def _place_row(top: db.Cell, layout: db.Layout, cells: list[tuple[db.Cell, str]], y0: int, flipped: bool) -> int:
    """Place a row of double-height cells left to right; orient 'N' or 'FN' inside the row.

    flipped: the whole row mirrored about x (MX), occupying y0..y0+CELL_H."""
    x = 0
    h = int(round(CELL_H / layout.dbu))
    for c, orient in cells:
        w = _width(c, layout)
        mirror_y = orient == "FN"
        if not flipped:
            t = db.Trans(db.Trans.M90, x + w, y0) if mirror_y else db.Trans(0, False, x, y0)
        else:
            t = db.Trans(db.Trans.R180, x + w, y0 + h) if mirror_y else db.Trans(db.Trans.M0, x, y0 + h)
        top.insert(db.CellInstArray(c.cell_index(), t))
        x += w
    return x


def build_harnesses(cell_gds: Path, cell: str, tap_gds: Path, out_dir: Path) -> dict[str, Path]:
    """Write <cell>_tapped.gds and <cell>_array.gds; return {kind: path} (top cell = file stem)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    out: dict[str, Path] = {}

    # 1. tap | cell | tap
    ly = db.Layout()
    ly.dbu = 0.001
    c = _import_cell(ly, cell_gds, cell)
    t = c if cell == TAP else _import_cell(ly, tap_gds, TAP)
    top = ly.create_cell(f"{cell}_tapped")
    _place_row(top, ly, [(t, "N"), (c, "N"), (t, "N")], 0, False)
    p = out_dir / f"{cell}_tapped.gds"
    ly.write(str(p))
    out["tapped"] = p

    # 2. abutment array
    ly = db.Layout()
    ly.dbu = 0.001
    c = _import_cell(ly, cell_gds, cell)
    t = c if cell == TAP else _import_cell(ly, tap_gds, TAP)
    hd = {n: _import_cell(ly, kit_hd_gds(), n) for n in HD_NEIGHBOURS}
    top = ly.create_cell(f"{cell}_array")
    h = int(round(CELL_H / ly.dbu))
    r = int(round(ROW_H / ly.dbu))
    # row 0: tap, cell N, cell FN, hd stack, cell N, hd stack, tap
    x = _place_row(top, ly, [(t, "N"), (c, "N"), (c, "FN")], 0, False)
    x = _hd_stack(top, ly, hd, x, 0, r)
    x = _place_row_at(top, ly, [(c, "N")], x, 0)
    x = _hd_stack(top, ly, hd, x, 0, r)
    _place_row_at(top, ly, [(t, "N")], x, 0)
    # row 1 stacked on row 0 (shares the VGND rail), same orientation
    _place_row(top, ly, [(t, "N"), (c, "FN"), (c, "N"), (t, "N")], h, False)
    # row 2 stacked, mirrored about x
    _place_row(top, ly, [(t, "N"), (c, "N"), (c, "FN"), (t, "N")], 2 * h, True)
    p = out_dir / f"{cell}_array.gds"
    ly.write(str(p))
    out["array"] = p
    return out


def _place_row_at(top, ly, cells, x0, y0) -> int:
    x = x0
    for c, orient in cells:
        w = _width(c, ly)
        t = db.Trans(db.Trans.M90, x + w, y0) if orient == "FN" else db.Trans(0, False, x, y0)
        top.insert(db.CellInstArray(c.cell_index(), t))
        x += w
    return x


def _hd_stack(top, ly, hd: dict[str, db.Cell], x0: int, y0: int, row_h: int) -> int:
    """hd cells in both rows of the pair: N in the lower row, FS (mirrored) in the upper."""
    x = x0
    for name in HD_NEIGHBOURS:
        c = hd[name]
        w = _width(c, ly)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, False, x, y0)))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(db.Trans.M0, x, y0 + 2 * row_h)))
        x += w
    return x
