"""tiler/views.py on a synthetic slice macro (the real layout is not needed):

- a GDS drawn here with klayout.db the way the slice layout draws its macro: prBoundary
  (0, 0, W, 16 x 5.44), met1 rails overhanging 0.24 um, li1/met2 shapes, met3 and met4 wires,
  pins as CellBuilder.pin draws them (drawing + xx/16 + label xx/5 at the centre): X0..X3 on met4
  at the bottom edge, Y* on met4 at the top edge, VPWR/VGND met3 straps left and right, I_REF left;
- macro_lef: SIZE from the prBoundary, every pin with its direction/use and rects, OBS li1..met2
  over the whole area (rails' overhang included), met3/met4 OBS = drawn shapes less the pins;
  a pin shape with two labels, a label off any pin shape, a missing pin are errors;
- check_pins_on_shapes: clean on the writer's LEF; catches a pin rect moved in the LEF and a
  GDS pin-purpose shape drawn where there is no metal;
- macro_liberty: liberty-parser reads it; one cell, its pins, arcs (both rails, non_unate, scalar
  worst delay), functions equal to the table in every row, constants, power, X caps from crs_c2d;
- OpenROAD places the macro LEF with the kit's tech LEF, lib/crtail.lef and the hd LEF
  (initialize_floorplan -additional_sites crs_dh, place_macro, check_placement): real run;
- OpenSTA times through the macro Liberty with the crtail Liberty of its corner (tt:
  lib/crtail__tt_025C_0v50.lib, ss: lib/crtail__ss_025C_0v50.lib): the path delay through the macro
  equals its Liberty arc times the corner's late cell-delay derate (spec/crtail.toml
  timing.derate.<corner>.cell_late_factor) (real run).
"""
from __future__ import annotations

import itertools
import re
import time
from pathlib import Path

import klayout.db as db
import pytest

from spec import value as spec_value
from tiler import views

ROOT = Path(__file__).resolve().parent.parent
NAME = "slice_t"
TABLE = (0xC, 0x5, 0x6, 0xB, 0x9, 0x0, 0xA, 0xD, 0x3, 0xE, 0xF, 0x8, 0x4, 0x7, 0x1, 0x2)  # PRESENT's S-box
W, H = 55.2, 16 * 5.44
PORTS = [f"X{i}" for i in range(4)] + [f"Y{b}{s}" for b in range(4) for s in ("", "_N")] + ["I_REF", "VPWR", "VGND"]
LAY = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}


def u(x: float) -> int:
    return int(round(x * 1000))


def box(x0, y0, x1, y1) -> db.Box:
    return db.Box(u(x0), u(y0), u(x1), u(y1))


def pin_boxes() -> dict[str, list[tuple[str, tuple]]]:
    p = {}
    for i in range(4):  # X on met4 at the bottom edge
        x = 10 + 4 * i
        p[f"X{i}"] = [("met4", (x, 0, x + 0.8, 1.6))]
    for k, y in enumerate(n for n in PORTS if n.startswith("Y")):  # Y on met4 at the top edge
        x = 8 + 4 * k
        p[y] = [("met4", (x, H - 1.6, x + 0.8, H))]
    p["I_REF"] = [("met3", (0.5, 0, 1.3, H))]
    p["VPWR"] = [("met3", (2.0, 0, 3.6, H)), ("met3", (W - 3.6, 0, W - 2.0, H))]
    p["VGND"] = [("met3", (4.3, 0, 5.9, H)), ("met3", (W - 6.0, 0, W - 4.4, H))]
    return p


def make_gds(path: Path, pins: dict | None = None, extra_labels=(), no_metal_under: str | None = None) -> Path:
    """The synthetic macro; `no_metal_under`: that pin's pin-purpose shape drawn without metal."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(NAME)
    leaf = ly.create_cell("leaf")  # a child cell: OBS and the pin check read the hierarchy
    L = {k: ly.layer(*v) for k, v in LAY.items()}
    top.shapes(ly.layer(235, 4)).insert(box(0, 0, W, H))
    for r in range(33):  # met1 rails, 0.48 wide, centred on the row edges (overhang 0.24 at 0 and H)
        top.shapes(L["met1"]).insert(box(0, r * 2.72 - 0.24, W, r * 2.72 + 0.24))
    leaf.shapes(L["li1"]).insert(box(1, 1, 3, 1.5))
    leaf.shapes(L["met2"]).insert(box(0, 4.76, 10, 4.9))
    leaf.shapes(L["met3"]).insert(box(20, 20, 30, 20.3))      # an internal met3 wire (in the child)
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(db.Vector(u(6.44), u(5.44)))))
    top.shapes(L["met4"]).insert(box(25, 30, 25.3, 60))       # an internal met4 wire
    top.shapes(L["met4"]).insert(box(10, 1.6, 10.8, 12))      # X0's met4 continues into the macro
    for name, shapes in (pins or pin_boxes()).items():
        for lname, b in shapes:
            l, _ = LAY[lname]
            bb = box(*b)
            if name != no_metal_under:
                top.shapes(L[lname]).insert(bb)
            top.shapes(ly.layer(l, 16)).insert(bb)
            top.shapes(ly.layer(l, 5)).insert(db.Text(name, db.Trans(bb.center())))
    for lname, name, (x, y) in extra_labels:
        top.shapes(ly.layer(LAY[lname][0], 5)).insert(db.Text(name, db.Trans(db.Vector(u(x), u(y)))))
    ly.write(str(path))
    return path


def lef_for(gds: Path) -> str:
    d, us = views.slice_pins(PORTS)
    return views.macro_lef(gds, NAME, d, us)


def test_macro_lef_pins_size_obs(tmp_path):
    gds = make_gds(tmp_path / f"{NAME}.gds")
    text = lef_for(gds)
    (tmp_path / f"{NAME}.lef").write_text(text)
    lef = views.parse_lef(text)
    assert lef["macro"] == NAME and lef["class"] == "BLOCK"
    assert lef["size"] == (W, round(H, 3))
    assert "ORIGIN 0.000 0.000 ;" in text and f"FOREIGN {NAME} ;" in text and "SYMMETRY X Y ;" in text
    assert "DATABASE MICRONS 1000 ;" in text and text.rstrip().endswith("END LIBRARY")
    assert set(lef["pins"]) == set(PORTS)
    want = {"X0": ("INPUT", "SIGNAL"), "Y2_N": ("OUTPUT", "SIGNAL"), "I_REF": ("INOUT", "ANALOG"),
            "VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND")}
    for p, (d, us) in want.items():
        assert (lef["pins"][p]["direction"], lef["pins"][p]["use"]) == (d, us), p
    for p, shapes in pin_boxes().items():
        got = sorted(lef["pins"][p]["rects"])
        assert got == sorted((ln, tuple(round(v, 3) for v in b)) for ln, b in shapes), p
    obs = lef["obs"]
    for lname in ("li1", "met1", "met2"):
        assert (0.0, 0.0, W, round(H, 3)) in obs[lname], lname  # the whole macro
    assert (0.0, -0.24, W, 0.0) in obs["met1"] and (0.0, round(H, 3), W, round(H + 0.24, 3)) in obs["met1"]
    assert (26.44, 25.44, 36.44, 25.74) in obs["met3"]       # the child's met3 wire
    assert (25.0, 30.0, 25.3, 60.0) in obs["met4"]
    assert (10.0, 1.6, 10.8, 12.0) in obs["met4"]            # X0's metal beyond its pin shape
    for lname in ("met3", "met4"):                           # no pin rect is an obstruction
        pin_rects = {r for p in lef["pins"].values() for ln, r in p["rects"] if ln == lname}
        assert not pin_rects & set(obs[lname]), lname
    assert views.check_pins_on_shapes(text, gds) == []


def test_pin_on_shape_check_catches_a_moved_pin(tmp_path):
    gds = make_gds(tmp_path / f"{NAME}.gds")
    text = lef_for(gds)
    moved = text.replace("RECT 14.000 0.000 14.800 1.600 ;", "RECT 15.000 0.000 15.800 1.600 ;")  # X1 by 1 um
    assert moved != text
    probs = views.check_pins_on_shapes(moved, gds)
    assert len(probs) == 1 and probs[0].startswith(f"{NAME}/X1: met4 rect"), probs
    # a pin rect moved onto another pin's metal: inside met4, but not on the shape labelled X1
    onto = text.replace("RECT 14.000 0.000 14.800 1.600 ;", "RECT 18.000 0.000 18.800 1.600 ;")
    probs = views.check_pins_on_shapes(onto, gds)
    assert len(probs) == 1 and "not on the shape labelled X1" in probs[0], probs
    # a GDS pin-purpose shape drawn with no metal under it: the writer copies it, the check catches it
    bad = make_gds(tmp_path / "nometal.gds", no_metal_under="Y3")
    probs = views.check_pins_on_shapes(lef_for(bad), bad)
    assert len(probs) == 1 and probs[0].startswith(f"{NAME}/Y3: met4 rect") and "not inside drawn met4" in probs[0], probs


def test_macro_lef_refuses_bad_pins(tmp_path):
    pins = pin_boxes()
    # a second label inside X0's pin shape
    g = make_gds(tmp_path / "two.gds", extra_labels=[("met4", "X1", (10.4, 0.2))])
    with pytest.raises(views.ViewError, match=r"labels \['X0', 'X1'\]"):
        lef_for(g)
    # a label on no pin shape
    g = make_gds(tmp_path / "stray.gds", extra_labels=[("met3", "VPWR", (30, 30))])
    with pytest.raises(views.ViewError, match="label VPWR .* lies on no met3 pin shape"):
        lef_for(g)
    # a port without a pin shape
    del pins["Y1_N"]
    g = make_gds(tmp_path / "missing.gds", pins=pins)
    with pytest.raises(views.ViewError, match=r"no pin shape for \['Y1_N'\]"):
        lef_for(g)
    # a pin label that is no port
    pins = pin_boxes()
    pins["FOO"] = [("met4", (40, 40, 41, 41))]
    g = make_gds(tmp_path / "foo.gds", pins=pins)
    with pytest.raises(views.ViewError, match="FOO"):
        lef_for(g)


# ----------------------------------------------------------------------------- Liberty
def bench_result(scale: float = 1.0) -> dict:
    """A result dict shaped like tiler/bench.py's: delays per X -> Y (several per pair)."""
    delays = {}
    for i in range(4):
        delays[f"X{i}"] = {f"Y{b}": [scale * (100 + 10 * i + b), scale * (90 + 10 * i + b)] for b in range(4)}
    delays["X3"]["Y1"] = []  # a pair with no measured delay: no arc
    return {"delays_ns": delays, "supply_mean_a": 20e-6, "supply_per_input_a": [20e-6 + k * 1e-9 for k in range(16)],
            "i_ref_a": 2.4e-6, "load_ff": 10.0, "edge_ns": 1.0, "outputs": ["Y0", "Y1", "Y2", "Y3"]}


def lib_for(corner="tt", table=TABLE, **kw) -> str:
    return views.macro_liberty(NAME, corner, bench_result(), 1234.5, table=table, **kw)


def evaluate(func: str, env: dict) -> int:
    expr = func.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expr, {}, env)))


def test_macro_liberty_parses_with_arcs_functions_power(tmp_path):
    from liberty.parser import parse_liberty

    text = lib_for()
    assert views.liberty_file_name(NAME, "tt") == f"{NAME}__tt_025C_0v50.lib"
    lib = parse_liberty(text)
    assert str(lib.args[0]).strip('"') == f"{NAME}__tt_025C_0v50"
    cells = lib.get_groups("cell")
    assert [str(c.args[0]).strip('"') for c in cells] == [NAME]
    cell = cells[0]
    assert float(cell["area"]) == 1234.5
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    assert set(pins) == set(PORTS) - {"VPWR", "VGND"}
    assert {str(g.args[0]) for g in cell.get_groups("pg_pin")} == {"VPWR", "VGND"}
    c2d = views.c2d_input_cap("tt")
    c2d_slew = views.c2d_input_max_transition("tt")
    assert 0 < c2d_slew <= 200  # the library's crs_c2d A limit (within its slew index)
    for i in range(4):
        assert str(pins[f"X{i}"]["direction"]) == "input"
        assert float(pins[f"X{i}"]["capacitance"]) == pytest.approx(c2d)
        assert float(pins[f"X{i}"]["max_transition"]) == pytest.approx(c2d_slew)
    # I_REF is the macro's VBN net: inout in the Liberty as in the macro LEF (and crs_bias's VBN)
    assert str(pins["I_REF"]["direction"]) == "inout" and not pins["I_REF"].get_groups("timing")
    res = bench_result()
    for b in range(4):
        for out in (f"Y{b}", f"Y{b}_N"):
            p = pins[out]
            assert str(p["direction"]) == "output"
            arcs = {str(t["related_pin"]).strip('"'): t for t in p.get_groups("timing")}
            want = {f"X{i}" for i in range(4)} - ({"X3"} if b == 1 else set())
            assert set(arcs) == want, (out, set(arcs))
            for x, t in arcs.items():
                assert str(t["timing_sense"]) == "non_unate"
                d = max(res["delays_ns"][x][f"Y{b}"])
                for kind in ("cell_rise", "cell_fall"):
                    g = t.get_groups(kind)[0]
                    assert str(g.args[0]) == "scalar"
                    assert float(str(g["values"][0]).strip('"')) == pytest.approx(d, rel=1e-3)
                assert t.get_groups("rise_transition") and t.get_groups("fall_transition")
    # functions: Y<b> is bit b of the table in every X row; Y<b>_N its negation
    for b in range(4):
        ft = str(pins[f"Y{b}"]["function"]).strip('"')
        fn = str(pins[f"Y{b}_N"]["function"]).strip('"')
        for row in itertools.product((0, 1), repeat=4):
            env = {f"X{i}": v for i, v in enumerate(row)}
            x = sum(v << i for i, v in enumerate(row))
            assert evaluate(ft, env) == (TABLE[x] >> b) & 1, (b, row, ft)
            assert evaluate(fn, env) == 1 - ((TABLE[x] >> b) & 1), (b, row, fn)
    # power: VDD x (supply + I_REF) in nW, per state too
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.5 * (20e-6 + 2.4e-6) * 1e9, rel=1e-3)
    lk = cell.get_groups("leakage_power")
    assert len(lk) == 16
    assert str(lk[5]["when"]).strip('"') == "X0&!X1&X2&!X3"
    assert float(lk[5]["value"]) == pytest.approx(0.5 * (20e-6 + 5e-9 + 2.4e-6) * 1e9, abs=0.01)
    assert float(lk[5]["value"]) - float(lk[4]["value"]) == pytest.approx(0.5, abs=0.01)  # 1 nA per state kept
    # the header states the single-point timing and where the transition comes from
    assert "SINGLE-POINT" in text and "NOT measured by the bench" in text and "+ I_REF" in text
    # ss: its own library name; pin caps given override crs_c2d's
    ss = views.macro_liberty(NAME, "ss", bench_result(), 1234.5, {"X2": 7.5}, table=TABLE)
    assert f"library ({NAME}__ss_025C_0v50)" in ss and "default_operating_conditions : ss_025C_0v50;" in ss
    assert re.search(r"pin \(X2\) \{\s*direction : input;\s*capacitance : 7.5;", ss)
    assert re.search(r"pin \(X1\) \{\s*direction : input;\s*capacitance : %s;" % views.num(views.c2d_input_cap("ss")), ss)


def test_bit_functions_constants_and_single_variables():
    assert views.bit_function(tuple([0] * 16), 0) == "0"
    assert views.bit_function(tuple([15] * 16), 3) == "1"
    ident = tuple(range(16))
    assert [views.bit_function(ident, b) for b in range(4)] == ["X0", "X1", "X2", "X3"]
    assert views.bit_function(tuple(15 - x for x in range(16)), 2) == "!X2"
    text = lib_for(table=tuple([0] * 8 + [15] * 8))
    assert re.search(r'pin \(Y0\) \{\s*direction : output;\s*function : "X3";', text)
    text = lib_for(table=tuple([5] * 16))
    assert re.search(r'pin \(Y0\) \{\s*direction : output;\s*function : "1";', text)
    assert re.search(r'pin \(Y0_N\) \{\s*direction : output;\s*function : "0";', text)


# ----------------------------------------------------------------------------- OpenROAD / OpenSTA
def test_openroad_places_the_macro(tmp_path):
    gds = make_gds(tmp_path / f"{NAME}.gds")
    lef = tmp_path / f"{NAME}.lef"
    lef.write_text(lef_for(gds))
    t0 = time.monotonic()
    r = views.openroad_place_check(lef, tmp_path / "or")
    print(f"openroad_place_check: {time.monotonic() - t0:.1f} s, {r}")
    log = Path(r["log"]).read_text()
    assert r["placed"], log[-3000:]
    assert r["check_placement_ok"] and not r["errors"] and not r["warnings"], log[-3000:]
    assert r["macro"] == NAME and r["orient"] == "R0"
    x, y = r["location_um"]
    cx0, cy0 = r["core_um"][:2]
    assert round((y - cy0) / 5.44, 6).is_integer(), f"macro at y={y}: not on a row-pair (VGND) boundary"
    assert round((x - cx0) / 0.46, 6).is_integer(), f"macro at x={x}: off the site grid"
    assert len(r["insts"]) == 8 and all(i[1] == "sky130_fd_sc_hd__inv_2" for i in r["insts"])
    for name, _, _, ix, iy in r["insts"]:  # no inverter inside the macro
        ix, iy = int(ix) / 1000, int(iy) / 1000
        assert not (x <= ix < x + W and y <= iy < y + H), (name, ix, iy)


def test_openroad_check_fails_on_a_broken_lef(tmp_path):
    """The same run on a LEF whose pin is on a layer the tech LEF lacks: not placed."""
    gds = make_gds(tmp_path / f"{NAME}.gds")
    lef = tmp_path / f"{NAME}.lef"
    lef.write_text(lef_for(gds).replace("LAYER met4 ;", "LAYER met9 ;", 1))
    r = views.openroad_place_check(lef, tmp_path / "or")
    assert not r["placed"], Path(r["log"]).read_text()[-3000:]
    assert any("undefined layer (met9)" in w for w in r["warnings"]), r["warnings"]


def test_opensta_times_through_the_macro(tmp_path):
    lib = tmp_path / views.liberty_file_name(NAME, "tt")
    lib.write_text(lib_for())
    t0 = time.monotonic()
    r = views.sta_check(lib, tmp_path / "sta", frm="X2", to="Y1_N")
    print(f"sta_check: {time.monotonic() - t0:.1f} s, {r}")
    log = Path(r["log"]).read_text()
    late = spec_value("timing.derate.tt.cell_late_factor")
    assert r["clean"] and r["corner"] == "tt", log
    assert "crtail__tt_025C_0v50.lib" in (Path(r["log"]).parent / "sta.tcl").read_text()
    assert r["delay_ns"] is not None and r["delay_ns"] > 0, log
    assert r["liberty_ns"] == pytest.approx(max(bench_result()["delays_ns"]["X2"]["Y1"]), rel=1e-3)
    assert r["delay_ns"] == pytest.approx(late * r["liberty_ns"], abs=1e-3), log
    assert r["arrival_ns"] == pytest.approx(late * r["liberty_ns"], abs=1e-3), log
    assert r["d2c_arrival_ns"] > r["arrival_ns"], log  # the crs_d2c adds its own delay
    # default arc: the first in the file
    r2 = views.sta_check(lib, tmp_path / "sta2")
    assert r2["clean"] and r2["delay_ns"] == pytest.approx(late * r2["liberty_ns"], abs=1e-3), \
        Path(r2["log"]).read_text()
    # an ss macro is timed with the ss crtail Liberty and the ss derate
    lib_ss = tmp_path / views.liberty_file_name(NAME, "ss")
    lib_ss.write_text(lib_for("ss"))
    r3 = views.sta_check(lib_ss, tmp_path / "sta3", frm="X2", to="Y1_N")
    assert r3["clean"] and r3["corner"] == "ss", Path(r3["log"]).read_text()
    assert "crtail__ss_025C_0v50.lib" in (tmp_path / "sta3" / "sta.tcl").read_text()
    assert r3["delay_ns"] == pytest.approx(spec_value("timing.derate.ss.cell_late_factor") * r3["liberty_ns"], abs=1e-3)
