"""A library user's mistakes get one clear line and a non-zero exit."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PY = sys.executable


def run(args, env=None):
    e = dict(os.environ, PYTHONPATH=str(ROOT))
    if env:
        e.update(env)
    return subprocess.run([PY, *args], cwd=ROOT, env=e, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_unknown_cell():
    r = run(["-m", "flow", "crs_nosuch"])
    assert r.returncode == 2
    assert "unknown cell 'crs_nosuch'" in r.stderr and "crs_buf_x1" in r.stderr


def test_make_cell_prints_each_check_as_it_starts_and_ends(tmp_path):
    """`make cell` (python -m flow CELL): a start and an end line per check from the worker, with the
    elapsed time, before the summary table; the reports land in the given build tree."""
    r = run(["-m", "flow", "crs_fill_1", "--jobs", "1", "--build", str(tmp_path)])
    print(r.stdout, r.stderr)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    table_at = next(i for i, l in enumerate(lines) if l.startswith("| cell"))
    for check in ("drc_magic", "drc_klayout", "lvs", "pex_sim", "xor"):
        start = [i for i, l in enumerate(lines) if re.match(rf"\[\s*\d+:\d\d\] crs_fill_1\s+{check}\s+start$", l)]
        end = [i for i, l in enumerate(lines) if re.match(rf"\[\s*\d+:\d\d\] crs_fill_1\s+{check}\s+(pass|n/a)\s+\d+ s$", l)]
        assert len(start) == 1 and len(end) == 1 and start[0] < end[0] < table_at, (check, r.stdout)
        assert (tmp_path / "reports" / "crs_fill_1" / f"{check}.json").exists()
    assert lines[-1].endswith("done: all passed")


def test_bad_jobs_count():
    r = run(["-m", "flow", "crs_fill_1", "--jobs", "0"])
    assert r.returncode == 2 and "--jobs must be at least 1" in r.stderr


def test_unknown_cell_cdl():
    r = run(["-m", "netlist.cdl", "crs_nosuch", "-o", "/tmp/crtail_cdl_test"])
    assert r.returncode == 2 and "unknown cell" in r.stderr


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = subprocess.run([PY, "-m", "verify.preflight"], cwd=ROOT, env=dict(env, PYTHONPATH=str(ROOT)),
                       capture_output=True, text=True)
    assert r.returncode == 2 and "PDK_ROOT is not set" in r.stderr


def test_wrong_pdk_root(tmp_path):
    r = run(["-m", "verify.preflight"], env={"PDK_ROOT": str(tmp_path)})
    assert r.returncode == 2 and "holds no sky130A" in r.stderr


def test_missing_tool(tmp_path):
    # a PATH without magic/netgen/klayout/ngspice (python is called by absolute path)
    r = run(["-m", "verify.preflight"], env={"PATH": str(tmp_path)})
    assert r.returncode == 2
    for tool in ("magic", "netgen", "klayout", "ngspice"):
        assert f"missing tool: {tool}" in r.stderr


def test_cdl_is_written_from_the_sizer_table(tmp_path):
    from netlist.cdl import cdl_text
    from sizer import table

    text = cdl_text("crs_buf_x1")
    for d in table.devices("crs_buf_x1"):
        assert f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} W={d.w:g} L={d.l:g} m={d.nf * d.m}" in text
    assert text.splitlines()[3].split()[2:] == list(table.cell("crs_buf_x1").pins)
