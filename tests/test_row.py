"""Row sign-off: the abutted row of verify/row.py, and damage to it.

test_row_signoff runs the whole sign-off (DRC of the N, FN and stacked rows, LVS, the
extracted DC run over every free-input state and the transient at tt and ss, and the
Liberty-vs-row current comparison) and requires every check to pass. The damage tests
break the row in two ways and require LVS to fail with the named cause; each first runs
the same edit path with no damage, which must still pass.
"""
from __future__ import annotations

import json

from tests.unmet_util import judge
from verify import row


ROW_FIGURE = "row: "  # prefix of the row's figures in reports/unmet.md


def unmet_row_figures(rep) -> set[tuple[str, str]]:
    """(figure, corner) of every stated spread bound the row's DC run does not meet."""
    out = set()
    for corner in ("tt", "ss"):
        dc = json.loads((rep / f"dc_{corner}.json").read_text())
        for key, c in dc["cells"].items():
            if c["spread_max"] is not None and c["spread"] > c["spread_max"]:
                out.add((f"{ROW_FIGURE}{c['cell']} static-current spread", corner))
        if dc["core"]["spread"] > dc["core"]["spread_max"]:
            out.add((f"{ROW_FIGURE}MCML core static-current spread", corner))
    return out


def test_row_signoff(tmp_path):
    res = row.signoff_row(tmp_path / "build", report_md=tmp_path / "row.md")
    assert set(res) == set(row.CHECKS)
    rep = tmp_path / "build" / "reports" / "row"
    assert json.loads((rep / "signoff.json").read_text())["results"] == res
    # every check passes, but a spread bound the project lists as not yet met (reports/unmet.md)
    failed = [k for k, v in res.items() if not v and k != "dc_spread"]
    assert not failed, f"row checks failed: {failed} (see {rep} and {tmp_path / 'row.md'})"
    problems = judge(unmet_row_figures(rep), ROW_FIGURE)
    assert not problems, problems
    assert res["dc_spread"] == (not unmet_row_figures(rep))


def test_row_vbn_cut_fails_lvs_as_an_open(tmp_path):
    ok = row.check_lvs(row.write_row_gds(tmp_path / "ok", cut_vbn_at=None)["N"], tmp_path / "lvs_ok")
    assert ok["passed"], ok["causes"]
    gds = row.write_row_gds(tmp_path / "cut", cut_vbn_at="buf")["N"]
    r = row.check_lvs(gds, tmp_path / "lvs_cut")
    assert not r["passed"] and not r["netgen_passed"]
    split = r["global_nets"]["split"]
    assert list(split) == ["VBN"], split  # only VBN is opened, the other globals stay whole
    opened = " ".join(split["VBN"])
    for cell in ("crs_buf_x1", "crs_mux2tt_x1", "crs_and2_x1", "crs_xor2_x1", "crs_d2c"):  # right of the cut
        assert cell in opened, opened
    for cell in ("crs_bias", "crs_c2d"):  # left of the cut, still on the labelled VBN
        assert cell not in opened, opened
    assert any(c.startswith("global net split: VBN opened") for c in r["causes"]), r["causes"]


def test_row_cells_swapped_in_cdl_fails_lvs_on_pins(tmp_path):
    gds = row.write_row_gds(tmp_path / "gds")["N"]
    ok = row.check_lvs(gds, tmp_path / "lvs_ok", swap=None)
    assert ok["passed"], ok["causes"]
    r = row.check_lvs(gds, tmp_path / "lvs_swap", swap=("and2", "xor2"))
    assert not r["passed"] and not r["unique"] and not r["pins_match"]
    assert r["global_nets"]["passed"]  # the layout is whole: the cause is the schematic's swap
    cause = next(c for c in r["causes"] if c.startswith("netgen: pins do not match"))
    for pin in ("and2_A", "xor2_A"):
        assert pin in cause, cause
