"""Views of a substitution slice macro: LEF abstract read from its GDS, a one-cell Liberty from
its extracted bench, and the checks that OpenROAD places it and OpenSTA times through it.

GDS conventions the LEF writer reads (the slice layout must follow them):

- top cell = the slice name; prBoundary (235/4) one box from (0, 0) to (W, H): it gives the LEF
  SIZE (the met1 rails' 0.24 um overhang below 0 and above H lies outside it);
- pins: drawing shape + pin purpose (xx/16) + a text label (xx/5) whose origin lies inside
  (or on the edge of) the pin-purpose shape, all in the TOP cell, on met3 (70/x) or met4 (71/x)
  only (as layout/builder.py's CellBuilder.pin draws them: label at the box centre). Pin-purpose
  shapes of li1..met2 (the leaf cells' pins) are not macro pins and are not read. Every label on
  a met3/met4 pin shape must name a pin of `directions`, and every pin of `directions` needs one;
- OBS: li1, met1, met2 cover the whole macro (the SIZE box and whatever drawn shape of that
  layer reaches outside it, i.e. the rails' overhang); met3 and met4: the merged drawn shapes
  (whole hierarchy) less the pin rectangles, so a block router may use the free met4 and met5.

Liberty (macro_liberty): single-point timing from tiler/bench.py's result (its input edge and
load), see the file header it writes.
"""
from __future__ import annotations

import itertools
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as db

from spec import sdc_text
from spec import value as spec_value
from views import liberty as lib_views

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.5
CORNERS = {"tt": "tt_025C_0v50", "ss": "ss_025C_0v50"}
# LEF layer name -> (GDS layer, drawing, pin, label datatypes)
LAYERS = {"li1": (67, 20, 16, 5), "met1": (68, 20, 16, 5), "met2": (69, 20, 16, 5),
          "met3": (70, 20, 16, 5), "met4": (71, 20, 16, 5)}
PIN_LAYERS = ("met3", "met4")
FULL_OBS = ("li1", "met1", "met2")
SHAPE_OBS = ("met3", "met4")
PR_BOUNDARY = (235, 4)
DEFAULT_DIRECTIONS = {"VPWR": "INOUT", "VGND": "INOUT", "I_REF": "INOUT"}
DEFAULT_USES = {"VPWR": "POWER", "VGND": "GROUND", "I_REF": "ANALOG"}
MUX = "crs_mux2tt_x1"  # the trees' last stage: drives the Y outputs
C2D = "crs_c2d"        # each X input drives one crs_c2d


class ViewError(ValueError):
    """A view cannot be written from what it was given (one line: what and where)."""


def slice_pins(ports: list[str]) -> tuple[dict[str, str], dict[str, str]]:
    """(directions, uses) for a slice's ports (tiler.netlist.Slice.ports): X* INPUT SIGNAL,
    Y* OUTPUT SIGNAL, I_REF INOUT ANALOG, VPWR INOUT POWER, VGND INOUT GROUND."""
    d, u = {}, {}
    for p in ports:
        if p in DEFAULT_DIRECTIONS:
            d[p], u[p] = DEFAULT_DIRECTIONS[p], DEFAULT_USES[p]
        elif p.startswith("X"):
            d[p], u[p] = "INPUT", "SIGNAL"
        elif p.startswith("Y"):
            d[p], u[p] = "OUTPUT", "SIGNAL"
        else:
            raise ViewError(f"port {p}: no direction known (X*, Y*, I_REF, VPWR, VGND)")
    return d, u


# ============================================================================ LEF
def um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def rect_line(b: db.Box, dbu: float, ind: str) -> str:
    return f"{ind}RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;"


def boxes_of(reg: db.Region) -> list[db.Box]:
    """A merged region as rectangles (Manhattan geometry), sorted."""
    if reg.is_empty():
        return []
    return sorted(p.bbox() for p in reg.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())


def read_gds(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise ViewError(f"{gds}: no cell {top}")
    return ly, c


def boundary(ly: db.Layout, c: db.Cell, gds: Path) -> db.Box:
    li = ly.find_layer(*PR_BOUNDARY)
    reg = db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
    if reg.is_empty():
        raise ViewError(f"{gds}: {c.name} has no prBoundary (235/4): it gives the macro's SIZE")
    b = reg.bbox()
    if (b.left, b.bottom) != (0, 0):
        raise ViewError(f"{gds}: {c.name} prBoundary starts at ({um(b.left, ly.dbu)}, {um(b.bottom, ly.dbu)}),"
                        f" not at the origin (0, 0)")
    return b


def macro_pin_shapes(ly: db.Layout, c: db.Cell, gds: Path) -> dict[str, list[tuple[str, db.Box]]]:
    """{pin: [(layer, box)]}: the top cell's met3/met4 pin-purpose shapes named by the label inside."""
    out: dict[str, list[tuple[str, db.Box]]] = {}
    for lname in PIN_LAYERS:
        l, _, pin_dt, lab_dt = LAYERS[lname]
        pl, tl = ly.find_layer(l, pin_dt), ly.find_layer(l, lab_dt)
        texts = [(s.text.string, db.Point(s.text.trans.disp.x, s.text.trans.disp.y))
                 for s in (c.shapes(tl).each() if tl is not None else []) if s.is_text()]
        used = set()
        for s in (c.shapes(pl).each() if pl is not None else []):
            if not (s.is_box() or s.is_polygon() or s.is_path()):
                continue
            poly = s.polygon
            names = set()
            for i, (n, p) in enumerate(texts):
                if poly.inside(p):  # inside or on the edge
                    names.add(n)
                    used.add(i)
            if len(names) != 1:
                raise ViewError(f"{gds}: {c.name} {lname} pin shape {poly.bbox()} carries labels {sorted(names)}"
                                f" (one label {LAYERS[lname][0]}/{lab_dt} inside each pin shape)")
            name = names.pop()
            out.setdefault(name, []).extend((lname, b) for b in boxes_of(db.Region(poly)))
        for i, (n, p) in enumerate(texts):
            if i not in used:
                raise ViewError(f"{gds}: {c.name} {lname} label {n} at ({um(p.x, ly.dbu)}, {um(p.y, ly.dbu)})"
                                f" lies on no {lname} pin shape ({l}/{pin_dt})")
    return out


def macro_lef(gds: Path, top: str, directions: dict[str, str], uses: dict[str, str]) -> str:
    """A LEF file (header and one MACRO, CLASS BLOCK) for `top` of `gds`: SIZE from the prBoundary,
    pins from the top cell's met3/met4 pin shapes and labels, OBS as the module docstring says."""
    gds = Path(gds)
    ly, c = read_gds(gds, top)
    dbu = ly.dbu
    if abs(dbu - 0.001) > 1e-12:
        raise ViewError(f"{gds}: database unit {dbu} um; the LEF is written at 1000 per um (1 nm)")
    bnd = boundary(ly, c, gds)
    pins = macro_pin_shapes(ly, c, gds)
    extra = sorted(set(pins) - set(directions))
    if extra:
        raise ViewError(f"{gds}: {top} has pin labels {extra} that are not ports of the macro")
    missing = sorted(set(directions) - set(pins))
    if missing:
        raise ViewError(f"{gds}: {top} has no pin shape for {missing}")
    L = ["# " + f"{top}: substitution slice macro (crtail, sky130A, 0.5 V). Generated by tiler/views.py from {gds.name}.",
         "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
         f"MACRO {top}", "  CLASS BLOCK ;", f"  FOREIGN {top} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {um(bnd.width(), dbu)} BY {um(bnd.height(), dbu)} ;", "  SYMMETRY X Y ;"]
    for name in directions:
        d = directions[name].upper()
        u = uses.get(name, "SIGNAL").upper()
        if d not in ("INPUT", "OUTPUT", "INOUT"):
            raise ViewError(f"{name}: direction {directions[name]!r}")
        L += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {u} ;", "    PORT"]
        for lname in PIN_LAYERS:
            boxes = sorted(b for ln, b in pins[name] if ln == lname)
            if boxes:
                L.append(f"      LAYER {lname} ;")
                L += [rect_line(b, dbu, "        ") for b in boxes]
        L += ["    END", f"  END {name}"]
    L.append("  OBS")
    area = db.Region(bnd)
    for lname in FULL_OBS:
        li = ly.find_layer(*LAYERS[lname][:2])
        drawn = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        L.append(f"    LAYER {lname} ;")
        L += [rect_line(b, dbu, "      ") for b in [bnd] + boxes_of(drawn - area)]
    for lname in SHAPE_OBS:
        li = ly.find_layer(*LAYERS[lname][:2])
        if li is None:
            continue
        reg = db.Region(c.begin_shapes_rec(li)).merged()
        for n in pins:
            for ln, b in pins[n]:
                if ln == lname:
                    reg -= db.Region(b)
        boxes = boxes_of(reg)
        if boxes:
            L.append(f"    LAYER {lname} ;")
            L += [rect_line(b, dbu, "      ") for b in boxes]
    L += ["  END", f"END {top}", "", "END LIBRARY", ""]
    return "\n".join(L)


def parse_lef(lef_text: str) -> dict:
    """{"macro", "size": (w, h), "class", "pins": {pin: {"direction", "use", "rects": [(layer, (x0, y0, x1, y1))]}},
    "obs": {layer: [rects]}} from a macro LEF (the subset macro_lef writes)."""
    out: dict = {"macro": None, "size": None, "class": None, "pins": {}, "obs": {}}
    pin, layer, in_obs = None, None, False
    for raw in lef_text.splitlines():
        t = raw.replace(";", " ").split()
        if not t or t[0].startswith("#"):
            continue
        if t[0] == "MACRO":
            out["macro"] = t[1]
        elif t[0] == "SIZE":
            out["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "CLASS" and out["macro"] and out["class"] is None:
            out["class"] = " ".join(t[1:])
        elif t[0] == "PIN":
            pin = t[1]
            out["pins"][pin] = {"direction": None, "use": None, "rects": []}
        elif t[0] == "DIRECTION" and pin:
            out["pins"][pin]["direction"] = t[1]
        elif t[0] == "USE" and pin:
            out["pins"][pin]["use"] = t[1]
        elif t[0] == "OBS":
            in_obs, pin = True, None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT":
            r = tuple(float(v) for v in t[1:5])
            if pin:
                out["pins"][pin]["rects"].append((layer, r))
            elif in_obs:
                out["obs"].setdefault(layer, []).append(r)
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) == 1 and in_obs:
            in_obs = False
    return out


def check_pins_on_shapes(lef_text: str, gds: Path, top: str | None = None) -> list[str]:
    """Problems: a LEF pin rect not inside the drawn (xx/20, whole hierarchy) shapes of its layer,
    or not on the drawn shape that carries the pin's label (top cell, xx/5). Empty: all good."""
    lef = parse_lef(lef_text)
    top = top or lef["macro"]
    ly, c = read_gds(Path(gds), top)
    s = 1 / ly.dbu
    problems = []
    for pin, p in lef["pins"].items():
        for lname, (x0, y0, x1, y1) in p["rects"]:
            if lname not in LAYERS:
                problems.append(f"{top}/{pin}: rect on {lname}, a layer this check does not know")
                continue
            l, d, _, lab = LAYERS[lname]
            li = ly.find_layer(l, d)
            drawn = db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            r = db.Region(db.Box(round(x0 * s), round(y0 * s), round(x1 * s), round(y1 * s)))
            if not (r - drawn).is_empty():
                problems.append(f"{top}/{pin}: {lname} rect {x0} {y0} {x1} {y1} is not inside drawn {lname}")
                continue
            tl = ly.find_layer(l, lab)
            labels = [t.text for t in (c.shapes(tl).each() if tl is not None else []) if t.is_text() and t.text.string == pin]
            poly = drawn.interacting(r)
            if not any(poly.interacting(db.Region(db.Box(t.trans.disp.x - 1, t.trans.disp.y - 1,
                                                          t.trans.disp.x + 1, t.trans.disp.y + 1))).count()
                       for t in labels):
                problems.append(f"{top}/{pin}: {lname} rect {x0} {y0} {x1} {y1} is not on the shape labelled {pin}")
    return problems


# ============================================================================ Liberty
def num(v: float) -> str:
    s = format(float(v), ".4g")
    return "0" if s in ("-0", "0") else s


def num_power(v: float) -> str:
    """Power in nW at 6 significant digits: the per-state spread of a slice is a few ppm of its total."""
    s = format(float(v), ".6g")
    return "0" if s in ("-0", "0") else s


def sop(names: list[str], ones: set[tuple[int, ...]]) -> str:
    """A sum of products over `names` for the on-set `ones` (rows of 0/1): prime implicants by
    merging, then a greedy cover. "0" / "1" for a constant."""
    n = len(names)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms, primes = {tuple(m) for m in ones}, set()
    while terms:  # entries 0, 1 or None (either)
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and None not in (a[diff[0]], b[diff[0]]):
                merged.add(a[:diff[0]] + (None,) + a[diff[0] + 1:])
                used |= {a, b}
        primes |= terms - used
        terms = merged
    covers = lambda p, m: all(p[i] is None or p[i] == m[i] for i in range(n))  # noqa: E731
    cover, left = [], set(ones)
    for p in sorted(primes, key=lambda p: (-sum(x is None for x in p), str(p))):
        if any(covers(p, m) for m in left):
            cover.append(p)
            left = {m for m in left if not covers(p, m)}
    prods = ["&".join(names[i] if p[i] else f"!{names[i]}" for i in range(n) if p[i] is not None) for p in cover]
    return "|".join(f"({x})" if len(prods) > 1 and "&" in x else x for x in prods)


def bit_function(table: tuple[int, ...], bit: int, names: tuple[str, ...] = ("X0", "X1", "X2", "X3")) -> str:
    """Liberty function of output bit `bit`: the table's entry x = X0 + 2 X1 + 4 X2 + 8 X3."""
    n = len(names)
    ones = {row for row in itertools.product((0, 1), repeat=n)
            if (table[sum(v << i for i, v in enumerate(row))] >> bit) & 1}
    return sop(list(names), ones)


def when_of(x: int, names: tuple[str, ...] = ("X0", "X1", "X2", "X3")) -> str:
    return "&".join(n if (x >> i) & 1 else f"!{n}" for i, n in enumerate(names))


def library_path(corner: str) -> Path:
    return lib_views.lib_path(corner)


def cell_block(text: str, cell: str, path: Path) -> str:
    m = re.search(r"\n\s*cell \(%s\) \{(.*?)\n  \}\n" % re.escape(cell), text, re.S)
    if not m:
        raise ViewError(f"{path}: no cell {cell}")
    return m.group(1)


def c2d_input_attr(corner: str, attr: str, path: Path | None = None) -> float:
    """A number attribute (`capacitance` fF, `max_transition` ns) of crs_c2d's A pin in the library's
    Liberty at `corner`."""
    path = path or library_path(corner)
    body = cell_block(Path(path).read_text(), C2D, path)
    m = re.search(r"pin \(A\) \{[^}]*?\b%s : ([\d.eE+-]+);" % re.escape(attr), body)
    if not m:
        raise ViewError(f"{path}: {C2D} pin A has no {attr}")
    return float(m.group(1))


def c2d_input_cap(corner: str, path: Path | None = None) -> float:
    """crs_c2d's A pin capacitance (fF): each X drives one crs_c2d."""
    return c2d_input_attr(corner, "capacitance", path)


def c2d_input_max_transition(corner: str, path: Path | None = None) -> float:
    """crs_c2d's A pin max_transition (ns): an X pin takes no slower ramp than that."""
    return c2d_input_attr(corner, "max_transition", path)


def mux_transition_bound(corner: str, load_ff: float, path: Path | None = None) -> tuple[float, float]:
    """(transition ns, load index fF): the largest rise/fall_transition of crs_mux2tt_x1's output
    (every arc, every input transition) at the smallest load index >= load_ff (the largest index if
    none): a bound on the slice's output transition, whose last stage is that mux."""
    path = path or library_path(corner)
    rd = lib_views.read_tables(Path(path).read_text())
    loads = rd["index"].get(2)
    if not loads:
        raise ViewError(f"{path}: no load index (index_2) in the header")
    j = next((i for i, v in enumerate(loads) if v >= load_ff - 1e-9), len(loads) - 1)
    vals = [row[j] for (cell, pin, _, _, kind), rows in rd["tables"].items()
            if cell == MUX and pin == "Y" and kind in ("rise_transition", "fall_transition") for row in rows]
    if not vals:
        raise ViewError(f"{path}: no transition table for {MUX} Y")
    return max(vals), loads[j]


def worst(v) -> float | None:
    """The largest finite number of a value or list (None if none)."""
    vals = v if isinstance(v, (list, tuple)) else [v]
    good = [float(x) for x in vals if x is not None and math.isfinite(float(x))]
    return max(good) if good else None


def out_bit(pin: str) -> int:
    m = re.fullmatch(r"Y(\d+)(_N)?", pin)
    if not m:
        raise ViewError(f"delays_ns names output {pin!r}: not Y<b> or Y<b>_N")
    return int(m.group(1))


def arcs_of(result: dict, key: str = "delays_ns") -> dict[tuple[str, int], float]:
    """{(X pin, output bit): worst value} over a {X: {Y: [ns, ...]}} dict (either rail's key)."""
    out: dict[tuple[str, int], float] = {}
    for x, per in (result.get(key) or {}).items():
        for y, v in per.items():
            w = worst(v)
            if w is None:
                continue
            k = (x, out_bit(y))
            out[k] = max(out.get(k, w), w)
    return out


def macro_liberty(name: str, corner: str, result: dict, area_um2: float, pin_caps_ff: dict | None = None,
                  *, table: tuple[int, ...], library: Path | None = None) -> str:
    """A Liberty library of one cell, the slice macro `name`, at `corner` ("tt" / "ss").

    result: tiler/bench.py's result at that corner ("delays_ns" {X: {Y: [ns]}}, "supply_mean_a",
    "supply_per_input_a" (16, entry x = X0 + 2 X1 + 4 X2 + 8 X3), "i_ref_a", "load_ff", "edge_ns";
    optional "transition_ns" (same shape as delays_ns, or one number) and "supply_includes_i_ref").
    pin_caps_ff: {pin: fF} overrides (X pins default to crs_c2d's A; I_REF if given).
    table: the slice's 16 entries (functions of Y*). library: the crtail Liberty of that corner
    (default lib/crtail__<corner>_025C_0v50.lib) for the defaults."""
    if corner not in CORNERS:
        raise ViewError(f"corner {corner!r}: one of {sorted(CORNERS)}")
    if len(table) != 16 or any(not 0 <= v < 16 for v in table):
        raise ViewError(f"{name}: a table is 16 values 0..15, got {table!r}")
    library = Path(library) if library else library_path(corner)
    pin_caps_ff = dict(pin_caps_ff or {})
    op = CORNERS[corner]
    lib_name = f"{name}__{op}"
    xs = ("X0", "X1", "X2", "X3")
    delays = arcs_of(result, "delays_ns")
    if not delays and any(bit_function(table, b) not in ("0", "1") for b in range(4)):
        raise ViewError(f"{name} {corner}: the bench result has no measured delay")
    # a table whose every output bit is constant has no X -> Y arc: its pins carry functions only
    load = float(result.get("load_ff", 0.0))
    edge = result.get("edge_ns")
    trans_given = result.get("transition_ns")
    if isinstance(trans_given, dict):
        trans = arcs_of(result, "transition_ns")
        trans_note = " *   transition: the bench's measured output transition (worst per arc)."
        trans_default = None
    elif trans_given is not None:
        trans, trans_default = {}, float(trans_given)
        trans_note = f" *   transition: {num(trans_default)} ns for every arc, as the bench gives it."
    else:
        trans = {}
        trans_default, at_load = mux_transition_bound(corner, load, library)
        trans_note = (f" *   transition: NOT measured by the bench: {num(trans_default)} ns, a conservative bound = the largest\n"
                      f" *   rise/fall_transition of {MUX} Y (the trees' last stage) in {library.name} over every arc\n"
                      f" *   and input transition, at load index {num(at_load)} fF (the first >= the bench load).")
    incl = bool(result.get("supply_includes_i_ref"))
    i_ref = float(result.get("i_ref_a", 0.0))
    add = 0.0 if incl else i_ref
    per = list(result.get("supply_per_input_a") or [])
    if per and len(per) != 16:
        raise ViewError(f"{name} {corner}: supply_per_input_a has {len(per)} values, not 16")
    mean_a = float(result["supply_mean_a"])
    x_caps = {x: float(pin_caps_ff.get(x, math.nan)) for x in xs}
    c2d = None
    if any(math.isnan(v) for v in x_caps.values()):
        c2d = c2d_input_cap(corner, library)
        x_caps = {x: (c2d if math.isnan(v) else v) for x, v in x_caps.items()}
    cap_note = (" *   X pin capacitance: " + ("given by the caller (pin_caps_ff)" if c2d is None else
                f"{C2D}'s A pin in {library.name} ({num(c2d)} fF; each X drives one {C2D})")
                + (" except where pin_caps_ff gives one." if c2d is not None and pin_caps_ff else "."))
    I, J, K = "    ", "      ", "        "
    L = [
        "/*",
        f" * {lib_name}: substitution slice macro {name} (four 16:1 trees of {MUX}), crtail, sky130A,",
        f" * {corner} models, 25 C, VPWR {VDD} V. Generated by tiler/views.py from tiler/bench.py's result: do not edit.",
        " * Table (entry x = X0 + 2 X1 + 4 X2 + 8 X3, hex, entry 0 first): " + "".join(f"{v:X}" for v in table) + ".",
        " *",
        " * Pins: X0..X3 single-rail CMOS inputs (0 / VPWR, each into one crs_c2d); Y<b>, Y<b>_N the MCML",
        " *   dual-rail output bit b, each rail its own pin (the convention of the crtail Liberty files);",
        " *   I_REF: the macro's VBN net, the reference current input (inout as crs_bias's VBN; analog, no timing).",
        " *   X max_transition: crs_c2d's A pin max_transition in the library (each X drives one crs_c2d).",
        " * function: Y<b> = bit b of the table over X0..X3 (sum of products; a constant bit: \"0\" / \"1\"),",
        " *   Y<b>_N its negation.",
        " * Timing: SINGLE-POINT values, not tables: the extracted bench's one input edge"
        + (f" ({num(edge)} ns)" if edge is not None else "") + f" and one load ({num(load)} fF",
        " *   on each output rail); the scalar tables hold for that point only, max_capacitance is that load.",
        " *   delay: X_i at VPWR/2 to the differential crossing v(Y_b)-v(Y_b_N)=0, as the bench measures it;",
        " *   arcs X_i -> Y_b and X_i -> Y_b_N for every pair with a measured delay, timing_sense non_unate",
        " *   (a lookup is not unate); cell_rise = cell_fall = the WORST delay the bench measured for that pair",
        " *   (over every input state it switched in).",
        trans_note,
        " * Power: MCML draws its tail currents all the time. cell_leakage_power = VPWR x (the bench's mean supply",
        " *   current" + (", which includes I_REF)" if incl else f" + I_REF, {num(i_ref * 1e9)} nA, drawn from the same supply as crs_bias's Liberty counts it)") + ";",
        " *   leakage_power per X state: the same for that state's supply current (static power, not leakage).",
        cap_note,
        " */",
        f"library ({lib_name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        "  nom_temperature : 25;",
        f"  nom_voltage : {VDD};",
        f"  voltage_map (VPWR, {VDD});",
        "  voltage_map (VGND, 0);",
        f"  operating_conditions ({op}) {{",
        "    process : 1;",
        "    temperature : 25;",
        f"    voltage : {VDD};",
        "  }",
        f"  default_operating_conditions : {op};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  cell ({name}) {{",
        f"{I}area : {float(area_um2):.4f}".rstrip("0").rstrip(".") + ";",
        f"{I}dont_touch : true;",
        f"{I}cell_leakage_power : {num_power(VDD * (mean_a + add) * 1e9)};",
    ]
    for x, a in enumerate(per):
        L += [f"{I}leakage_power () {{", f"{J}when : \"{when_of(x)}\";", f"{J}value : {num_power(VDD * (float(a) + add) * 1e9)};",
              f"{J}related_pg_pin : VPWR;", f"{I}}}"]
    L += [f"{I}pg_pin (VPWR) {{", f"{J}pg_type : primary_power;", f"{J}voltage_name : VPWR;", f"{I}}}",
          f"{I}pg_pin (VGND) {{", f"{J}pg_type : primary_ground;", f"{J}voltage_name : VGND;", f"{I}}}"]
    x_slew = c2d_input_max_transition(corner, library)
    for x in xs:
        L += [f"{I}pin ({x}) {{", f"{J}direction : input;", f"{J}capacitance : {num(x_caps[x])};",
              f"{J}max_transition : {num(x_slew)};",
              f"{J}related_power_pin : VPWR;", f"{J}related_ground_pin : VGND;", f"{I}}}"]
    # I_REF is the macro's VBN net: inout, as in the macro LEF and as crs_bias's VBN in the library
    L += [f"{I}pin (I_REF) {{", f"{J}direction : inout;"]
    if "I_REF" in pin_caps_ff:
        L.append(f"{J}capacitance : {num(pin_caps_ff['I_REF'])};")
    L += [f"{J}related_power_pin : VPWR;", f"{J}related_ground_pin : VGND;", f"{I}}}"]
    for b in range(4):
        f = bit_function(table, b)
        for out in (f"Y{b}", f"Y{b}_N"):
            func = f if out == f"Y{b}" else {"0": "1", "1": "0"}.get(f, f"!({f})")
            L += [f"{I}pin ({out}) {{", f"{J}direction : output;", f"{J}function : \"{func}\";"]
            if load > 0:
                L.append(f"{J}max_capacitance : {num(load)};")
            L += [f"{J}related_power_pin : VPWR;", f"{J}related_ground_pin : VGND;"]
            for x in xs:
                d = delays.get((x, b))
                if d is None:
                    continue
                t = trans.get((x, b), trans_default)
                if t is None:
                    raise ViewError(f"{name} {corner}: a delay {x} -> Y{b} but no transition for it")
                L += [f"{J}timing () {{", f"{K}related_pin : \"{x}\";", f"{K}timing_sense : non_unate;"]
                for kind, v in (("cell_rise", d), ("rise_transition", t), ("cell_fall", d), ("fall_transition", t)):
                    L += [f"{K}{kind} (scalar) {{", f"{K}  values (\"{num(v)}\");", f"{K}}}"]
                L.append(f"{J}}}")
            L.append(f"{I}}}")
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def liberty_file_name(name: str, corner: str) -> str:
    return f"{name}__{CORNERS[corner]}.lib"


# ============================================================================ OpenROAD / OpenSTA
KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
# OpenROAD warnings expected in the placement check: the hd LEF's obsolete statement, no Liberty read
KNOWN_WARNINGS = ("LEFPARS-2008", "ORD-2011")
ROW_H = 5.44   # a crs_dh row pair
SITE_W = 0.46


def need_tool(tool: str) -> str:
    p = shutil.which(tool)
    if not p:
        raise ViewError(f"{tool} is not on PATH (the macro checks run it)")
    return p


def kit_paths() -> tuple[Path, Path]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ViewError("PDK_ROOT is not set (the kit's tech LEF and hd LEF are read from it)")
    tlef = Path(root) / KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    hd = Path(root) / KIT / "lef" / "sky130_fd_sc_hd.lef"
    for p in (tlef, hd):
        if not p.is_file():
            raise ViewError(f"{p} missing: is PDK_ROOT ({root}) the kit root holding sky130A?")
    return tlef, hd


def openroad_place_check(lef: Path, work: Path, crtail_lef: Path | None = None) -> dict:
    """OpenROAD reads the kit's tech LEF, lib/crtail.lef, the hd LEF and the macro LEF; a top holding
    the macro (X inputs through sky130_fd_sc_hd__inv_2 pairs from ports, Y to ports) on a floorplan
    `-site unithd -additional_sites crs_dh` with 10.88 um around the macro; the macro placed with
    place_macro on a row-pair boundary (VGND rail) and the site grid, the inverters by global and
    detailed placement, then check_placement. "placed": no error, no warning besides KNOWN_WARNINGS,
    the macro where it was put (LOCKED), every inverter placed and check_placement clean.
    {"placed", "macro", "location_um", "orient", "check_placement_ok", "errors", "log", "seconds"}."""
    exe = need_tool("openroad")
    tlef, hd = kit_paths()
    lef, work = Path(lef).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    crtail_lef = Path(crtail_lef or ROOT / "lib" / "crtail.lef").resolve()
    info = parse_lef(lef.read_text())
    name, (w, h) = info["macro"], info["size"]
    if not name or not w:
        raise ViewError(f"{lef}: no MACRO with a SIZE")
    pins = info["pins"]
    xs = [p for p in pins if pins[p]["direction"] == "INPUT"]
    ys = [p for p in pins if pins[p]["direction"] == "OUTPUT"]
    analog = [p for p in pins if pins[p]["use"] == "ANALOG"]
    conns, ports, body = [], [], []
    for p in xs:
        ports.append(f"input {p.lower()}_in")
        body += [f"  wire {p.lower()}_a, {p.lower()}_b;",
                 f"  sky130_fd_sc_hd__inv_2 u_{p.lower()}_1 (.A({p.lower()}_in), .Y({p.lower()}_a));",
                 f"  sky130_fd_sc_hd__inv_2 u_{p.lower()}_2 (.A({p.lower()}_a), .Y({p.lower()}_b));"]
        conns.append(f".{p}({p.lower()}_b)")
    for p in ys:
        ports.append(f"output {p.lower()}_out")
        conns.append(f".{p}({p.lower()}_out)")
    for p in analog:
        ports.append(f"input {p.lower()}_pin")
        conns.append(f".{p}({p.lower()}_pin)")
    v = work / "top.v"
    v.write_text("module top (" + ", ".join(ports) + ");\n" + "\n".join(body) + "\n"
                 + f"  {name} u_macro (" + ", ".join(conns) + ");\nendmodule\n")
    margin = 2 * ROW_H  # core margin and room around the macro for the inverters
    core_w = math.ceil((w + 2 * margin) / SITE_W) * SITE_W
    core_h = math.ceil((h + 2 * margin) / ROW_H) * ROW_H
    cx0, cy0 = round(10 * SITE_W, 3), ROW_H  # core origin on the site grid and a row-pair boundary
    die = (0, 0, round(cx0 * 2 + core_w, 3), round(cy0 * 2 + core_h, 3))
    core = (cx0, cy0, round(cx0 + core_w, 3), round(cy0 + core_h, 3))
    mx = round(cx0 + math.ceil(margin / SITE_W) * SITE_W, 3)
    my = round(cy0 + margin, 3)
    tcl = work / "place.tcl"
    tcl.write_text(f"""read_lef {tlef}
read_lef {hd}
read_lef {crtail_lef}
read_lef {lef}
read_verilog {v}
link_design top
initialize_floorplan -site unithd -additional_sites crs_dh -die_area {{{' '.join(map(str, die))}}} -core_area {{{' '.join(map(str, core))}}}
place_macro -macro_name u_macro -location {{{mx} {my}}} -orientation R0 -exact
make_tracks
place_pins -hor_layers met3 -ver_layers met2
set m [[ord::get_db_block] findInst u_macro]
puts "@@MACRO [[$m getMaster] getName] [$m getPlacementStatus] [$m getOrient] [lindex [$m getLocation] 0] [lindex [$m getLocation] 1]"
global_placement -skip_io -density 0.3
detailed_placement
check_placement -verbose
puts "@@CHECK_PLACEMENT_DONE"
set m [[ord::get_db_block] findInst u_macro]
puts "@@MACRO [[$m getMaster] getName] [$m getPlacementStatus] [$m getOrient] [lindex [$m getLocation] 0] [lindex [$m getLocation] 1]"
foreach inst [[ord::get_db_block] getInsts] {{
  if {{[$inst getName] ne "u_macro"}} {{
    set loc [$inst getLocation]
    puts "@@INST [$inst getName] [[$inst getMaster] getName] [$inst getPlacementStatus] [lindex $loc 0] [lindex $loc 1]"
  }}
}}
""")
    log = work / "openroad.log"
    t0 = time.monotonic()
    p = subprocess.run([exe, "-exit", "-no_init", str(tcl)], cwd=work, capture_output=True, text=True)
    secs = time.monotonic() - t0
    out = p.stdout + p.stderr
    log.write_text(out)
    errors = [l for l in out.splitlines() if "[ERROR" in l or l.startswith("Error")]
    warnings = [l for l in out.splitlines() if "[WARNING" in l and not any(k in l for k in KNOWN_WARNINGS)]
    macros = [l.split()[1:] for l in out.splitlines() if l.startswith("@@MACRO")]
    insts = [l.split()[1:] for l in out.splitlines() if l.startswith("@@INST")]
    last = macros[-1] if macros else None
    loc = (int(last[3]) / 1000, int(last[4]) / 1000) if last else None
    check_ok = "@@CHECK_PLACEMENT_DONE" in out and not errors
    placed = bool(p.returncode == 0 and check_ok and not warnings and last and last[0] == name
                  and last[1] in ("FIRM", "LOCKED", "PLACED", "COVER")
                  and loc == (mx, my) and all(i[2] in ("PLACED", "FIRM", "LOCKED") for i in insts))
    return {"placed": placed, "macro": name, "location_um": loc, "want_um": (mx, my),
            "orient": last[2] if last else None, "status": last[1] if last else None,
            "check_placement_ok": check_ok, "errors": errors, "warnings": warnings, "insts": insts, "returncode": p.returncode,
            "core_um": core, "log": log, "seconds": round(secs, 2)}


def lib_cells(text: str) -> list[str]:
    return re.findall(r"^\s*cell \((\w+)\) \{", text, re.M)


def lib_pin_dirs(text: str, cell: str) -> dict[str, str]:
    body = cell_block(text, cell, Path("<liberty>"))
    return dict(re.findall(r"pin \((\w+)\) \{\s*direction : (\w+);", body))


def lib_arc_delay(text: str, cell: str, pin: str, related: str) -> float:
    """The cell_rise value of the scalar arc related -> pin (macro_liberty's layout)."""
    body = cell_block(text, cell, Path("<liberty>"))
    m = re.search(r"pin \(%s\) \{(.*?)\n    \}" % re.escape(pin), body, re.S)
    if not m:
        raise ViewError(f"{cell}: no pin {pin}")
    t = re.search(r'related_pin : "%s";.*?cell_rise \(scalar\) \{\s*values \("([^"]+)"\)' % re.escape(related), m.group(1), re.S)
    if not t:
        raise ViewError(f"{cell}: no arc {related} -> {pin}")
    return float(t.group(1))


def macro_corner(text: str, path: Path | str = "macro Liberty") -> str:
    """The corner ("tt" / "ss") of a macro Liberty, from its default_operating_conditions."""
    m = re.search(r"default_operating_conditions : (\w+);", text)
    got = [c for c, op in CORNERS.items() if m and m.group(1) == op]
    if not got:
        raise ViewError(f"{path}: default_operating_conditions is none of {sorted(CORNERS.values())}")
    return got[0]


def sta_sdc(corner: str, inputs: list[str]) -> str:
    """The SDC sta_check applies: spec/crtail.toml [timing.sdc.slice_macro] (one virtual clock, input
    and output delays, input transition, output load; ns and fF, the crtail Liberty's units, read
    first) and the corner's cell-delay derates [timing.derate.<corner>]. `inputs`: the input ports
    (I_REF, the analog reference, gets a transition but no input delay)."""
    if corner not in CORNERS:
        raise ViewError(f"corner {corner!r}: one of {sorted(CORNERS)}")
    ports = lambda names: "[get_ports {" + " ".join(names) + "}]"
    return sdc_text("slice_macro", corner, inputs=ports(inputs), delayed_inputs=ports(p for p in inputs if p != "I_REF"))


def sta_check(macro_lib: Path, work: Path, libraries: list[Path] | None = None, frm: str | None = None,
              to: str | None = None) -> dict:
    """OpenSTA reads the crtail Liberty of the macro's corner (default lib/crtail__<corner>_025C_0v50.lib;
    the corner from the macro Liberty's operating conditions) and the macro's, and a netlist: every X
    from an input port, every Y rail to an output port, and the pair of `to`'s bit also through a
    crs_d2c (Y_b/Y_b_N -> A/A_N) to a CMOS output port; the SDC of sta_sdc (one virtual clock, input
    and output delays, the corner's cell-delay derates). Reports the path frm -> to (default: the
    first arc in the macro Liberty) and the one through the crs_d2c.
    {"delay_ns" (the macro's own increment on the path: its Liberty delay x the late derate),
     "liberty_ns", "derate_late", "arrival_ns", "d2c_arrival_ns", "from", "to", "corner",
     "clean" (no error/warning), "log", "seconds"}."""
    exe = need_tool("sta")
    macro_lib, work = Path(macro_lib).resolve(), Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    text = macro_lib.read_text()
    corner = macro_corner(text, macro_lib)
    libraries = [Path(p).resolve() for p in (libraries or [library_path(corner)])]
    cells = lib_cells(text)
    if len(cells) != 1:
        raise ViewError(f"{macro_lib}: {len(cells)} cells, a macro Liberty holds one")
    name = cells[0]
    dirs = lib_pin_dirs(text, name)
    no_arc = False
    if frm is None or to is None:
        m = re.search(r"pin \((Y\d+(?:_N)?)\) \{[^}]*?timing \(\) \{\s*related_pin : \"(\w+)\"", text, re.S)
        if not m:
            # constant outputs: no arc to time; OpenSTA must still read, link and find no path
            no_arc = True
            m = re.search(r"pin \((Y\d+)\)", text)
            if not m:
                raise ViewError(f"{macro_lib}: no output pin")
            to, frm = m.group(1), "X0"
        else:
            to, frm = to or m.group(1), frm or m.group(2)
    bit = out_bit(to)
    ins = [p for p, d in dirs.items() if d == "input"]
    outs = [p for p, d in dirs.items() if d == "output"]
    ports = [f"input {p}" for p in ins] + [f"output {p}" for p in outs] + ["output D2C", "inout VBN, VBP"]
    v = work / "slice_top.v"
    v.write_text("module slice_top (" + ", ".join(p.split()[-1] if "," not in p else "VBN, VBP" for p in ports) + ");\n"
                 + "".join(f"  {p};\n" for p in ports)
                 + f"  {name} u_macro (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");\n"
                 + f"  crs_d2c u_d2c (.A(Y{bit}), .A_N(Y{bit}_N), .Y(D2C), .VBN(VBN), .VBP(VBP));\n"
                 + "endmodule\n")
    tcl = work / "sta.tcl"
    tcl.write_text("".join(f"read_liberty {p}\n" for p in libraries + [macro_lib]) + f"""read_verilog {v}
link_design slice_top
{sta_sdc(corner, ins)}report_checks -from [get_ports {frm}] -to [get_ports {to}] -fields {{input_pins}} -digits 4
puts "@@D2C"
report_checks -from [get_ports {frm}] -through [get_pins u_macro/{to}] -to [get_ports D2C] -fields {{input_pins}} -digits 4
""")
    log = work / "sta.log"
    t0 = time.monotonic()
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=work, capture_output=True,
                       text=True)
    secs = time.monotonic() - t0
    out = p.stdout + p.stderr
    log.write_text(out)
    direct, _, via = out.partition("@@D2C")
    arr = re.findall(r"^\s*([\d.]+)\s+data arrival time", direct, re.M)
    arr2 = re.findall(r"^\s*([\d.]+)\s+data arrival time", via, re.M)
    inc = re.findall(r"^\s*([\d.]+)\s+[\d.]+\s+[\^v]\s+u_macro/%s \(%s\)" % (re.escape(to), re.escape(name)), direct, re.M)
    if no_arc:
        return {"delay_ns": None, "liberty_ns": None, "no_arc": True, "from": frm, "to": to, "macro": name,
                "corner": corner,
                "returncode": p.returncode, "no_path_found": "No paths found" in direct,
                "clean": p.returncode == 0 and not re.search(r"(?i)\b(error)\b", out) and "No paths found" in direct,
                "log": log, "seconds": round(secs, 2)}
    return {"delay_ns": float(inc[0]) if inc else None, "liberty_ns": lib_arc_delay(text, name, to, frm),
            "arrival_ns": float(arr[0]) if arr else None, "d2c_arrival_ns": float(arr2[0]) if arr2 else None,
            "from": frm, "to": to, "macro": name, "returncode": p.returncode, "corner": corner,
            "derate_late": float(spec_value(f"timing.derate.{corner}.cell_late_factor")),
            "clean": p.returncode == 0 and not re.search(r"(?i)\b(error|warning)\b", out),
            "log": log, "seconds": round(secs, 2)}
