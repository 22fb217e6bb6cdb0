"""Row sign-off: an abutted row of library cells as a user builds it.

    python -m verify.row [--build build]

The row (ROW, left to right) is built with klayout.db from each cell's current layout
script (cells.builder(name)), abutted: rails and the VBN/VBP met2 tracks join by abutment.
Wiring:
  - by metal (drawn here, met2 over the lower hd row, via + mcon stacked on each li1 pin):
    crs_c2d Y/Y_N -> crs_buf_x1 A/A_N, crs_buf_x1 Y/Y_N -> crs_mux2tt_x1 A/A_N (WIRES);
  - every other signal pin is a top-level port named <instance>_<pin>; the bench drives
    the five free inputs (c2d A, mux S, mux B, and2 B, xor2 B) and ties the chain
    mux Y -> and2 A, and2 Y -> xor2 A, xor2 Y -> d2c A by node name (BENCH_TIES):
    xor2's own met2 joins sit in the lower row, so those three are left to a block's router.
  - a wired net is one port, named after its driver (c2d_Y, c2d_Y_N, buf_Y, buf_Y_N).
Layouts checked (DRC): the row in N ("crs_row"), the row mirrored ("crs_row_fn": the whole
row flipped about its vertical axis, so every cell is FN and the order is reversed), and
stacked rows ("crs_row_stack": the row, and the row flipped in y above it sharing the
VGND rail). LVS: the N row's Magic extraction (hierarchical: each cell a .subckt) against
a CDL composed from every cell's CDL (netlist.cdl.cdl_text) and a top .subckt with the
row's nets. The extracted benches and the Liberty comparison are in verify/row_bench.py.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout.builder import DBU, Box, CellBuilder
from layout.template import CELL_H, MET2_GRID
from netlist.cdl import cdl_text
from rules import R, snap, snap_up
from sizer import table
from spice import NetlistError, subckt_lines, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
REPORT_MD = ROOT / "reports" / "row.md"

# (instance name, cell), left to right
ROW: tuple[tuple[str, str], ...] = (
    ("tapL", "crs_tapdh"), ("bias", "crs_bias"), ("c2d", "crs_c2d"), ("buf", "crs_buf_x1"),
    ("mux", "crs_mux2tt_x1"), ("and2", "crs_and2_x1"), ("xor2", "crs_xor2_x1"), ("d2c", "crs_d2c"),
    ("tapR", "crs_tapdh"),
)
GLOBAL = ("VPWR", "VGND", "VBN", "VBP")
# metal wires: (driver instance, pin) -> (load instance, pin)
WIRES: tuple[tuple[tuple[str, str], tuple[str, str]], ...] = (
    (("c2d", "Y"), ("buf", "A")), (("c2d", "Y_N"), ("buf", "A_N")),
    (("buf", "Y"), ("mux", "A")), (("buf", "Y_N"), ("mux", "A_N")),
)
# joined in the bench (by node name), not by metal
BENCH_TIES: tuple[tuple[tuple[str, str], tuple[str, str]], ...] = (
    (("mux", "Y"), ("and2", "A")), (("mux", "Y_N"), ("and2", "A_N")),
    (("and2", "Y"), ("xor2", "A")), (("and2", "Y_N"), ("xor2", "A_N")),
    (("xor2", "Y"), ("d2c", "A")), (("xor2", "Y_N"), ("d2c", "A_N")),
)
TOP = "crs_row"
TOP_FN = "crs_row_fn"
TOP_STACK = "crs_row_stack"
# horizontal met2 routing tracks: the kit's met2 pitch, inside the lower hd row and below VBP
ROUTE_TRACKS = tuple(range(0, 6))


class RowError(RuntimeError):
    """The row cannot be built or wired as asked (one line: what and where)."""


def net_name(inst: str, pin: str) -> str:
    return f"{inst}_{pin}"


def cell_of(inst: str) -> str:
    for i, c in ROW:
        if i == inst:
            return c
    raise RowError(f"no instance {inst!r} in the row ({', '.join(i for i, _ in ROW)})")


def pin_nets(wires=WIRES) -> dict[tuple[str, str], str]:
    """(instance, pin) -> the row net it is on (globals by name, wired pins by their driver)."""
    load = {dst: net_name(*src) for src, dst in wires}
    out = {}
    for inst, cell in ROW:
        for p in table.cell(cell).pins:
            out[(inst, p)] = p if p in GLOBAL else load.get((inst, p), net_name(inst, p))
    return out


# ---------------------------------------------------------------- layout

@dataclass
class Placed:
    inst: str
    cell: str
    x0: float          # um
    width: float
    pins: dict         # signal pin -> Box (li1, in row coordinates)


def _i(x: float) -> int:
    return int(round(x / DBU))


def _pad_halves() -> tuple[tuple[float, float], tuple[float, float]]:
    """Half (x, y) sides of the met1 pad (mcon and via enclosed, end rules on x) and of the met2 pad."""
    ct, v = R("ct.1") / 2, R("via.1a") / 2
    m1 = (snap_up(max(ct + R("m1.5"), v + R("via.5a"))), snap_up(max(ct + R("m1.4"), v + R("via.4a"))))
    m2 = (snap_up(v + R("m2.5")), snap_up(v + R("m2.4")))
    for (hx, hy), area in ((m1, R("m1.6")), (m2, R("m2.6"))):
        if 4 * hx * hy < area:
            raise RowError(f"pad {2 * hx} x {2 * hy} um below the area rule {area}")
    return m1, m2


def _region(ly: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    li = ly.find_layer(*layer)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _box_region(boxes) -> db.Region:
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(_i(b.x0), _i(b.y0), _i(b.x1), _i(b.y1)))
    return r.merged()


def _route(src: Box, dst: Box, track_y: float) -> dict[str, list[Box]]:
    """Shapes of one wire: mcon + via stacked on each li1 pin, met1/met2 pads, met2 up/across/down."""
    (m1x, m1y), (m2x, m2y) = _pad_halves()
    ch, vh, wh = R("ct.1") / 2, R("via.1a") / 2, snap_up(R("m2.1")) / 2
    shapes: dict[str, list[Box]] = {"mcon": [], "via": [], "met1": [], "met2": []}
    xs = []
    for pin in (src, dst):
        x, y = snap(pin.cx), snap(pin.cy)
        mc = Box(snap(x - ch), snap(y - ch), snap(x + ch), snap(y + ch))
        if not (_i(pin.x0) <= _i(mc.x0) and _i(mc.x1) <= _i(pin.x1) and _i(pin.y0) <= _i(mc.y0) and _i(mc.y1) <= _i(pin.y1)):
            raise RowError(f"li1 pin {pin} cannot hold an mcon ({R('ct.1')} um) at its centre")
        shapes["mcon"].append(mc)
        shapes["via"].append(Box(snap(x - vh), snap(y - vh), snap(x + vh), snap(y + vh)))
        shapes["met1"].append(Box(snap(x - m1x), snap(y - m1y), snap(x + m1x), snap(y + m1y)))
        shapes["met2"].append(Box(snap(x - m2x), snap(y - m2y), snap(x + m2x), snap(y + m2y)))
        shapes["met2"].append(Box(snap(x - wh), snap(min(y, track_y) - wh), snap(x + wh), snap(max(y, track_y) + wh)))
        xs.append(x)
    shapes["met2"].append(Box(snap(min(xs) - wh), snap(track_y - wh), snap(max(xs) + wh), snap(track_y + wh)))
    return shapes


def _cut_vbn(b: CellBuilder) -> None:
    """Damage: cut the VBN met2 track of builder `b` at the cell's left edge (a gap of m2.2)."""
    from layout.template import BIAS_W, bias_y

    y0, y1 = snap(bias_y("VBN") - BIAS_W / 2), snap(bias_y("VBN") + BIAS_W / 2)
    gap = snap_up(R("m2.2"))
    hit = 0
    for lst in (b.shapes.get("met2", []),):
        for k, bx in enumerate(lst):
            if bx.x0 == 0 and bx.y0 == y0 and bx.y1 == y1:
                lst[k] = Box(gap, y0, bx.x1, y1)
                hit += 1
    for k, p in enumerate(b.pins):
        if p.name == "VBN" and p.box.x0 == 0:
            b.pins[k] = type(p)(p.name, p.layer, Box(gap, p.box.y0, p.box.x1, p.box.y1), p.use)
    if hit != 1:
        raise RowError(f"{b.name}: found {hit} VBN tracks to cut (expected 1)")


def build_row(ly: db.Layout, wires=WIRES, *, cut_vbn_at: str | None = None) -> tuple[db.Cell, float]:
    """Build every cell of ROW into `ly` and the row cell TOP (instances, wires, top-level labels).

    Returns (row cell, row width in um). cut_vbn_at: an instance (of a cell used once in
    the row) whose VBN met2 track is cut at its left edge (the LVS damage test)."""
    import cells

    if cut_vbn_at is not None:
        cell_of(cut_vbn_at)  # an unknown instance stops here
    built: dict[str, tuple[db.Cell, CellBuilder]] = {}
    for inst, cell in ROW:
        if cell not in built:
            b = cells.builder(cell)
            if inst == cut_vbn_at:
                if sum(c == cell for _, c in ROW) != 1:
                    raise RowError(f"cut_vbn_at={inst}: {cell} is used more than once in the row")
                _cut_vbn(b)
            _, c = b.finalize(ly)
            built[cell] = (c, b)
    top = CellBuilder(TOP)
    placed: list[Placed] = []
    x = 0.0
    for inst, cell in ROW:
        c, b = built[cell]
        w = _region(ly, c, (235, 4)).bbox().width() * DBU
        pins = {p.name: p.box.moved(x, 0) for p in b.pins if p.layer == "li1"}
        placed.append(Placed(inst, cell, x, w, pins))
        x = snap(x + w)
    row_w = x
    by_inst = {p.inst: p for p in placed}

    # obstacles for the router: every cell's met2 and met1 where it is placed
    m2_obs, m1_obs = db.Region(), db.Region()
    for p in placed:
        c, _ = built[p.cell]
        t = db.Trans(0, False, _i(p.x0), 0)
        m2_obs += _region(ly, c, (69, 20)).transformed(t)
        m1_obs += _region(ly, c, (68, 20)).transformed(t)
    m1_pads = db.Region()

    def span(w):
        (si, sp), (di, dp) = w
        for i, pn in w:
            if i not in by_inst:
                raise RowError(f"wire end {i}.{pn}: no instance {i} in the row")
            if pn not in by_inst[i].pins:
                raise RowError(f"{i} ({by_inst[i].cell}) has no li1 signal pin {pn}")
        return abs(by_inst[si].pins[sp].cx - by_inst[di].pins[dp].cx)

    # every wire needs a met2 track whose shapes clear the cells' met2 and the other wires:
    # a small exact search (backtracking over ROUTE_TRACKS), inner wires first
    order = sorted(wires, key=span)
    cands = []
    for (si, sp), (di, dp) in order:
        src, dst = by_inst[si].pins[sp], by_inst[di].pins[dp]
        opts = []
        for k in ROUTE_TRACKS:
            s = _route(src, dst, snap(MET2_GRID[1] + MET2_GRID[0] * k))
            m2 = _box_region(s["met2"])
            if (m2.sized(_i(R("m2.2")) - 1) & m2_obs).is_empty():
                opts.append((s, m2))
        if not opts:
            raise RowError(f"no met2 track clears the cells' met2 for {si}.{sp} -> {di}.{dp}")
        m1 = _box_region(opts[0][0]["met1"])
        hit = m1.sized(_i(R("m1.2")) - 1) & (m1_obs + m1_pads)
        if not hit.is_empty():
            raise RowError(f"met1 pad of {si}.{sp} -> {di}.{dp} too close to other met1 at {hit.bbox()}")
        m1_pads += m1
        cands.append(opts)

    def search(i: int, used: db.Region) -> list | None:
        if i == len(cands):
            return []
        for s, m2 in cands[i]:
            if (m2.sized(_i(R("m2.2")) - 1) & used).is_empty():
                rest = search(i + 1, used + m2)
                if rest is not None:
                    return [s] + rest
        return None

    routes = search(0, db.Region())
    if routes is None:
        raise RowError(f"no assignment of met2 tracks {list(ROUTE_TRACKS)} wires "
                       + ", ".join(f"{a[0]}.{a[1]}->{b[0]}.{b[1]}" for a, b in order) + " without a short")
    for s in routes:
        for layer, boxes in s.items():
            for bx in boxes:
                top.rect(layer, bx)

    # top-level labels: every signal pin of every instance (a wired net once, at its driver)
    nets = pin_nets(wires)
    loads = {dst for _, dst in wires}
    for p in placed:
        for pn, bx in p.pins.items():
            if (p.inst, pn) not in loads:
                top.pin(nets[(p.inst, pn)], "li1", bx)
    # globals: one label each, on the first cell's rail / track
    _, b0 = built[placed[0].cell]
    done = set()
    for gp in b0.pins:
        if gp.name in GLOBAL and gp.name not in done:
            top.pin(gp.name, gp.layer, gp.box)
            done.add(gp.name)
    if done != set(GLOBAL):
        raise RowError(f"{placed[0].cell} lacks global pins {sorted(set(GLOBAL) - done)}")
    _, tc = top.finalize(ly)
    for p in placed:
        tc.insert(db.CellInstArray(built[p.cell][0].cell_index(), db.Trans(0, False, _i(p.x0), 0)))
    return tc, row_w


def write_row_gds(out_dir: Path, wires=WIRES, *, cut_vbn_at: str | None = None) -> dict[str, Path]:
    """Write the three row layouts: {"N": crs_row.gds, "FN": crs_row_fn.gds, "stack": crs_row_stack.gds}
    (top cell = file stem)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = {}
    for kind, name in (("N", TOP), ("FN", TOP_FN), ("stack", TOP_STACK)):
        ly = db.Layout()
        ly.dbu = DBU
        row, w = build_row(ly, wires, cut_vbn_at=cut_vbn_at)
        if kind == "FN":
            tc = ly.create_cell(name)  # every cell flipped about its vertical axis, order reversed
            tc.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.M90, _i(w), 0)))
        elif kind == "stack":
            tc = ly.create_cell(name)  # the row, and the row flipped in y above it (shared VGND rail)
            tc.insert(db.CellInstArray(row.cell_index(), db.Trans(0, False, 0, 0)))
            tc.insert(db.CellInstArray(row.cell_index(), db.Trans(db.Trans.M0, 0, _i(2 * CELL_H))))
        p = out_dir / f"{name}.gds"
        tmp = out_dir / f".{name}.{os.getpid()}.gds"
        ly.write(str(tmp))
        os.replace(tmp, p)
        paths[kind] = p
    return paths


# ---------------------------------------------------------------- schematic and LVS

def row_ports(wires=WIRES) -> list[str]:
    """The row's top-level ports: the globals, then every signal net in row order (a wired net once)."""
    nets = pin_nets(wires)
    out = list(GLOBAL)
    for inst, cell in ROW:
        for p in table.cell(cell).pins:
            n = nets[(inst, p)]
            if n not in out:
                out.append(n)
    return out


def compose_cdl(out: Path, wires=WIRES, *, swap: tuple[str, str] | None = None) -> Path:
    """The row's schematic: every cell's CDL (netlist.cdl.cdl_text) and a top .subckt crs_row.

    Cells without devices (the taps) are left out of the top: Magic writes no subckt for
    them and netgen does not compare empty cells. swap: two instances whose cells trade
    places in the top .subckt (the LVS damage test); their pins must have the same names."""
    out = Path(out)
    cells_used = list(dict.fromkeys(c for _, c in ROW if table.devices(c)))
    text = "* crs_row: composed by verify/row.py from each cell's CDL (netlist/cdl.py)\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    for c in cells_used:
        text += "\n" + cdl_text(c)
    kind = {i: c for i, c in ROW}
    if swap is not None:
        a, b = swap
        ca, cb = cell_of(a), cell_of(b)
        if set(table.cell(ca).pins) != set(table.cell(cb).pins):
            raise RowError(f"swap {a}<->{b}: {ca} and {cb} have different pins")
        kind[a], kind[b] = cb, ca
    nets = pin_nets(wires)
    text += f"\n.SUBCKT {TOP} {' '.join(row_ports(wires))}\n"
    for inst, _ in ROW:
        c = kind[inst]
        if not table.devices(c):
            continue
        order = _cdl_ports(c)
        text += f"X{inst} {' '.join(nets[(inst, p)] for p in order)} {c}\n"
    text += f".ENDS {TOP}\n"
    part = out.with_name(out.name + ".part")
    part.write_text(text)
    os.replace(part, out)
    return out


def _cdl_ports(cell: str) -> list[str]:
    for line in cdl_text(cell).splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            return t[2:]
    raise RowError(f"no .SUBCKT {cell} in its CDL")


def global_nets(extracted: Path, top: str = TOP) -> dict:
    """Each of VPWR/VGND/VBN/VBP one net: every instance's port of that name on the top net of that name.

    Returns {"passed", "split": {net: [instances on another node]}, "ports": [...]}."""
    ports = subckt_ports(extracted, top)
    split: dict[str, list[str]] = {}
    insts = 0
    for line in subckt_lines(extracted, top):
        t = line.split()
        if not t or t[0][0].upper() != "X":
            continue
        cell = t[-1]
        try:
            cports = subckt_ports(extracted, cell)
        except NetlistError:
            continue  # a device line (a kit model), not a cell instance
        insts += 1
        nodes = t[1:1 + len(cports)]
        for p, n in zip(cports, nodes):
            if p in GLOBAL and n != p:
                split.setdefault(p, []).append(f"{t[0]}:{n}")
    missing = [g for g in GLOBAL if g not in ports]
    return {"passed": not split and not missing and insts > 0, "split": split, "missing_ports": missing,
            "instances": insts, "ports": ports}


def check_lvs(gds: Path, work: Path, wires=WIRES, *, swap: tuple[str, str] | None = None) -> dict:
    """netgen LVS of the Magic-extracted N row against the composed CDL, plus the one-net check of the globals."""
    from verify import lvs, magic_extract

    ext = magic_extract(gds, TOP, work / "ext_lvs", "lvs")
    cdl = compose_cdl(work / "crs_row.cdl", wires, swap=swap)
    r = lvs(ext, TOP, cdl, TOP, work / "lvs")
    g = global_nets(ext)
    causes = []
    if g["split"] or g["missing_ports"]:
        causes.append("global net split: " + "; ".join(f"{n} opened at {', '.join(v)}" for n, v in g["split"].items())
                      + ("; missing ports " + ", ".join(g["missing_ports"]) if g["missing_ports"] else ""))
    if not r.unique:
        causes.append(f"netgen: {r.final_result}")
    if r.property_errors:
        causes.append("netgen: property errors")
    if not r.pins_match:
        mm = ["; ".join(" ".join(m.split()) for m in r.pin_mismatches)] if r.pin_mismatches else []
        causes.append("netgen: pins do not match" + (f" ({mm[0]})" if mm else ""))
    return {"passed": r.passed and g["passed"], "netgen_passed": r.passed, "unique": r.unique,
            "property_errors": r.property_errors, "pins_match": r.pins_match, "final_result": r.final_result,
            "global_nets": g, "causes": causes, "report": str(r.report_path), "extracted": str(ext), "cdl": str(cdl)}


# ---------------------------------------------------------------- sign-off

CHECKS = ("drc_magic", "drc_klayout", "lvs", "dc_logic", "dc_swing", "dc_spread", "tran", "liberty")


def _write(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, default=str))
    os.replace(tmp, path)


def _drc_all(fn, gds: dict[str, Path], work: Path, name: str, **kw) -> dict:
    data, ok = {}, True
    for kind, p in gds.items():
        r = fn(p, p.stem, work / f"{name}_{kind}", **kw)
        data[kind] = {"top": p.stem, "count": r.count, "errors": r.errors, "runtime_s": r.runtime_s}
        ok &= r.count == 0
    data["passed"] = ok
    return data


def signoff_row(build: Path = ROOT / "build", report_md: Path | None = REPORT_MD) -> dict[str, bool]:
    """Every check of the row: {check: passed}; writes build/reports/row/*.json and reports/row.md."""
    from verify import klayout_drc, magic_drc, magic_extract
    from verify import row_bench
    from verify.library import library_netlist

    t0 = time.time()
    build = Path(build).resolve()
    rep, work = build / "reports" / "row", build / "work" / "row"
    for d in (rep, work):
        if d.exists():
            shutil.rmtree(d)  # no stale report may pass for a fresh one
    gds = write_row_gds(work / "gds")
    load = library_netlist(row_bench.LOAD_CELL, build)

    def bench():
        ext = magic_extract(gds["N"], TOP, work / "ext_pex", "pex")
        return row_bench.run(ext, work / "bench", load)

    with ThreadPoolExecutor(max_workers=2) as ex:
        f_bench = ex.submit(bench)  # two ngspice sessions (tt, ss)
        f_mdrc = ex.submit(_drc_all, magic_drc, gds, work, "drc_magic")
        f_kdrc = ex.submit(_drc_all, klayout_drc, gds, work, "drc_klayout", threads=1)
        f_lvs = ex.submit(check_lvs, gds["N"], work)
        mdrc, kdrc, lv, sims = f_mdrc.result(), f_kdrc.result(), f_lvs.result(), f_bench.result()
    _write(rep / "drc_magic.json", mdrc)
    _write(rep / "drc_klayout.json", kdrc)
    _write(rep / "lvs.json", lv)
    for c, r in sims.items():
        _write(rep / f"dc_{c}.json", r["dc"])
        _write(rep / f"tran_{c}.json", r["tran"])
        _write(rep / f"liberty_{c}.json", r["liberty"])
    results = {
        "drc_magic": mdrc["passed"], "drc_klayout": kdrc["passed"], "lvs": lv["passed"],
        "dc_logic": all(r["dc"]["logic_ok"] for r in sims.values()),
        "dc_swing": all(r["dc"]["swing_ok"] for r in sims.values()),
        "dc_spread": all(r["dc"]["spread_ok"] for r in sims.values()),
        "tran": all(r["tran"]["passed"] for r in sims.values()),
        "liberty": all(r["liberty"]["passed"] for r in sims.values()),
    }
    runtime = round(time.time() - t0, 1)
    _write(rep / "signoff.json", {"results": results, "runtime_s": runtime, "row": ROW,
                                  "wires": WIRES, "bench_ties": BENCH_TIES})
    if report_md is not None:
        write_report(Path(report_md), results, mdrc, kdrc, lv, sims, runtime)
    return results


def _pct(x) -> str:
    return "-" if x is None else f"{100 * x:.2f} %"


def _na(x, fmt="{:.3f}") -> str:
    return "-" if x is None else fmt.format(x)


def write_report(path: Path, results, mdrc, kdrc, lv, sims, runtime) -> Path:
    from verify import row_bench as B

    corners = list(sims)
    L = ["# Row sign-off (verify/row.py, written by signoff_row)", "",
         "Row: " + " | ".join(c for _, c in ROW) + ", abutted.",
         "Metal wires: " + ", ".join(f"{a[0]}.{a[1]} -> {b[0]}.{b[1]}" for a, b in WIRES) + ".",
         "Joined in the bench (not metal): " + ", ".join(f"{a[0]}.{a[1]} -> {b[0]}.{b[1]}" for a, b in BENCH_TIES)
         + "; free inputs " + ", ".join(f"{g.inst}.{g.pins[0]}" for g in B.free_inputs())
         + f" ({2 ** len(B.free_inputs())} states).",
         f"Bias: the row's own crs_bias, I_REF = {table.cell(B.BIAS_CELL).iss_a * 1e9:.0f} nA ideal into VBN; "
         f"the rest of a block ({B.GATES_PER_BIAS} - {B.row_gates():.2f} tail equivalents) hung on VBN/VBP "
         "as one extracted crs_buf_x1 with F-source copies. Magic-extracted (hierarchical, parasitic C), 0.5 V.",
         "", "| check | result |", "|---|---|"]
    for k, v in results.items():
        L.append(f"| {k} | {'pass' if v else 'FAIL'} |")
    L += ["", "DRC errors (Magic drc(full) / KLayout feol+beol+offgrid): "
          + ", ".join(f"{k} {mdrc[k]['count']} / {kdrc[k]['count']}" for k in ("N", "FN", "stack"))
          + " (FN: the whole row mirrored about its vertical axis, so the order is reversed; "
          "stack: the row and the row flipped in y above it, sharing the VGND rail).",
          f"LVS (netgen, extracted N row vs composed CDL): {lv['final_result']} pins "
          f"{'match' if lv['pins_match'] else 'MISMATCH'}; VPWR/VGND/VBN/VBP one net each: "
          f"{'yes' if lv['global_nets']['passed'] else 'NO ' + str(lv['global_nets']['split'])}.", ""]
    head = "| cell | " + " | ".join(f"swing min {c} (V)" for c in corners) + " | stated | " \
        + " | ".join(f"I mean {c} (nA)" for c in corners) + " | " \
        + " | ".join(f"spread {c}" for c in corners) + " | bound | " \
        + " | ".join(f"vs Liberty {c}" for c in corners) + " |"
    L += [head, "|" + "---|" * (head.count("|") - 1)]
    for inst, cell in B.powered():
        cs = [sims[c]["dc"]["cells"][inst] for c in corners]
        lib = [sims[c]["liberty"]["cells"][inst].get("error") for c in corners]
        L.append(f"| {cell} | " + " | ".join(_na(x["swing_min_v"]) for x in cs)
                 + f" | {_na(table.cell(cell).swing_v if cs[0]['swing_min_v'] is not None else None, '{:.2f}')} | "
                 + " | ".join(f"{x['i_mean_a'] * 1e9:.1f}" for x in cs) + " | "
                 + " | ".join(_pct(x["spread"]) for x in cs) + f" | {_pct(cs[0]['spread_max'])} | "
                 + " | ".join(_pct(e) for e in lib) + " |")
    L.append("| MCML core (" + ", ".join(sims[corners[0]]["dc"]["core"]["instances"]) + ") | | | | "
             + " | ".join(f"{sims[c]['dc']['core']['i_mean_a'] * 1e9:.1f}" for c in corners) + " | "
             + " | ".join(_pct(sims[c]["dc"]["core"]["spread"]) for c in corners)
             + f" | {_pct(B.core_spread_max())} | | |")
    L += ["", "swing: min over the states of |Y - Y_N| (the right sign in every state is dc_logic); "
          "spread: (max - min) / mean of the cell's own VPWR current over the states; "
          f"vs Liberty: row / (leakage_power / VDD) - 1 in the Liberty `when` state furthest off (bound +-{_pct(B.liberty_tol())}); "
          "crs_bias: its own current plus I_REF against its cell_leakage_power "
          "(without I_REF: " + ", ".join(f"{c} {_pct(sims[c]['liberty']['cells'][ROW[1][0]].get('error_without_iref'))}"
                                         for c in corners) + ").",
          "Transient (states held " + f"{B.T_WIN_S * 1e6:g} us, " + " -> ".join("".join(map(str, s)) for s in B.tran_states())
          + "): settled right and in swing in every window: "
          + ", ".join(f"{c} {'yes' if sims[c]['tran']['passed'] else 'NO'} (slowest "
                      f"{max(w['settle_max_s'] for w in sims[c]['tran']['windows']) * 1e9:.0f} ns)" for c in corners) + ".",
          "", f"signoff_row run time: {runtime:.0f} s (Magic/KLayout DRC and LVS on two threads beside the two ngspice sessions, tt and ss).", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(L))
    os.replace(tmp, path)
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Row sign-off: DRC, LVS, extracted DC/transient, Liberty current.")
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    a = ap.parse_args(argv)
    res = signoff_row(a.build)
    for k, v in res.items():
        print(f"  {k}: {'pass' if v else 'FAIL'}")
    print(f"report: {REPORT_MD}")
    return 0 if all(res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
