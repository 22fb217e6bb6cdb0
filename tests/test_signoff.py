"""Every cell passes every sign-off check (the same run as `make`), on the library's own bias."""
import json
from pathlib import Path

import pytest

from sizer import table
from verify import pexsim
from verify.signoff import signoff_cell

ROOT = Path(__file__).resolve().parent.parent


def _report(cell: str, name: str) -> dict:
    return json.loads((ROOT / "build" / "reports" / cell / f"{name}.json").read_text())


@pytest.mark.parametrize("cell", sorted(table.load_cells()))
def test_cell_signs_off(cell):
    res = signoff_cell(cell, ROOT / "build")
    failed = {k: v for k, v in res.items() if v is False}
    assert not failed, f"{cell}: failed {sorted(failed)}; see build/reports/{cell}/"
    # every check ran (pex_sim only where there is a bench)
    assert {"drc_magic", "drc_klayout", "lvs", "xor"} <= set(res)
    spec = table.cell(cell)
    if spec.kind in ("mcml", "interface") and pexsim.has_bench(cell):
        assert "pex_sim" in res
        dc = _report(cell, "pex_sim")
        # biased by the extracted crs_bias, and the static current bounded at tt and ss
        text = json.dumps(dc)
        assert "crs_bias" in dc["bias"], dc["bias"]
        assert "replica" not in text.lower()
        corners = dc["corners"]
        assert set(corners) == {"tt", "ss"}
        for corner, cr in corners.items():
            cc = cr["vdd"][f"{spec.vdd_v:g}"] if "vdd" in cr else cr
            assert cc["i_supply_spread_rel"] <= cc["i_supply_spread_max"], (corner, cc["i_supply_spread_rel"])
            lo, hi = cc["i_supply_window_a"]
            assert lo <= cc["i_supply_mean_a"] <= hi, (corner, cc["i_supply_mean_a"])
    for name in getattr(pexsim.bench(cell), "BENCHES", ()) if pexsim.has_bench(cell) else ():
        rep = _report(cell, f"bench_{name}")
        assert rep["passed"], (cell, name)
        if name == "delay" and spec.kind == "mcml":
            assert rep["delay_max_s"], cell  # a stated limit per corner and load
            for cr in rep["corners"].values():
                assert cr["load_order_ok"] and all(cr["load_order_ok"].values())
        if name == "vmin":
            assert rep["vdd_min_v"] <= rep["vdd_min_stated_v"]
        if name == "mc":
            assert rep["distinct_draws"] == rep["samples"] == rep["samples_asked"]
