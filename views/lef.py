"""LEF abstracts read from the cells' GDS (not from the layout scripts' intent).

Pins: shapes on the kit's pin purposes (li1 67/16, met1 68/16, met2 69/16) named by
the label (xx/5) they carry. OBS: every other li1, met1 and met2 shape. DIRECTION and USE
come from sizer.table.pin_table (cells.csv `directions`), the table the Liberty and the
Verilog read too.

Antenna data, per pin other than VPWR / VGND, from Magic's LVS extraction of the cell's GDS
(flattened; one line a device finger with w, l, ad, as in um / um2):
  ANTENNAGATEAREA = sum of w x l of the devices whose gate is on the pin's net,
  ANTENNADIFFAREA = sum of the drain (ad) and source (as) areas on the pin's net
(each written when non-zero, um2, 3 decimals).

    python -m views.lef [--gds build/gds] [-o lib/crtail.lef]
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from layout.template import CELL_H, MET2_GRID, SITE_NAME, SITE_W
from sizer import table
from spice.netlist import NetlistError, subckt_lines, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
ROUTING = {"li1": (67, 20, 16, 5), "met1": (68, 20, 16, 5), "met2": (69, 20, 16, 5)}
CLASS = {"crs_tapdh": "CORE WELLTAP", "crs_fill_1": "CORE SPACER", "crs_fill_2": "CORE SPACER",
         "crs_decap": "CORE SPACER"}


def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def pin_shapes(ly: db.Layout, cell: db.Cell) -> dict[str, list[tuple[str, db.Box]]]:
    """{pin name: [(layer, box)]} from pin-purpose shapes labelled on the label purpose."""
    out: dict[str, list[tuple[str, db.Box]]] = {}
    for lname, (l, d, pin_dt, lab_dt) in ROUTING.items():
        pl, tl = ly.find_layer(l, pin_dt), ly.find_layer(l, lab_dt)
        if pl is None or tl is None:
            continue
        texts = [(s.text.string, s.text.trans.disp) for s in cell.shapes(tl).each() if s.is_text()]
        for s in cell.shapes(pl).each():
            if not s.is_box():
                continue
            box = s.box
            names = {n for n, p in texts if box.contains(db.Point(p.x, p.y))}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: {lname} pin shape {box} has labels {sorted(names)}")
            out.setdefault(names.pop(), []).append((lname, box))
    return out


# The bias tracks run the full cell width on met2 (abutted cells join them). As LEF pins that
# long, a router makes an access point at every met2 track crossing (~280 on a 130 um cell) and
# tries pairs of them: the routed block's pin access ran > 22 min. The LEF therefore offers
# as the pin a segment of BIAS_ACCESS_TRACKS met2 x pitches at the cell's middle and leaves the
# rest of the track as met2 OBS (it is the bias net's metal: no other net may use it); a
# connection to the segment is a connection to the whole track. Cells too narrow keep the
# whole track as the pin.
BIAS_ACCESS_TRACKS = 3
BIAS_PINS = ("VBN", "VBP")


def bias_pin_segment(width_um: float) -> tuple[float, float] | None:
    """x range (um) of the bias pin segment in a cell `width_um` wide, on the met2 track grid;
    None when the cell is too narrow to cut (the segment would reach within a pitch of an end)."""
    pitch, off = MET2_GRID
    k = round((width_um / 2 - off) / pitch)
    xc = off + k * pitch
    x0, x1 = round(xc - BIAS_ACCESS_TRACKS * pitch / 2, 3), round(xc + BIAS_ACCESS_TRACKS * pitch / 2, 3)
    if x0 < pitch or x1 > width_um - pitch:
        return None
    return x0, x1


def _cut_bias_pins(pins: dict, width: int, dbu: float) -> None:
    seg = bias_pin_segment(width * dbu)
    if seg is None:
        return
    a, b = round(seg[0] / dbu), round(seg[1] / dbu)
    for net in BIAS_PINS:
        pins[net] = [(ln, db.Box(a, bx.bottom, b, bx.top) if ln == "met2" and bx.left == 0 and bx.right == width else bx)
                     for ln, bx in pins.get(net, [])]


def directions(cell: str) -> dict[str, tuple[str, str]]:
    """{pin: (LEF DIRECTION, LEF USE)} from the sizer table (sizer.table.pin_table)."""
    return {n: (p.direction.upper(), p.use.upper()) for n, p in table.pin_table(cell).items()}


def _params(tokens: list[str]) -> dict[str, float]:
    out = {}
    for tok in tokens:
        k, sep, v = tok.partition("=")
        if sep:
            out[k.lower()] = float(v)
    return out


def antenna_from_spice(spice: Path, cell: str) -> dict[str, tuple[float, float]]:
    """{net: (gate area, diffusion area)} in um2 from an extracted (flat) subckt: per device line
    `X<name> d g s b <model> ... ad= as= w= l= [m=]`, w x l x m to the gate's net, ad x m to the
    drain's, as x m to the source's."""
    gate: dict[str, float] = {}
    diff: dict[str, float] = {}
    subckt_ports(spice, cell)  # raises if the subckt is not there
    try:
        body = subckt_lines(spice, cell)
    except NetlistError:  # a cell without devices: an empty subckt
        body = []
    for line in body:
        t = line.split()
        if not t or t[0][0] not in "XxMm":
            continue
        if len(t) < 6 or t[5] not in table.MODELS:
            raise ValueError(f"{spice}: {cell}: not a transistor of the kit: {line.strip()}")
        d, g, s = t[1:4]
        p = _params(t[6:])
        missing = {"w", "l", "ad", "as"} - set(p)
        if missing:
            raise ValueError(f"{spice}: {cell}: {t[0]} has no {sorted(missing)}")
        m = p.get("m", 1.0)
        gate[g] = gate.get(g, 0.0) + p["w"] * p["l"] * m
        diff[d] = diff.get(d, 0.0) + p["ad"] * m
        diff[s] = diff.get(s, 0.0) + p["as"] * m
    return {n: (gate.get(n, 0.0), diff.get(n, 0.0)) for n in set(gate) | set(diff)}


def antenna(gds: Path, cell: str) -> dict[str, tuple[float, float]]:
    """{pin: (ANTENNAGATEAREA, ANTENNADIFFAREA)} (um2) for the cell's pins other than VPWR / VGND,
    from Magic's LVS extraction of the flattened cell (verify.magic_extract, ports = pin labels)."""
    from verify import magic_extract

    with tempfile.TemporaryDirectory(prefix=f"lef_{cell}_") as tmp:
        spice = magic_extract(gds, cell, Path(tmp) / "ext", "lvs", flatten=True)
        nets = antenna_from_spice(spice, cell)
    return {p: nets.get(p, (0.0, 0.0)) for p in table.cell(cell).pins if p not in table.SUPPLIES}


def macro(gds: Path, cell: str, ant: dict[str, tuple[float, float]] | None = None) -> str:
    """One MACRO; ant: antenna(gds, cell) (extracted here if not given)."""
    ant = antenna(gds, cell) if ant is None else ant
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"{gds}: no cell {cell}")
    dbu = ly.dbu
    bnd = db.Region(c.begin_shapes_rec(ly.find_layer(235, 4))).bbox()
    pins = pin_shapes(ly, c)
    _cut_bias_pins(pins, bnd.width(), dbu)
    spec = table.cell(cell)
    missing = set(spec.pins) - set(pins)
    if missing:
        raise ValueError(f"{cell}: pins {sorted(missing)} have no pin shape in {gds}")
    dirs = directions(cell)
    L = [f"MACRO {cell}", f"  CLASS {CLASS.get(cell, 'CORE')} ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {_um(bnd.width(), dbu)} BY {_um(bnd.height(), dbu)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    for name in spec.pins:
        direction, use = dirs[name]
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        gate, diff = ant.get(name, (0.0, 0.0))
        if round(gate, 3) > 0:
            L.append(f"    ANTENNAGATEAREA {gate:.3f} ;")
        if round(diff, 3) > 0:
            L.append(f"    ANTENNADIFFAREA {diff:.3f} ;")
        if name in ("VPWR", "VGND"):
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for lname in ROUTING:
            boxes = sorted(b for ln, b in pins[name] if ln == lname)
            if boxes:
                L.append(f"      LAYER {lname} ;")
                L += [f"        RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;"
                      for b in boxes]
        L += ["    END", f"  END {name}"]
    L.append("  OBS")
    for lname, (l, d, _, _) in ROUTING.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        reg = db.Region(c.begin_shapes_rec(li)).merged()
        for _, b in (x for n in pins for x in pins[n] if x[0] == lname):
            reg -= db.Region(b)  # what is a pin is not an obstruction
        boxes = sorted(p.bbox() for p in reg.decompose_trapezoids_to_region().each()) if not reg.is_empty() else []
        if boxes:
            L.append(f"    LAYER {lname} ;")
            L += [f"      RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;" for b in boxes]
    L += ["  END", f"END {cell}", ""]
    return "\n".join(L)


def lef(gds_dir: Path, cells: list[str]) -> str:
    head = ["# crtail: MCML standard cells for sky130A at 0.5 V. Generated by views/lef.py from build/gds.",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {SITE_NAME}", "  SYMMETRY Y ;", "  CLASS CORE ;", f"  SIZE {SITE_W:.3f} BY {CELL_H:.3f} ;",
            f"END {SITE_NAME}", ""]
    with ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as ex:  # one Magic per cell
        ants = list(ex.map(lambda c: antenna(gds_dir / f"{c}.gds", c), cells))
    return "\n".join(head + [macro(gds_dir / f"{c}.gds", c, a) for c, a in zip(cells, ants)]) + "END LIBRARY\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    ap.add_argument("-o", "--out", type=Path, default=ROOT / "lib" / "crtail.lef")
    a = ap.parse_args(argv)
    cells = sorted(table.load_cells())
    missing = [c for c in cells if not (a.gds / f"{c}.gds").exists()]
    if missing:
        print(f"error: no GDS for {', '.join(missing)} in {a.gds}: run make first", file=sys.stderr)
        return 2
    text = lef(a.gds, cells)
    tmp = a.out.with_suffix(".tmp")
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(text)
    os.replace(tmp, a.out)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())


def parse_pins(lef_text: str) -> dict[str, dict[str, list[tuple[str, tuple[float, float, float, float]]]]]:
    """{macro: {pin: [(layer, (x0, y0, x1, y1))]}} from LEF text."""
    from views.pin_access import parse_macros

    return {name: m.pins for name, m in parse_macros(lef_text).items()}


def check_pins_on_shapes(lef_text: str, gds_dir: Path) -> list[str]:
    """Problems: a LEF pin rect not inside a GDS shape of its layer that carries its net's label."""
    problems = []
    for cell, pins in parse_pins(lef_text).items():
        ly = db.Layout()
        ly.read(str(gds_dir / f"{cell}.gds"))
        c = ly.cell(cell)
        s = 1 / ly.dbu
        for pin, rects in pins.items():
            for lname, (x0, y0, x1, y1) in rects:
                l, d, _, lab = ROUTING[lname]
                drawn = db.Region(c.begin_shapes_rec(ly.find_layer(l, d))).merged()
                r = db.Region(db.Box(round(x0 * s), round(y0 * s), round(x1 * s), round(y1 * s)))
                if not (r - drawn).is_empty():
                    problems.append(f"{cell}/{pin}: {lname} rect {x0} {y0} {x1} {y1} is not inside drawn {lname}")
                    continue
                labels = [t.text for t in c.shapes(ly.find_layer(l, lab)).each() if t.is_text() and t.text.string == pin]
                poly = drawn.interacting(r)
                if not any(poly.interacting(db.Region(db.Box(t.trans.disp.x - 1, t.trans.disp.y - 1,
                                                              t.trans.disp.x + 1, t.trans.disp.y + 1))).count()
                           for t in labels):
                    problems.append(f"{cell}/{pin}: {lname} rect {x0} {y0} {x1} {y1} is not on the shape labelled {pin}")
    return problems
