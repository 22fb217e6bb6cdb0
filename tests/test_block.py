"""`make block` (block/): the routed block of every crtail leaf cell and its sign-off figures.

One run of the flow (python -m block, detailed routing limited to DRT_END_ITER iterations: see
below) is shared by the figure tests; each figure is its own test, so a failing one names itself.
The damage test runs the same flow without the double-height-rows fix (pdngen then draws
single-row rails on the crs_dh rows) up to placement: the VPWR/VGND overlap check must find the
rails across VGND pins, and with the fix, on the same placement step, none.

Limits: spec/crtail.toml [block]. The STA corners each read their own SPEF: tt extracted with the kit's
nominal RC rules, ss with its maximum RC rules ([timing.rc]); the ss SPEF holds more capacitance.
max_slew / max_capacitance violations at crtail pins above the spec's limits pass only while
reports/unmet.md lists them (per corner), and fail once met while still listed.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from spec import value as spec_value
from tests.unmet_util import judge, listed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
# A cap on detailed-route iterations keeps a run that cannot converge from eating CI's time; the tests
# still require zero violations at the end (before the input pins of crs_and2_x1/x2 and crs_xor2_x1 were
# made reachable from above, 6 violations stayed from iteration 5 to 64, 56 min). `make block` runs
# without a cap.
DRT_END_ITER = 10


def run_block(out: Path, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    e = dict(os.environ, PYTHONPATH=str(ROOT))
    if env:
        e.update(env)
    return subprocess.run([sys.executable, "-m", "block", "--out", str(out), *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def routed(tmp_path_factory) -> dict:
    out = tmp_path_factory.mktemp("block") / "block"
    p = run_block(out, "--drt-end-iter", str(DRT_END_ITER))
    assert p.returncode in (0, 1), p.stdout[-3000:] + p.stderr[-3000:]
    assert not (out.parent / "block.failed").exists()
    rep = json.loads((out / "report.json").read_text())
    rep["_out"] = str(out)
    rep["_rc"] = p.returncode
    return rep


def _pins(r: dict) -> str:
    return "\n".join(f"{d['type']} at {d['bbox_um'][:2]} on {d['layer']}: near {d.get('pin')} ({d.get('master')})"
                     for d in r.get("drt_violation_pins", []))


def test_every_leaf_cell_placed(routed):
    from sizer import table

    missing = set(table.selected([])) - set(routed["by_master"])
    assert not missing, missing
    assert routed["by_master"].get("crs_bias", 0) >= 1
    assert routed["by_master"].get("sky130_fd_sc_hd__tapvpwrvgnd_1", 0) > 0


def limit(key: str):
    return spec_value(f"block.{key}")


def test_pg_overlaps_and_power_grid(routed):
    assert routed["pg_overlaps"] <= limit("pg_overlaps_max"), routed["pg_first"]
    assert routed["check_power_grid"] == "pass"


def test_detailed_route_violations(routed):
    assert routed["drt_violations"] <= limit("drt_violations_max"), _pins(routed)


def test_drc_magic(routed):
    assert routed["drc_magic"] <= limit("drc_magic_errors_max"), routed["drc_magic_rules"]


def test_drc_klayout(routed):
    assert routed["drc_klayout"] <= limit("drc_klayout_errors_max"), routed["drc_klayout_rules"]


def test_lvs(routed):
    assert routed["lvs"] == "match", routed["lvs"]


def test_timing(routed):
    for k in ("tt_exclude", "ss_exclude"):
        assert routed["sta"][k]["wns_ns"] is not None, k
    assert routed["wns_ns"] >= limit("wns_min_ns") and routed["wns_ns_ss"] >= limit("wns_min_ns"), routed["sta"]
    for c in ("tt", "ss"):
        s = routed["sta"][f"{c}_exclude"]
        assert s["spef"] == f"block_{c}.spef", s["spef"]
        assert (s["derate_early"], s["derate_late"]) == (spec_value(f"timing.derate.{c}.cell_early_factor"),
                                                         spec_value(f"timing.derate.{c}.cell_late_factor"))


def test_each_corner_on_its_own_extraction(routed):
    """tt on the kit's nominal RC rules, ss on its maximum RC rules: the ss SPEF holds more capacitance."""
    assert routed["rc_rules"] == {c: spec_value(f"timing.rc.block_{c}") for c in ("tt", "ss")}, routed["rc_rules"]
    cap = routed["spef_total_cap_pf"]
    print(cap)
    assert cap["ss"] > cap["tt"] > 0, cap
    assert routed["checks"]["rc_corners"]


DRV_FIGURE = "block: max_capacitance / max_transition at crtail pins"


def drv_unmet(r: dict) -> set[tuple[str, str]]:
    """(figure, corner) of each corner whose crtail max_slew or max_capacitance count is over the spec's
    limit; the figure as reports/unmet.md words it for that corner."""
    names = {c: f for f, c in listed(DRV_FIGURE)}
    out = set()
    for c in ("tt", "ss"):
        d = r["drv_crtail"][c]
        if any(len(d[k]) > r["drv_crtail_limits"][k] for k in ("max_slew", "max_capacitance")):
            out.add((names.get(c, f"{DRV_FIGURE} (OpenSTA on the routed block)"), c))
    return out


def test_drv_at_crtail_pins(routed):
    assert routed["drv_crtail_limits"] == {k: limit(f"{k}_violations_max") for k in ("max_slew", "max_capacitance")}
    print({c: {k: len(v) for k, v in d.items()} for c, d in routed["drv_crtail"].items()}, routed["drv_crtail"])
    problems = judge(drv_unmet(routed), DRV_FIGURE)
    assert not problems, problems


def test_reports_written(routed):
    out = Path(routed["_out"])
    assert (out / "report.md").read_text().startswith("# crtail_block")
    png = out / "block.png"
    assert png.is_file() and 0 < png.stat().st_size < 200_000
    assert routed["_rc"] == (0 if routed["passed"] else 1)


def test_rows_fix_damage(tmp_path):
    """Without the rows fix the rails short VGND pins (check must fail); with it, none."""
    bad = run_block(tmp_path / "damaged", "--no-rows-fix", "--stop-after", "place")
    assert bad.returncode == 1, bad.stdout[-2000:] + bad.stderr[-2000:]
    r = json.loads((tmp_path / "damaged" / "report.json").read_text())
    assert r["pg_overlaps"] > 0 and not r["rows_fix"]
    assert any(o["layer"] == "met1" and "VGND pin" in o["vgnd"] and "VPWR wire" in o["vpwr"] for o in r["pg_first"])
    good = run_block(tmp_path / "fixed", "--stop-after", "place")
    assert good.returncode == 0, good.stdout[-2000:] + good.stderr[-2000:]
    assert json.loads((tmp_path / "fixed" / "report.json").read_text())["pg_overlaps"] == 0


def test_bad_input_one_line(tmp_path):
    p = run_block(tmp_path / "x", "--utilisation", "3")
    assert p.returncode == 2 and p.stderr.strip().count("\n") <= 1 and p.stderr.startswith("error:"), p.stderr
    assert not (tmp_path / "x").exists() and not (tmp_path / "x.failed").exists()
    import shutil

    ordir = str(Path(shutil.which("openroad")).parent)
    path = os.pathsep.join(d for d in os.environ["PATH"].split(os.pathsep) if d.rstrip("/") != ordir.rstrip("/"))
    p = run_block(tmp_path / "y", env={"PATH": path})
    assert p.returncode == 2 and "not found on PATH" in p.stderr, p.stderr
    assert not (tmp_path / "y").exists()


# ---------------------------------------------------------------- units (no tools)

def test_drv_report_parsed_per_check():
    from block.signoff import crtail_pins, drv_pins

    out = """@@DRV_BEGIN
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
u2/Q                                  200.00  347.71 -147.71 (VIOLATED)
inv_a/A                                 1.50    9.00   -7.50 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
u1/Y                                  100.00  150.00  -50.00 (VIOLATED)

@@DRV_END
"""
    by = drv_pins(out)
    assert by == {"max_slew": ["u2/Q", "inv_a/A"], "max_capacitance": ["u1/Y"]}
    assert crtail_pins(by["max_slew"], {"u1", "u2"}) == ["u2/Q"]
    assert drv_pins("@@DRV_BEGIN\nmax slew\n\nmax capacitance\n@@DRV_END\n") == {"max_slew": [], "max_capacitance": []}


def test_spef_total_capacitance(tmp_path):
    from block.signoff import spef_total_cap_pf

    s = tmp_path / "a.spef"
    s.write_text("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 PF\n*D_NET *1 0.002\n*END\n*D_NET *2 0.0005\n*END\n")
    assert spef_total_cap_pf(s) == pytest.approx(0.0025)
    s.write_text("*C_UNIT 1 FF\n*D_NET *1 2\n*END\n")
    assert spef_total_cap_pf(s) == pytest.approx(0.002)

def test_min_area_union():
    # the geometry helpers of block/minarea.py, without OpenROAD's odb module
    src = (ROOT / "block" / "minarea.py").read_text().replace("import odb\n", "")
    ns: dict = {}
    exec(compile(src, "minarea.py", "exec"), ns)
    assert ns["union_area"]([(0, 0, 10, 10), (5, 5, 15, 15)]) == 175
    assert ns["union_area"]([(0, 0, 10, 10), (0, 0, 10, 10)]) == 100
    assert len(ns["components"]([(0, 0, 10, 10), (10, 0, 20, 10), (40, 0, 50, 10)])) == 2


def test_schematic_rewrites_kit_lines(tmp_path):
    from block.spice import kit_cell

    m = kit_cell(["MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265"])
    assert m == ["XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1"]
    r = kit_cell(["rI12 VGND LO sky130_fd_pr__res_generic_po"],
                 ["XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u"])
    assert r == ["XrI12 VGND LO sky130_fd_pr__res_generic_po w=0.48 l=0.045"]


def test_netlist_has_every_leaf_cell_and_bias_rule():
    from block import netlist as bn
    from sizer import table

    ins = bn.build()
    assert set(table.selected([])) <= {i.cell for i in ins}
    assert sum(i.cell == "crs_bias" for i in ins) == bn.n_bias(bn.tail_total(ins))
    assert all(i.pins.get("VBN") == bn.IREF for i in ins if i.crtail and not bn.physical(i.cell))
    # physical cells join the bias tracks by abutment only: no VBN / VBP in the Verilog
    assert all("VBN" not in i.pins and "VBP" not in i.pins for i in ins if i.crtail and bn.physical(i.cell))
    v = bn.verilog(ins)
    mod, ports, insts = bn.parse_verilog(v)
    assert mod == bn.TOP and bn.IREF in ports and len(insts) == len(ins)


def test_abutted_physical_cells_take_their_neighbours_bias_nets():
    """block/abut.py: a physical cell touching a logic cell of the same vertical sense on its row takes
    that cell's VBN / VBP; a chain of physical cells alone shares one floating net; another sense or a
    gap breaks the chain."""
    from block import abut

    d = """UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - fa crs_fill_1 + PLACED ( 0 0 ) N ;
    - m1 crs_buf_x1 + PLACED ( 460 0 ) FN ;
    - fb crs_fill_2 + PLACED ( 18400 0 ) N ;
    - fc crs_fill_1 + PLACED ( 19320 0 ) FS ;
    - fd crs_fill_1 + PLACED ( 30000 5440 ) S ;
    - fe crs_fill_1 + PLACED ( 30460 5440 ) FS ;
END COMPONENTS
"""
    widths = {"crs_fill_1": 0.46, "crs_fill_2": 0.92, "crs_buf_x1": 17.94}
    got = abut.bias_nets(d, abut.def_units(d), widths, {"crs_fill_1", "crs_fill_2"},
                         {"m1": {"VBN": "I_REF", "VBP": "vbp"}})
    assert got["fa"] == {"VBN": "I_REF", "VBP": "vbp"}   # left of m1, same sense
    assert got["fb"] == {"VBN": "I_REF", "VBP": "vbp"}   # right of m1
    assert got["fc"]["VBN"] not in ("I_REF",)            # FS beside an N chain: its tracks are elsewhere
    assert got["fd"] == got["fe"] and got["fd"]["VBN"].endswith("__chain")  # S and FS: one chain of their own
