"""Every table in tests/cases/slice is built and signed off as `make slice` does (tiler.signoff.make_slice):
DRC (Magic, KLayout), LVS against the table's CDL, the extracted macro on its own crs_bias at tt and
ss (all 16 outputs right, stated swing), LEF, Liberty, OpenROAD placement and OpenSTA.
The static-current spread over the 16 inputs is held to the library's MCML bound
(spec/crtail.toml checks.slice_i_spread_max_rel): a table whose spread is over it passes only
while reports/unmet.md lists it."""
import json
from pathlib import Path

import pytest

from spec import value as spec_value
from tests.unmet_util import judge
from tiler.signoff import make_slice
from tiler.table import load_table, table_hex

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases" / "slice").glob("*.tbl"))
UNMET_PREFIX = "slice: static-current spread over the 16 inputs"


@pytest.mark.parametrize("case", CASES, ids=[p.stem for p in CASES])
def test_slice_case(case):
    code, out = make_slice(str(case), None, ROOT / "build")
    rep = json.loads((out / "report.json").read_text())
    name = case.stem
    print(json.dumps({k: rep.get(k) for k in ("table", "drc_magic", "drc_klayout", "lvs", "runtime_s")}))
    for c in ("tt", "ss"):
        print(c, {k: rep[c][k] for k in ("outputs", "min_swing_v", "supply_spread", "worst_delay_ns", "runtime_s")})
    assert rep["table"] == table_hex(load_table(str(case)))
    assert rep["drc_magic"] == 0 and rep["drc_klayout"] == 0
    assert rep["lvs"] == "match"
    for c in ("tt", "ss"):
        r = rep[c]
        assert r["outputs"] == rep["table"], (c, r["outputs"])
        assert r["min_swing_v"] >= r["stated_swing_v"]
        assert r["pass"]
    assert rep["lef_pins_on_shapes"] and rep["openroad_place"]
    constant = all(len({(v >> b) & 1 for v in load_table(str(case))}) == 1 for b in range(4))
    for v in rep["sta"].values():
        assert v["clean"]
        assert v["no_arc"] if constant else v["delay_ns"] > 0
    for f in (f"{name}.gds", f"{name}.cdl", f"{name}.lef", f"{name}__tt_025C_0v50.lib",
              f"{name}__ss_025C_0v50.lib", "report.md", "report.json", f"{name}.png", f"{name}_layout.png"):
        assert (out / f).is_file(), f
    assert code == 0 and rep["pass"]
    bound = spec_value("checks.slice_i_spread_max_rel")
    unmet = {(f"{UNMET_PREFIX}, {name}", c) for c in ("tt", "ss") if rep[c]["supply_spread"] > bound}
    problems = [p for p in judge(unmet, f"{UNMET_PREFIX}, {name}") ]
    assert not problems, problems
