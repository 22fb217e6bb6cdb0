"""The cell and check limits live in spec/crtail.toml only (sections "cells" and "checks"); no limit
literal stays in the checks (no simulation; a few seconds).

- find_literals greps verify/, views/, tiler/, block/, study/, cells/ and tests/ for the limit
  definitions the specification replaced (a bench's DELAY_MAX or LIMITS table, the static-current
  spread and window constants, the row's, dmux's, WDDL's, characterisation's and slice's bounds, the
  residual tolerance and the minimum-supply margin as defaults, a limit written into a dict) and
  names file:line of every hit; on a planted file and a planted copy of a real module it finds the
  literal;
- every cell with a bench (cells/<cell>/bench.py) states the limits its sign-off reads;
- the [cells.<name>] tables name cells of sizer/cells.csv and only keys a check reads;
- an unknown cell or a missing key raises spec.SpecError with one line naming it.
"""
from __future__ import annotations

import importlib
import re
import shutil
from pathlib import Path

import pytest

import spec
from sizer import table
from verify import dmux_bench, pexsim, wddl_bench, xbench
from verify import mcml_bench as mb

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("verify", "views", "tiler", "block", "study", "cells", "tests")
SELF = Path(__file__).resolve()

# (pattern, what it defines: where the specification states it now)
LIMIT_PATTERNS = [
    (r"\bDELAY_MAX\s*=", "a cell's delay limits (cells.<cell>.delay_max_s)"),
    (r"\bLIMITS\s*=\s*(\{|\(|\[|dict\()", "a bench's limit table ([cells.<cell>])"),
    (r"\bI_SPREAD_(MAX|DEFAULT)\b", "the static-current spread (checks.i_spread_max_rel, cells.<cell>.i_supply_spread_max_rel)"),
    (r"\bI_WINDOW_REL\b", "the mean-current window (checks.i_window_rel)"),
    (r"\bQ_SPREAD_MAX\b", "the dmux charge spread (cells.<cell>.q_cycle_spread_max_rel)"),
    (r"\bCORE_SPREAD_MAX\b", "the row's core spread (checks.row_core_i_spread_max_rel)"),
    (r"\bLIBERTY_TOL\b", "the row's Liberty bound (checks.row_liberty_tol_rel)"),
    (r"\bSPREAD_MAX\s*=", "a static-current spread bound (checks / cells.<cell>)"),
    (r"\b(CMOS_)?LEVEL_FRAC\s*=", "a level bound (checks.wddl_level_frac, checks.row_cmos_level_frac)"),
    (r"\bPRECHARGE_(TOL|MATCH)_V\b", "the dmux precharge bounds (cells.<cell>.precharge_tol_v / precharge_match_v)"),
    (r"\bSETTLE_REL\s*=\s*[-+]?[\d.]", "a settling bound (checks.char_settle_rel, checks.slice_settle_rel)"),
    (r"^\s*TOL\s*=\s*[-+]?[\d.]", "the Liberty re-simulation bound (checks.liberty_resim_tol_rel)"),
    (r"\b(SWING|GAIN)_BOUND\b[^=\n]*=\s*[-+]?[\d.]", "the mux model's error bounds (checks.mux_model_*_err_max_pct)"),
    (r"\bdef off_pair_residual\(.*\btol\s*=", "the eq. 5a residual bound (checks.residual_tol_rel)"),
    (r"\bdef min_supply\(.*\bmargin_v\s*=", "the minimum-supply margin (checks.vmin_margin_v)"),
    (r"[\"'](swing_min_v|swing_max_v|vol_max_v|voh_min_v|i_static_max_a|i_cell_max_a|i_supply_spread_max"
     r"|i_supply_window_a|delay_max_s|vbn_v|vbp_v|tail_tol)[\"']\s*:\s*(lambda\b|[-+]?\.?\d|[(\[{]\s*(\"|[-+]?\.?\d))",
     "a limit written into a dict ([cells.<cell>])"),
]


def find_literals(files) -> list[str]:
    """'file:line: what | the line' for every line (comment lines aside) that defines a limit the
    specification states."""
    hits = []
    pats = [(re.compile(p), what) for p, what in LIMIT_PATTERNS]
    for f in files:
        f = Path(f)
        for n, line in enumerate(f.read_text(errors="replace").splitlines(), start=1):
            if line.lstrip().startswith("#"):
                continue
            for rx, what in pats:
                if rx.search(line):
                    name = f.relative_to(ROOT) if f.is_relative_to(ROOT) else f
                    hits.append(f"{name}:{n}: {what} | {line.strip()}")
    return hits


def project_files() -> list[Path]:
    return [f for d in FOLDERS for f in sorted((ROOT / d).rglob("*.py")) if f.resolve() != SELF]


def test_no_limit_literal_in_the_checks():
    hits = find_literals(project_files())
    assert not hits, "limits stated outside spec/crtail.toml:\n" + "\n".join(hits)


def test_the_checker_finds_a_planted_literal(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text('"""a bench."""\n'
                       'DELAY_MAX = {"tt": {"5fF": 20.5e-9, "50fF": 50.5e-9}}\n'
                       "# I_SPREAD_MAX = 0.01 in a comment is not a definition\n"
                       'SETTLE_REL = spec_value("checks.char_settle_rel")\n'
                       "LIMITS = {\n"
                       '    "i_static_max_a": 0.36e-6,\n'
                       "}\n"
                       "def off_pair_residual(cell, netlist, work, *, bias, tol=0.10):\n")
    hits = find_literals([planted])
    lines = sorted(int(h.split(":")[1]) for h in hits)
    assert lines == [2, 5, 6, 8], hits
    assert all(h.startswith(f"{planted}:") for h in hits)
    # a copy of a real module with the old constant put back
    copy = tmp_path / "pexsim.py"
    shutil.copy(ROOT / "verify" / "pexsim.py", copy)
    n = len(copy.read_text().splitlines())
    copy.write_text(copy.read_text() + "I_SPREAD_MAX = 0.01\n")
    assert [h.split(": ")[0] for h in find_literals([copy])] == [f"{copy}:{n + 1}"]


# ----------------------------------------------------------------------------- every bench states its limits
BENCHED = [c for c in sorted(table.load_cells()) if pexsim.has_bench(c)]
CELL_KEYS = {"swing_min_v", "vdd_min_v", "delay_max_s", "i_supply_spread_max_rel", "i_supply_window_a",
             "i_static_max_a", "vol_max_v", "voh_drop_max_v", "precharge_tol_v", "precharge_match_v",
             "q_cycle_spread_max_rel", "vbn_v", "vbp_v", "tail_tol_rel", "swing_max_v", "i_cell_max_a"}


def _check_delay_table(cell: str, lim: dict, loads_f) -> None:
    assert set(lim) == set(spec.value("library.corners")), (cell, lim)
    for corner, per_load in lim.items():
        assert set(per_load) == {f"{cl * 1e15:g}fF" for cl in loads_f}, (cell, corner, per_load)
        assert all(0 < v < 1e-6 for v in per_load.values()), (cell, corner, per_load)


@pytest.mark.parametrize("cell", BENCHED)
def test_benched_cell_states_its_limits(cell):
    """What the cell's sign-off reads is stated: the swing, the current bounds of an MCML cell, its
    extra benches' limits (delay, minimum supply), and its own bench's table (interface, bias,
    precharged, WDDL)."""
    s = table.cell(cell)
    b = pexsim.bench(cell)
    own = getattr(b, "pex_sim", None)
    assert s.kind in ("mcml", "interface", "bias", "cmos"), (cell, s.kind)
    if s.kind == "mcml":
        assert s.swing_v is not None and 0 < s.swing_v < s.vdd_v
        assert s.swing_v == spec.value(f"cells.{cell}.swing_min_v")
        assert pexsim.spread_limit(cell) is not None
        lo, hi, _ = pexsim.supply_window(cell)
        assert 0 < lo < hi
    if own is not None and own.__module__ == "verify.dmux_bench":
        tol, match = dmux_bench.precharge_limits(cell)
        assert 0 < match and 0 < tol < s.vdd_v
        assert dmux_bench.q_spread_limit(cell) is not None
    for name in getattr(b, "BENCHES", ()):
        if name == "delay" and hasattr(b, "bench_delay"):
            _check_delay_table(cell, xbench.limit(cell, "delay_max_s"), (5e-15, 50e-15))
        elif name == "delay":
            _check_delay_table(cell, mb.delay_limits(cell), mb.LOADS_F)
        elif name == "vmin":
            assert mb.stated_vdd_min(cell) is not None and mb.stated_vdd_min(cell) < s.vdd_v
    if s.kind == "interface":
        lim = xbench.stated_limits(cell)
        want = {"i_static_max_a"}
        for g in b.OUTPUTS:
            want |= {"swing_min_v"} if len(g) == 2 else {"vol_max_v", "voh_min_v"}
        assert want <= set(lim), (cell, lim)
        assert pexsim.spread_limit(cell) is not None
    if s.kind == "bias":
        lim = b.limits(cell)
        assert all(v is not None for v in lim.values()), lim
        assert lim["swing_min_v"] == table.cell("crs_buf_x1").swing_v
    if s.kind == "cmos":
        assert 0 < wddl_bench.level_tol_v(s.vdd_v) < s.vdd_v / 2


def test_cell_tables_name_cells_and_keys_a_check_reads():
    tables = spec.load()["cells"]
    known = set(table.load_cells())
    assert set(tables) <= known, set(tables) - known
    for cell, keys in tables.items():
        assert set(keys) <= CELL_KEYS, (cell, set(keys) - CELL_KEYS)
        assert pexsim.has_bench(cell), f"{cell} states limits but has no bench"


def test_a_table_of_an_unknown_cell_stops_the_sizer(monkeypatch):
    real = spec.load()
    stray = {**real, "cells": {**real["cells"], "nokit_buf": {"swing_min_v": 0.18}}}
    monkeypatch.setattr(table, "spec_load", lambda: stray)
    with pytest.raises(spec.SpecError) as e:
        table.load_cells.__wrapped__()
    assert "nokit_buf" in str(e.value) and "\n" not in str(e.value)


def test_the_sizer_reads_the_stated_swing_and_vdd_min():
    for cell, s in table.load_cells().items():
        stated = spec.cell(cell)
        assert s.swing_v == stated.get("swing_min_v") and s.vdd_min_v == stated.get("vdd_min_v"), cell
    header = (ROOT / "sizer" / "cells.csv").read_text().splitlines()[0].split(",")
    assert "swing_v" not in header and "vdd_min_v" not in header


def _one_line(exc_info, *names) -> None:
    msg = str(exc_info.value)
    assert "\n" not in msg, msg
    for n in names:
        assert n in msg, (n, msg)


def test_unknown_cell_or_missing_key_raises_spec_error():
    with pytest.raises(spec.SpecError) as e:
        spec.value("cells.nokit_buf.swing_min_v")
    _one_line(e, "cells.nokit_buf")
    with pytest.raises(spec.SpecError) as e:
        spec.value("cells.crs_buf_x1.nokit_delay_max_s")
    _one_line(e, "cells.crs_buf_x1.nokit_delay_max_s")
    with pytest.raises(spec.SpecError) as e:
        spec.value("checks.nokit_tol_rel")
    _one_line(e, "checks.nokit_tol_rel")
    # through the checks that read them
    with pytest.raises(spec.SpecError) as e:
        xbench.limit("nokit_buf", "swing_min_v")
    _one_line(e, "cells.nokit_buf")
    with pytest.raises(spec.SpecError) as e:
        xbench.stated_limits("crs_buf_x1")  # an MCML cell: no interface limits
    _one_line(e, "cells.crs_buf_x1.i_static_max_a")
    with pytest.raises(spec.SpecError) as e:
        dmux_bench.precharge_limits("crs_buf_x1")
    _one_line(e, "cells.crs_buf_x1.precharge_tol_v")
    with pytest.raises(spec.SpecError) as e:
        importlib.import_module("cells.crs_bias.bench").limits("crs_buf_x1")
    _one_line(e, "cells.crs_buf_x1.vbn_v")
    with pytest.raises(table.UnknownCell):
        mb.stated_vdd_min("nokit_buf")
