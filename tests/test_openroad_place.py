"""OpenROAD reads lib/crtail.lef and places crtail cells on the crs_dh double-height rows
(initialize_floorplan -additional_sites) with a legal placement."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "place"


def test_place_on_double_height_rows(tmp_path):
    env = dict(os.environ, CRTAIL_LEF=str(ROOT / "lib" / "crtail.lef"), NETLIST=str(CASE / "top.v"))
    p = subprocess.run(["openroad", "-exit", "-no_init", str(CASE / "place.tcl")], cwd=tmp_path, env=env,
                       capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert "[ERROR" not in p.stdout, p.stdout[-2000:]
    insts = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("@@INST")]
    assert {i[0] for i in insts} == {"crs_buf_x1", "crs_mux2tt_x1"}
    dbu_h = 5440  # 5.44 um at OpenROAD's 1000 dbu/um (the tech LEF's units)
    core_y0 = 5440
    for master, orient, x, y in insts:
        assert (int(y) - core_y0) % dbu_h == 0, f"{master} at y={y}: not on a double-height row"
        assert int(x) % 460 == 0, f"{master} at x={x}: off the site grid"
        assert orient in ("R0", "MX", "MY", "R180")
