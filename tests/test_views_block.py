"""The views a block designer reads together: lib/crtail.lef, lib/crtail__<corner>.lib
and lib/crtail.v agree with each other and with what they describe.

- pin directions and USE: the same in the LEF, both Liberty files and the Verilog (read by yosys),
  and equal to the one source, sizer.table.pin_table (sizer/cells.csv `directions`); MCML cells'
  VBN/VBP bias inputs, crs_bias VBN inout / VBP output, VPWR/VGND power pins (pg_pin);
  the cells' benches drive only the table's inputs and read only its outputs;
- every LEF macro has a Verilog module with exactly its pins (Icarus and yosys read the file);
- ANTENNAGATEAREA of every pin = the gate area the sizer's CDL puts on its net (W x L x m, within
  the LEF's 3 decimals), > 0 on every signal input of a cell with devices; ANTENNADIFFAREA = the
  source/drain diffusion connected to the pin, measured here on the GDS by KLayout (diff - poly,
  connected through licon, li1, mcon, met1, via, met2 to the pin's label), > 0 on every signal output;
- Liberty limits, per corner from that file's own tables: every output's transition at its
  max_capacitance and its related inputs' max_transition (bilinear in the table) is within its
  max_transition, max_capacitance within the load index, no max_transition beyond the slew index,
  and the limits are tight (a little more load or input slew breaks them, unless at the index end);
- OpenSTA: every characterised cell with each output at its max_capacitance and each input at its
  max_transition shows no max slew / max capacitance violation; 1 fF more on each output does.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from liberty.parser import parse_liberty

import cells
from layout.gds import write_gds
from netlist import verilog_models
from netlist.cdl import cdl_text
from sizer import table
from views import characterise as ch
from views import liberty

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lib" / "crtail.lef"
VERILOG = ROOT / "lib" / "crtail.v"
LEF_ROUND = 0.0005 + 1e-9  # the LEF writes antenna areas with 3 decimals
POWER = {"VPWR": ("POWER", "primary_power"), "VGND": ("GROUND", "primary_ground")}


# ----------------------------------------------------------------------------- readers
def lef_pins(text: str) -> dict[str, dict[str, dict]]:
    """{macro: {pin: {DIRECTION, USE, ANTENNAGATEAREA, ANTENNADIFFAREA}}} from LEF text."""
    out: dict = {}
    cell = pin = None
    for line in text.splitlines():
        t = line.replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            cell, pin = t[1], None
            out[cell] = {}
        elif t[0] == "PIN" and cell:
            pin = t[1]
            out[cell][pin] = {}
        elif pin and t[0] in ("DIRECTION", "USE"):
            out[cell][pin][t[0]] = t[1]
        elif pin and t[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            out[cell][pin][t[0]] = float(t[1])
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
    return out


def verilog_ports(tmp: Path) -> dict[str, dict[str, str]]:
    """{module: {port: direction}} of lib/crtail.v as yosys reads it."""
    js = tmp / "crtail.json"
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {VERILOG}; write_json {js}"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    mods = json.loads(js.read_text())["modules"]
    return {m: {n: x["direction"] for n, x in v["ports"].items()} for m, v in mods.items()}


def liberty_cells(corner: str) -> dict:
    return {str(g.args[0]).strip('"'): g for g in parse_liberty(liberty.lib_path(corner).read_text()).get_groups("cell")}


@pytest.fixture(scope="module")
def lef_text() -> str:
    return LEF.read_text()


@pytest.fixture(scope="module")
def libs() -> dict:
    return {corner: liberty_cells(corner) for corner in ch.CORNERS}


# ----------------------------------------------------------------------------- 1. directions
def test_directions_agree_across_lef_liberty_verilog(lef_text, libs, tmp_path):
    lef = lef_pins(lef_text)
    vlog = verilog_ports(tmp_path)
    problems = []
    for cell in table.load_cells():
        src = table.pin_table(cell)
        assert set(lef[cell]) == set(src), f"{cell}: LEF pins {sorted(lef[cell])}"
        assert vlog.get(cell) is not None, f"{cell}: no module in lib/crtail.v"
        assert set(vlog[cell]) == set(lef[cell]), f"{cell}: Verilog ports {sorted(vlog[cell])} vs LEF {sorted(lef[cell])}"
        for corner, lib in libs.items():
            g = lib[cell]
            pins = {str(p.args[0]): str(p["direction"]) for p in g.get_groups("pin")}
            pg = {str(p.args[0]): str(p["pg_type"]) for p in g.get_groups("pg_pin")}
            assert set(pins) | set(pg) == set(src), f"{cell} ({corner}): Liberty pins {sorted(pins)} + pg {sorted(pg)}"
            for n, p in src.items():
                if n in POWER:
                    if pg.get(n) != POWER[n][1] or n in pins:
                        problems.append(f"{cell}/{n} ({corner}): not a pg_pin {POWER[n][1]}")
                elif pins[n] != p.direction:
                    problems.append(f"{cell}/{n} ({corner}): Liberty {pins[n]}, table {p.direction}")
        for n, p in src.items():
            lp = lef[cell][n]
            if (lp["DIRECTION"].lower(), lp["USE"].lower()) != (p.direction, p.use):
                problems.append(f"{cell}/{n}: LEF {lp['DIRECTION']} {lp['USE']}, table {p.direction} {p.use}")
            if vlog[cell][n] != p.direction:
                problems.append(f"{cell}/{n}: Verilog {vlog[cell][n]}, table {p.direction}")
    assert not problems, "\n".join(problems)


def test_direction_conventions():
    """VBN/VBP: bias inputs (USE ANALOG) of every cell but crs_bias, which drives VBP and takes
    I_REF on VBN; supplies inout POWER/GROUND; the rest signal pins. Benches agree with the table."""
    for cell in table.load_cells():
        pt = table.pin_table(cell)
        for n, p in pt.items():
            if n in POWER:
                assert (p.direction, p.use.upper()) == ("inout", POWER[n][0]), (cell, p)
            elif n in table.BIASES:
                want = {"VBN": "inout", "VBP": "output"}[n] if cell == "crs_bias" else "input"
                assert (p.direction, p.use) == (want, "analog"), (cell, p)
            else:
                assert p.use == "signal", (cell, p)
        b = ch.bench(cell)
        if b is not None:
            for g in getattr(b, "INPUTS", ()):
                assert all(pt[n].direction == "input" for n in g), (cell, g)
            for g in getattr(b, "OUTPUTS", ()):
                assert all(pt[n].direction == "output" for n in g), (cell, g)


def test_a_model_against_the_table_is_refused(tmp_path, monkeypatch):
    """A model.v whose ports disagree with sizer/cells.csv (a bias pin left inout) is refused."""
    good = verilog_models.model_path
    (tmp_path / "crs_buf_x1").mkdir()
    (tmp_path / "crs_buf_x1" / "model.v").write_text(
        "module crs_buf_x1 (input A, input A_N, output Y, output Y_N, inout VBN, input VBP, inout VPWR, inout VGND);\n"
        "endmodule\n")
    monkeypatch.setattr(verilog_models, "model_path",
                        lambda c: tmp_path / c / "model.v" if c == "crs_buf_x1" else good(c))
    with pytest.raises(verilog_models.ModelSourceError, match=r"VBN inout \(table: input VBN\)"):
        verilog_models.model_source("crs_buf_x1")
    with pytest.raises(verilog_models.ModelSourceError, match="VBN inout"):  # and its CRS_SAME_AS users
        verilog_models.model_source("crs_buf_x2")


def test_every_lef_cell_has_a_module_that_icarus_reads(lef_text):
    p = subprocess.run(["iverilog", "-t", "null", str(VERILOG)], capture_output=True, text=True)
    assert p.returncode == 0 and "error" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    mods = set(re.findall(r"^\s*module\s+(\w+)", VERILOG.read_text(), re.M))
    assert set(lef_pins(lef_text)) <= mods, sorted(set(lef_pins(lef_text)) - mods)


# ----------------------------------------------------------------------------- 2. antenna
def sizer_gate_areas(cell: str) -> dict[str, float]:
    """{net: sum of W x L x m of the devices whose gate is on it} from the cell's CDL (netlist/cdl.py)."""
    out: dict[str, float] = {}
    for line in cdl_text(cell).splitlines():
        t = line.split()
        if not t or not t[0].startswith("X"):
            continue
        kv = {k.upper(): float(v) for k, _, v in (x.partition("=") for x in t[6:])}
        out[t[2]] = out.get(t[2], 0.0) + kv["W"] * kv["L"] * kv["M"]
    return out


def gate_area_problems(lef_text: str) -> list[str]:
    lef = lef_pins(lef_text)
    bad = []
    for cell in table.load_cells():
        want = sizer_gate_areas(cell)
        for n, p in table.pin_table(cell).items():
            if n in POWER:
                continue
            got = lef[cell][n].get("ANTENNAGATEAREA", 0.0)
            if abs(got - want.get(n, 0.0)) > LEF_ROUND:
                bad.append(f"{cell}/{n}: ANTENNAGATEAREA {got} vs sizer {want.get(n, 0.0):.5f}")
            if table.devices(cell) and p.direction == "input" and p.use == "signal" and not got > 0:
                bad.append(f"{cell}/{n}: input without ANTENNAGATEAREA")
    return bad


def test_antenna_gate_area_is_the_sizer_gate_area(lef_text):
    assert not gate_area_problems(lef_text), "\n".join(gate_area_problems(lef_text))
    ant = lef_pins(lef_text)["crs_mux2tt_x1"]
    print({n: {k: v for k, v in p.items() if k.startswith("ANT")} for n, p in ant.items()})
    # damage: one number off by 2 in the third decimal is caught
    i = lef_text.index("ANTENNAGATEAREA", lef_text.index("MACRO crs_mux2tt_x1"))
    v = float(lef_text[i:].split()[1])
    bad = lef_text[:i] + f"ANTENNAGATEAREA {v + 0.002:.3f} ;" + lef_text[lef_text.index("\n", i):]
    assert any(p.startswith("crs_mux2tt_x1/") for p in gate_area_problems(bad))


def gds_diffusion(gds: Path, cell: str) -> dict[str, float]:
    """{labelled net: area (um2) of diff - poly connected to it} by KLayout on the cell's GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.cell(cell), []))
    lay = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in (("diff", (65, 20)), ("poly", (66, 20)), ("licon", (66, 44)),
                                                            ("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)),
                                                            ("via", (68, 44)), ("met2", (69, 20)))}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    chain = [sd, lay["licon"], lay["li1"], lay["mcon"], lay["met1"], lay["via"], lay["met2"]]
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    for x in chain:
        l2n.connect(x)
    for metal, l in (("li1", 67), ("met1", 68), ("met2", 69)):
        l2n.connect(lay[metal], l2n.make_text_layer(ly.layer(l, 5), f"{metal}_text"))
    l2n.extract_netlist()
    out: dict[str, float] = {}
    for net in l2n.netlist().circuit_by_name(cell).each_net():
        if net.name:
            out[net.name] = out.get(net.name, 0.0) + l2n.shapes_of_net(net, sd, True).area() * ly.dbu ** 2
    return out


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("blockgds")
    for c in table.load_cells():
        write_gds(cells.builder(c), d / f"{c}.gds")
    return d


def test_antenna_diff_area_is_the_gds_diffusion(lef_text, gds_dir):
    lef = lef_pins(lef_text)
    bad = []
    for cell in table.load_cells():
        geo = gds_diffusion(gds_dir / f"{cell}.gds", cell)
        for n, p in table.pin_table(cell).items():
            if n in POWER:
                continue
            got = lef[cell][n].get("ANTENNADIFFAREA", 0.0)
            if abs(got - geo.get(n, 0.0)) > LEF_ROUND:
                bad.append(f"{cell}/{n}: ANTENNADIFFAREA {got} vs GDS {geo.get(n, 0.0):.5f}")
            if p.direction == "output" and p.use == "signal" and not got > 0:
                bad.append(f"{cell}/{n}: output without ANTENNADIFFAREA")
    assert not bad, "\n".join(bad)


# ----------------------------------------------------------------------------- 3. Liberty limits
def bilinear(slews, loads, values, s: float, c: float) -> float:
    """The table at (s, c), linear in each index between its points (no extrapolation asked)."""
    assert slews[0] <= s <= slews[-1] and loads[0] <= c <= loads[-1], (s, c)
    col = [np.interp(c, loads, row) for row in values]
    return float(np.interp(s, slews, col))


def library_index(corner: str) -> tuple[np.ndarray, np.ndarray]:
    text = liberty.lib_path(corner).read_text()
    m = re.search(r"lu_table_template \(crs_delay\) \{.*?index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);", text, re.S)
    return tuple(np.array([float(x) for x in g.split(",")]) for g in m.groups())


def limit_problems(corner: str, cells_: dict) -> list[str]:
    slews, loads = library_index(corner)
    text = liberty.lib_path(corner).read_text()
    m = re.search(r"default_max_transition : ([\d.eE+-]+);", text)
    default_mt = float(m.group(1)) if m else float("inf")

    def max_tr(p) -> float:  # the pin's limit, else the library's default
        return float(p["max_transition"]) if p["max_transition"] is not None else default_mt

    bad = []
    for cell, g in cells_.items():
        pins = {str(p.args[0]): p for p in g.get_groups("pin")}
        for n, p in pins.items():
            if str(p["direction"]) in ("input", "output") and max_tr(p) > slews[-1]:
                bad.append(f"{corner} {cell}/{n}: max_transition {max_tr(p)} beyond the slew index {slews[-1]}")
        for n, p in pins.items():
            if str(p["direction"]) != "output" or not p.get_groups("timing"):
                continue
            cap, mt = float(p["max_capacitance"]), max_tr(p)
            if cap > loads[-1]:
                bad.append(f"{corner} {cell}/{n}: max_capacitance {cap} beyond the load index {loads[-1]}")
                continue
            worst = {}  # related pin -> [at the limits, 0.1 fF more, 0.5 ns more input slew (any load), its max_transition]
            for t in p.get_groups("timing"):
                rel = str(t["related_pin"]).strip('"')
                s = max_tr(pins[rel])
                for kind in ("rise_transition", "fall_transition"):
                    for tab in t.get_groups(kind):
                        assert str(tab.args[0]) == "crs_delay" and tab["index_1"] is None, (cell, n, kind)
                        v = np.asarray(tab.get_array("values"))
                        at = bilinear(slews, loads, v, s, cap)
                        more_c = bilinear(slews, loads, v, s, min(cap + 0.1, loads[-1]))
                        more_s = max(bilinear(slews, loads, v, min(s + 0.5, slews[-1]), c) for c in loads)
                        if at > mt + 1e-9:
                            bad.append(f"{corner} {cell}/{n}: {kind} from {rel} at {s} ns, {cap} fF = {at:.4g} > {mt}")
                        w = worst.setdefault(rel, [0.0, 0.0, 0.0, s])
                        w[0], w[1], w[2] = max(w[0], at), max(w[1], more_c), max(w[2], more_s)
            # tight: unless at the end of the load index, 0.1 fF more breaks max_transition
            if cap < loads[-1] - 0.1 and not any(w[1] > mt for w in worst.values()):
                bad.append(f"{corner} {cell}/{n}: max_capacitance {cap} is not the limit (0.1 fF more still fits)")
            for rel, w in worst.items():  # an input limited below the slew index: 0.5 ns more breaks it
                if w[3] < slews[-1] - 0.5 and not w[2] > mt:
                    bad.append(f"{corner} {cell}/{rel}: max_transition {w[3]} is not the limit")
    return bad


@pytest.mark.parametrize("corner", sorted(ch.CORNERS))
def test_liberty_limits_hold_in_its_own_tables(corner, libs):
    cells_ = libs[corner]
    assert not limit_problems(corner, cells_), "\n".join(limit_problems(corner, cells_))
    for cell in ("crs_latch_x1", "crs_mux2tt_x1", "crs_c2d", "crs_buf_x1"):
        pins = {str(p.args[0]): p for p in cells_[cell].get_groups("pin")}
        print(corner, cell, {n: (p["max_capacitance"], p["max_transition"]) for n, p in pins.items()
                             if p["max_transition"] is not None})


def test_liberty_limits_check_catches_the_old_limit():
    """Damage: crs_latch_x1's Q at the whole load index (100 fF, the old max_capacitance) is refused."""
    text = liberty.lib_path("tt").read_text()
    start = text.index("cell (crs_latch_x1)")
    i = text.index("max_capacitance : ", start)
    j = text.index(";", i)
    bad = text[:i] + "max_capacitance : 100" + text[j:]
    cells_ = {str(g.args[0]): g for g in parse_liberty(bad).get_groups("cell") if str(g.args[0]) == "crs_latch_x1"}
    assert any("crs_latch_x1/Q:" in p and "> 200" in p for p in limit_problems("tt", cells_))


# ----------------------------------------------------------------------------- 4. OpenSTA
def _sta_case(corner: str, cells_: dict, tmp: Path, extra_ff: float) -> str:
    """Every cell with timing, plus crs_bias driving VBP: inputs from ports at their max_transition,
    outputs to ports loaded with max_capacitance + extra_ff. Returns OpenSTA's report."""
    ports, decl, insts, sdc = ["VBN", "VPWR", "VGND"], [], [], []
    for cell, g in sorted(cells_.items()):
        pins = {str(p.args[0]): p for p in g.get_groups("pin")}
        if cell != "crs_bias" and not any(p.get_groups("timing") for p in pins.values()):
            continue
        conn = []
        for n, p in pins.items():
            if n in table.BIASES:  # VBN: the block's I_REF pin; VBP: driven by crs_bias
                conn.append(f".{n}({'VBN' if n == 'VBN' else 'vbp'})")
                continue
            port = f"{cell}__{n}"
            d = str(p["direction"])
            ports.append(port)
            decl.append(f"  {d} {port};")
            conn.append(f".{n}({port})")
            sdc.append(f"set_input_transition {p['max_transition']} [get_ports {port}]" if d == "input"
                       else f"set_load {float(p['max_capacitance']) + extra_ff:.4f} [get_ports {port}]")
        insts.append(f"  {cell} u_{cell} ({', '.join(conn + ['.VPWR(VPWR)', '.VGND(VGND)'])});")
    (tmp / "top.v").write_text(f"module top ({', '.join(ports)});\n  inout VBN, VPWR, VGND;\n  wire vbp;\n"
                               + "\n".join(decl + insts) + "\nendmodule\n")
    (tmp / "top.sdc").write_text("\n".join(sdc) + "\n")
    (tmp / "run.tcl").write_text(f"read_liberty {liberty.lib_path(corner)}\nread_verilog {tmp / 'top.v'}\n"
                                 f"link_design top\nsource {tmp / 'top.sdc'}\n"
                                 "report_check_types -max_slew -max_capacitance -violators -digits 3\n"
                                 "puts CHECKED\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp / "run.tcl")],
                       capture_output=True, text=True, cwd=tmp)
    return p.stdout + p.stderr


@pytest.mark.parametrize("corner", sorted(ch.CORNERS))
def test_opensta_no_violation_at_the_limits(corner, libs, tmp_path):
    out = _sta_case(corner, libs[corner], tmp_path, 0.0)
    assert "CHECKED" in out and not re.search(r"(?i)\b(error|warning)\b", out), out
    assert "VIOLATED" not in out, out
    more = _sta_case(corner, libs[corner], tmp_path, 1.0)
    assert re.search(r"^u_crs_latch_x1/Q\s.*VIOLATED", more, re.M), more  # over the limit: caught
