"""Liberty, specify blocks and datasheets from the characterisation (views/characterise.py):

- the committed lib/*.lib equal a fresh writer run from the committed cache lib/crtail_char.json
  (the writer rounds to 4 significant digits; the cache holds those rounded numbers);
- every logic cell is characterised, from its CURRENT extracted netlist and the library's
  current bias (fingerprint: a cache made on another bias is stale);
- liberty-parser and OpenSTA read every Liberty file with no error or warning, and OpenSTA times
  tests/cases/sta/chain.v (buf -> mux2tt -> and2) at tt and ss;
- one table point per cell, drawn with the fixed seed SEED (the points are committed in
  tests/cases/resim_points.txt, and a test holds the draw to them), re-simulated by
  tests/liberty_resim.py: a deck written independently of the
  characterisation's, on the same library bias, driven from what the Liberty file says (pins,
  `when`, transition, load, thresholds), agrees with the committed Liberty within 10 % (delay
  and transition, rise and fall);
- damage: a Liberty delay halved at the picked point is caught by that re-simulation check;
- Icarus gate-level simulation of the same netlist with the specify delays (tests in
  tests/test_specify_sim.py).
"""
from __future__ import annotations

import random
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from sizer import table
from spec import value as spec_value
from tests import liberty_resim as resim_mod
from views import characterise as ch
from views import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sta"
TOL = spec_value("checks.liberty_resim_tol_rel")  # the stated re-simulation bound (delay and transition)
SEED = 20261217                     # fixed: every run re-simulates the same points
POINTS = ROOT / "tests" / "cases" / "resim_points.txt"


def logic_cells() -> list[str]:
    return [c for c in sorted(table.load_cells()) if ch.kind(c) in ("logic", "hook", "seq")]


def pick_points(texts: dict[str, str]) -> dict:
    """cell -> the table point its re-simulation runs at, drawn with SEED (same every run)."""
    rng = random.Random(SEED)
    cells = resim_mod.cells_with_timing(resim_mod.parse(texts["tt"]))
    return {c: resim_mod.point(texts[rng.choice(sorted(texts))], c, rng) for c in cells}


def test_resim_points_are_the_committed_ones():
    """The seed draws the committed points, one per cell with timing (a changed draw, seed or
    Liberty table shows here first)."""
    texts = {corner: liberty.lib_path(corner).read_text() for corner in ch.CORNERS}
    got = [p.key() for p in pick_points(texts).values()]
    want = [ln for ln in POINTS.read_text().splitlines() if ln and not ln.startswith("#")]
    assert got == want, "\n".join(got)


def test_committed_liberty_is_current():
    data = ch.load_cache()
    for corner in ch.CORNERS:
        p = liberty.lib_path(corner)
        assert p.exists(), f"{p} missing: run python -m views.characterise"
        assert p.read_text() == liberty.liberty_text(corner, data), \
            f"{p.name} differs from a fresh write from lib/crtail_char.json: run python -m views.liberty"


def test_every_cell_characterised():
    data = ch.load_cache()
    assert data["settings"] == ch.settings(), "cache made with other settings: run python -m views.characterise"
    missing = [c for c in table.load_cells() if c not in data["cells"]]
    assert not missing, f"not characterised: {missing} (run python -m views.characterise)"
    for c in logic_cells():
        keys = {a["key"] for a in data["cells"][c]["corners"]["tt"]["arcs"]}
        assert {ch.arc_key(a) for a in ch.check_arcs(c)} <= keys, f"{c}: arcs differ from the bench's"
        if ch.kind(c) == "logic":
            assert keys == {ch.arc_key(a) for a in ch.arcs(c)}, f"{c}: arcs differ from the bench's"


def test_fingerprint_follows_the_bias(tmp_path):
    """A characterisation made on another bias is stale: the fingerprint changes with the bias
    netlist (one parasitic capacitor of crs_bias changed), not with Magic's element order."""
    from dataclasses import replace

    from verify.library import library_bias

    bias = library_bias(ROOT / "build")
    net = Path("/dev/null")  # a cell without devices: only settings and bias enter
    base = ch.fingerprint("crs_fill_1", net, bias)
    lines = bias.bias_netlist.read_text().splitlines()
    caps = [i for i, l in enumerate(lines) if l[:1] in "Cc" and len(l.split()) >= 4]
    assert caps, "no parasitic capacitor in the extracted crs_bias"
    shuffled = lines[:caps[0]] + [lines[i] for i in reversed(caps)] + \
        [l for i, l in enumerate(lines) if i > caps[0] and i not in caps]
    (tmp_path / "order.spice").write_text("\n".join(shuffled) + "\n")
    assert ch.fingerprint("crs_fill_1", net, replace(bias, bias_netlist=tmp_path / "order.spice")) == base
    t = lines[caps[0]].split()
    t[3] = "7.77f" if t[3] != "7.77f" else "8.88f"
    changed = list(lines)
    changed[caps[0]] = " ".join(t)
    (tmp_path / "other.spice").write_text("\n".join(changed) + "\n")
    assert ch.fingerprint("crs_fill_1", net, replace(bias, bias_netlist=tmp_path / "other.spice")) != base
    assert ch.fingerprint("crs_fill_1", net, replace(bias, gates=bias.gates - 1)) != base


def test_liberty_parser_reads_every_file():
    from liberty.parser import parse_liberty

    for corner in ch.CORNERS:
        lib = parse_liberty(liberty.lib_path(corner).read_text())
        cells = {g.args[0] for g in lib.get_groups("cell")}
        assert set(ch.load_cache()["cells"]) <= {str(c).strip('"') for c in cells}


def test_liberty_functions_match_the_verilog_models():
    """Every output's Liberty function (true rails; the complement its negation) gives the
    Verilog model's value in every input row."""
    import itertools

    for c in logic_cells():
        if ch.kind(c) != "logic":
            continue
        p = ch.pins(c)
        names = [g[0] for g in p.INPUTS]
        fns = liberty.functions(c)
        for row in itertools.product((0, 1), repeat=len(names)):
            env = dict(zip(names, row))
            for j, g in enumerate(p.OUTPUTS):
                expr = fns[g[0]].replace("!", " not ").replace("&", " and ").replace("|", " or ")
                assert int(eval(expr, {}, env)) == ch.expected(c, row)[j], (c, g[0], row, fns[g[0]])


def _sta(script: str, tmp: Path) -> str:
    (tmp / "run.tcl").write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp / "run.tcl")],
                       capture_output=True, text=True, cwd=tmp,
                       stdin=subprocess.DEVNULL)
    return p.stdout + p.stderr


@pytest.mark.parametrize("corner", sorted(ch.CORNERS))
def test_opensta_reads_and_times(corner, tmp_path):
    lib = liberty.lib_path(corner)
    out = _sta(f"""read_liberty {lib}
read_verilog {CASES / 'chain.v'}
link_design crs_chain
source {CASES / 'chain.sdc'}
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -digits 3
report_checks -from [get_ports A] -to [get_ports Y] -digits 3
""", tmp_path)
    print(out)
    assert not re.search(r"(?i)\b(error|warning)\b", out), out
    m = re.findall(r"^\s*([\d.]+)\s+data arrival time", out, re.M)
    assert m, out
    arr = float(m[-1])  # A -> Y through all three cells
    assert "u_buf/" in out and "u_mux/" in out and "u_and/" in out, out
    # the sum of the three cells' characterised delays (ns) is the order of the path
    assert 20 < arr < 2000, arr


@pytest.mark.parametrize("corner", sorted(ch.CORNERS))
def test_opensta_times_interface_and_physical_cells(corner, tmp_path):
    """Single-rail pins (crs_c2d in, crs_d2c out) and the physical cells (bias, tap, fillers, decap)."""
    out = _sta(f"""read_liberty {liberty.lib_path(corner)}
read_verilog {CASES / 'iface.v'}
link_design crs_iface
source {CASES / 'iface.sdc'}
report_checks -from [get_ports A] -to [get_ports Y] -digits 3
report_power -digits 3
""", tmp_path)
    print(out)
    assert not re.search(r"(?i)\b(error|warning)\b", out), out
    assert "u_c2d/" in out and "u_buf/" in out and "u_d2c/" in out, out
    arr = float(re.findall(r"^\s*([\d.]+)\s+data arrival time", out, re.M)[-1])
    assert 20 < arr < 2000, arr
    # static power: the sum of the cells' cell_leakage_power (MCML tail currents), in W
    total = float(re.search(r"^Total\s+\S+\s+\S+\s+(\S+)", out, re.M).group(1))
    data = ch.load_cache()["cells"]
    want = sum(sum(data[c]["corners"][corner]["static_w"]) / len(data[c]["corners"][corner]["static_w"])
               for c in ("crs_bias", "crs_c2d", "crs_buf_x1", "crs_d2c", "crs_tapdh", "crs_fill_1", "crs_fill_2", "crs_decap"))
    assert abs(total - want) / want < 0.01, (total, want)


@pytest.mark.parametrize("corner", sorted(ch.CORNERS))
def test_opensta_times_the_latch(corner, tmp_path):
    """crs_latch_x1 as a level-sensitive latch (latch group, enable arcs, setup/hold): buf -> latch -> and2."""
    out = _sta(f"""read_liberty {liberty.lib_path(corner)}
read_verilog {CASES / 'latch.v'}
link_design crs_latchpath
source {CASES / 'latch.sdc'}
report_checks -path_delay max -digits 3
report_checks -from [get_pins u_lat/CK] -to [get_ports Y] -digits 3
""", tmp_path)
    print(out)
    assert not re.search(r"(?i)\b(error|warning)\b", out), out
    assert "level-sensitive latch" in out and "library setup time" in out, out
    assert "u_lat/Q" in out and "u_and/" in out, out


def test_opensta_ss_slower_than_tt(tmp_path):
    arr = {}
    for corner in ch.CORNERS:
        out = _sta(f"""read_liberty {liberty.lib_path(corner)}
read_verilog {CASES / 'chain.v'}
link_design crs_chain
source {CASES / 'chain.sdc'}
report_checks -from [get_ports A] -to [get_ports Y] -digits 3
""", tmp_path)
        arr[corner] = float(re.findall(r"^\s*([\d.]+)\s+data arrival time", out, re.M)[-1])
    print(arr)
    assert arr["ss"] > arr["tt"]


# ----------------------------------------------------------------------------- re-simulation
def _extract(c: str, w: Path) -> Path:
    """A fresh GDS from the cell's layout code and its Magic extraction (C), in w."""
    import cells
    from layout.gds import write_gds
    from verify import magic_extract

    return magic_extract(write_gds(cells.builder(c), w / f"{c}.gds"), c, w / "ext_pex", "pex")


def _gates(c: str) -> int:
    from testbench.deck import dut_gates

    try:
        return dut_gates(c, 1)
    except ValueError:  # no VBN tail (WDDL): it takes none of the bias
        return 0


@pytest.fixture(scope="module")
def resim(tmp_path_factory):
    """Per cell with timing in the Liberty files: a fresh GDS and Magic extraction (own
    directory), the fingerprint on the library's bias, one table point of one timing group
    (pick_points: fixed seed) re-simulated by tests/liberty_resim.py. Sessions in parallel (at most 4)."""
    from verify.library import library_bias

    texts = {corner: liberty.lib_path(corner).read_text() for corner in ch.CORNERS}
    picks = pick_points(texts)
    cells = list(picks)
    print(f"re-simulation points (seed {SEED}):")
    for c, p in picks.items():
        print(f"  {p.key()}")
    base = tmp_path_factory.mktemp("resim")
    bias = library_bias(ROOT / "build")

    def one(c):
        net = _extract(c, base / c)
        return c, {"fingerprint": ch.fingerprint(c, net, bias), "point": picks[c],
                   "sim": resim_mod.resimulate(picks[c], net, bias, _gates(c), base / c / "sim")}

    def phys(c):  # cells without logic: only their fingerprint (static power depends on the netlist)
        return c, {"fingerprint": ch.fingerprint(c, _extract(c, base / c), bias)}

    others = [c for c in sorted(table.load_cells()) if ch.kind(c) == "physical" and table.devices(c)]
    with ThreadPoolExecutor(max_workers=4) as ex:
        out = dict(ex.map(one, cells))
        out.update(ex.map(phys, others))
        return out


def check_resim(text: str, r: dict) -> list[str]:
    """The file's four tables at the picked point against the re-simulation: the entries off by more than TOL."""
    p = r["point"]
    lib = resim_mod.values(text, p)
    bad = []
    for k in resim_mod.TABLES:
        err = abs(lib[k] - r["sim"][k]) / abs(r["sim"][k])
        print(f"  {p.key()} {k}: liberty {lib[k]:.4g} ns, re-simulated {r['sim'][k]:.4g} ns, {err * 100:.2f} %")
        if err > TOL:
            bad.append(f"{p.key()} {k}: liberty {lib[k]:.4g} vs {r['sim'][k]:.4g} ns")
    return bad


def test_resimulation_agrees_and_catches_a_halved_delay(resim):
    """One test (the re-simulation runs once, on one xdist worker):
    1. every cell was characterised from its current extracted netlist and bias (fingerprint);
    2. each cell's picked point, re-simulated, agrees with the committed Liberty within 10 %;
    3. damage: the Liberty cell_rise at each picked point halved is caught by the same check."""
    data = ch.load_cache()
    problems = []
    stale = [c for c, r in resim.items() if data["cells"].get(c, {}).get("fingerprint") != r["fingerprint"]]
    if stale:
        problems.append(f"extracted netlist, bias or settings changed since characterisation: {stale} "
                        f"(run python -m views.characterise)")
    texts = {ch.CORNERS[corner]: liberty.lib_path(corner).read_text() for corner in ch.CORNERS}
    for c, r in resim.items():
        if "point" not in r:
            continue
        p = r["point"]
        text = next(t for name, t in texts.items() if name.startswith(p.corner + "_"))
        problems += check_resim(text, r)
        damaged = halve_entry(text, p, "cell_rise")
        assert damaged != text
        if not any(" cell_rise:" in b for b in check_resim(damaged, r)):
            problems.append(f"{p.key()}: a halved cell_rise at the picked point was NOT caught")
    assert not problems, "\n".join(problems)


def halve_entry(text: str, p, kind: str) -> str:
    """The Liberty text with one table entry (the picked point of the picked timing group) halved."""
    want_when = "&".join(k if v else f"!{k}" for k, v in p.when.items())
    lines = text.splitlines(keepends=True)
    cur = pin = rel = when = None
    for i, ln in enumerate(lines):
        s = ln.strip()
        if m := re.match(r"cell \((\w+)\)", s):
            cur = m.group(1)
        if m := re.match(r"pin \((\w+)\)", s):
            pin = m.group(1)
        if s.startswith("timing ()"):
            rel, when = None, ""
        if m := re.match(r'related_pin : "(\w+)"', s):
            rel = m.group(1)
        if m := re.match(r'when : "([^"]*)"', s):
            when = m.group(1)
        if s.startswith(f"{kind} (") and (cur, pin, rel, when) == (p.cell, p.pin, p.related, want_when):
            j = i + 1 + p.si
            rows = re.findall(r'"([^"]*)"', lines[j])
            vals = [float(x) for x in rows[0].split(",")]
            vals[p.li] /= 2
            new = '"' + ", ".join(f"{v:.4g}" for v in vals) + '"'
            lines[j] = lines[j].replace(f'"{rows[0]}"', new, 1)
            return "".join(lines)
    raise KeyError(f"{p.key()}: {kind} table not found")
