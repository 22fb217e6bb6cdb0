"""Every row of reports/unmet.md is judged: a figure against the specification's limit (from the
committed report that measured it), an item by whether it exists. A judge returns the set of
(figure, corner) rows that must be listed now; the row list must be exactly that, so a row whose
figure is met or whose item is built fails here until it goes, and a figure that falls short fails
until it is listed. Rows measured by a simulation of the suite are judged where they are measured
(JUDGED_ELSEWHERE); this file checks that those tests really judge them."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from spec import value as spec_value
from tests.unmet_util import unmet_rows

ROOT = Path(__file__).resolve().parent.parent
STUDY_MD = ROOT / "reports" / "study.md"
CI_MD = ROOT / "reports" / "ci.md"
LEF = ROOT / "lib" / "crtail.lef"

# figure prefix -> the test module that judges it with tests.unmet_util.judge (it must name the prefix)
JUDGED_ELSEWHERE = {
    "sizer: mux model gain error": "tests/test_mux_model.py",
    "row: ": "tests/test_row.py",
    "slice: static-current spread over the 16 inputs": "tests/test_slice.py",
    "block: max_capacitance / max_transition at crtail pins": "tests/test_block.py",
}


# ----------------------------------------------------------------------------- readers of committed reports
def md_table(text: str, first_header: str) -> list[list[str]]:
    """Rows of the markdown table whose header's first cell is first_header."""
    lines = text.splitlines()
    for i, l in enumerate(lines):
        cells = [c.strip() for c in l.strip().strip("|").split("|")]
        if l.strip().startswith("|") and cells[0] == first_header:
            out = []
            for m in lines[i + 2:]:
                if not m.strip().startswith("|"):
                    break
                out.append([c.strip() for c in m.strip().strip("|").split("|")])
            return out
    raise ValueError(f"no table headed {first_header!r}")


def study_figures(text: str) -> dict:
    """reports/study.md: crtail's NED, NSD, TVLA max |t| per corner, the traces per class, and crtail's
    NED / NSD ratio over every rival circuit per corner."""
    rows = md_table(text, "circuit")
    out = {"corners": {}, "ratios": {}}
    for r in rows:
        if r[0].startswith("crtail"):
            out["corners"][r[1]] = {"ned": float(r[5]), "nsd": float(r[6]), "tvla_t": float(r[9])}
    for r in md_table(text, "against"):
        rival, corner = r[0].split("/")
        out["ratios"].setdefault(corner, {})[rival] = (float(r[1]), float(r[2]))
    m = re.search(r"up to\s+([\d,]+)\s+traces\s+per\s+class", text)
    if not m:
        raise ValueError("reports/study.md states no trace count")
    out["traces"] = int(m.group(1).replace(",", ""))
    return out


def lef_areas(text: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"MACRO (\S+)(.*?)END \1", text, re.S):
        s = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", m.group(2))
        out[m.group(1)] = float(s.group(1)) * float(s.group(2))
    return out


def ci_minutes_2_cores(text: str) -> float:
    for r in md_table(text, "machine"):
        if r[1] == "2":
            return float(r[2])
    raise ValueError("reports/ci.md has no 2-core run")


# ----------------------------------------------------------------------------- judges (pure)
STUDY_RIVAL_NED = "study: crtail slice NED below the WDDL trees' (reports/study.md; all 256 input pairs, each circuit at ~2x its worst delay)"
STUDY_RIVAL_NSD = "study: crtail slice NSD below the WDDL trees' (reports/study.md; as above)"
STUDY_NED = "study: crtail slice NED (reports/study.md; all 256 input pairs at the 1160 / 1430 ns cycle)"
STUDY_NSD = "study: crtail slice NSD (reports/study.md; as above)"
STUDY_TVLA = "study: crtail slice TVLA max abs t (fixed vs random, 1 % noise, 50 samples a cycle)"


def judge_study(fig: dict, spec: dict) -> set[tuple[str, str]]:
    out = set()
    for c, f in fig["corners"].items():
        rat = fig["ratios"].get(c, {})
        if any(n >= spec["rival_ratio_max"] for n, _ in rat.values()):
            out.add((STUDY_RIVAL_NED, c))
        if any(s >= spec["rival_ratio_max"] for _, s in rat.values()):
            out.add((STUDY_RIVAL_NSD, c))
        if f["ned"] >= spec["ned_max"]:
            out.add((STUDY_NED, c))
        if f["nsd"] >= spec["nsd_max"]:
            out.add((STUDY_NSD, c))
        if f["tvla_t"] >= spec["tvla_t_max"] or fig["traces"] < spec["tvla_traces"]:
            out.add((STUDY_TVLA, c))
    return out


def judge_areas(areas: dict[str, float], max_um2: dict[str, float], vs_kit_um2: float) -> set[tuple[str, str]]:
    out = {(f"area: {c}", "-") for c, mx in max_um2.items() if areas[c] > mx}
    if areas["crs_mux2tt_x1"] > vs_kit_um2:
        out.add(("area: crs_mux2tt_x1 against two sky130_fd_sc_hd__mux2_1", "-"))
    return out


def judge_ci(minutes_2_cores: float, limit: float) -> set[tuple[str, str]]:
    return {("CI: `bash .ci/run` on 2 cores", "-")} if minutes_2_cores >= limit else set()


LIBERTY_ENTRY_TYPES = {
    "delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
    "power": ("rise_power", "fall_power"), "leakage": ("leakage_power",), "capacitance": ("capacitance",),
    "constraints": ("rise_constraint", "fall_constraint"), "limits": ("max_capacitance", "max_transition"),
    "sense": ("timing_sense",)}


def judge_items(root: Path) -> set[tuple[str, str]]:
    """Items the specification names that are not built: listed while they do not exist."""
    out = set()
    libs = [p.name for p in (root / "lib").glob("crtail__*.lib")]
    for c, why in (("ff", "fast-fast"), ("fs", "fast n / slow p"), ("sf", "slow n / fast p")):
        if not any(n.startswith(f"crtail__{c}_") for n in libs):
            out.add((f"corner: {c} ({why}) sign-off and Liberty", c))
    if not any("_n40C_" in n for n in libs):
        out.add(("temperature: -40 C sign-off and Liberty", "-40 C"))
    if not any("_125C_" in n for n in libs):
        out.add(("temperature: 125 C sign-off and Liberty", "125 C"))
    tiler_netlist = (root / "tiler" / "netlist.py").read_text()
    if "crs_latch" not in tiler_netlist:
        out.add(("slice: a 4-bit crs_latch_x1 register in front of the slice", "-"))
    if not (root / "cells" / "crs_dinv").is_dir():
        out.add(("cell: crs_dinv (dual-rail precharged CMOS select driver)", "-"))
    if "crs_dinv" not in tiler_netlist:
        out.add(("slice: the select network on crs_dinv (precharged CMOS select)", "-"))
    if not any(re.search(r"^\s*(from|import) tiler", p.read_text(), re.M) for p in (root / "block").glob("*.py")):
        out.add(("block: the slice macro in `make block`", "-"))
    # the comparison exists in the suite once a test runs the study's signature sessions
    if not any(re.search(r"\bsignature\(|\brun\.study\(|\"-m\", \"study\"", p.read_text())
               for p in (root / "tests").glob("test_*.py")):
        out.add(("study: the signature comparison runs in `make test`", "-"))
    if not list(root.glob("flow/orfs/**/config.mk")):
        out.add(("flow: crtail in OpenROAD-flow-scripts", "-"))
    if not (root / "tests" / "test_gate_edges.py").exists():
        out.add(("checks: every gate fails just past its limit on each side", "-"))
    resim = (root / "tests" / "liberty_resim.py").read_text()
    m = re.search(r"^TABLES = \(([^)]*)\)", resim, re.M)
    compared = set(re.findall(r'"(\w+)"', m.group(1))) if m else set()
    if not all(any(t in compared for t in names) for names in LIBERTY_ENTRY_TYPES.values()):
        out.add(("Liberty: every entry type compared with an independent simulation", "-"))
    if spec_value("timing.rc.liberty_ss") != spec_value("timing.rc.block_ss"):
        out.add(("views: ss Liberty from maximum-RC extraction", "ss"))
    return out


def judged_here() -> set[tuple[str, str]]:
    return (judge_study(study_figures(STUDY_MD.read_text()), spec_value("study"))
            | judge_areas(lef_areas(LEF.read_text()), spec_value("area.max_um2"),
                          spec_value("area.vs_kit.crs_mux2tt_x1_max_um2"))
            | judge_ci(ci_minutes_2_cores(CI_MD.read_text()), spec_value("ci.minutes_max_2_cores"))
            | judge_items(ROOT))


# ----------------------------------------------------------------------------- tests
def listed_here() -> set[tuple[str, str]]:
    return {(r[0], r[3]) for r in unmet_rows() if not r[0].startswith(tuple(JUDGED_ELSEWHERE))}


def test_rows_judged_here_are_exactly_the_unmet_ones():
    now, have = judged_here(), listed_here()
    problems = [f"not met / not built and not in reports/unmet.md: {f} ({c})" for f, c in sorted(now - have)]
    problems += [f"met / built but still listed in reports/unmet.md (remove the row): {f} ({c})"
                 for f, c in sorted(have - now)]
    assert not problems, "\n".join(problems)


def test_rows_judged_elsewhere_name_their_judge():
    """Each prefix judged by another test is named there and passed to tests.unmet_util.judge."""
    for prefix, test in JUDGED_ELSEWHERE.items():
        text = (ROOT / test).read_text()
        assert prefix in text and "judge(" in text, f"{test} does not judge rows starting {prefix!r}"


def test_study_judge_on_planted_figures():
    """A figure just past the limit is listed, just inside it is not (each term, each corner)."""
    spec = spec_value("study")
    good = {"corners": {c: {"ned": 0.5 * spec["ned_max"], "nsd": 0.5 * spec["nsd_max"], "tvla_t": 1.0}
                        for c in ("tt", "ss")},
            "ratios": {c: {"wddl": (0.5, 0.5), "mux2_1_0v50": (0.1, 0.1)} for c in ("tt", "ss")},
            "traces": spec["tvla_traces"]}
    assert judge_study(good, spec) == set()
    import copy
    for key, val, fig in (("ned", spec["ned_max"] * 1.001, STUDY_NED), ("nsd", spec["nsd_max"] * 1.001, STUDY_NSD),
                          ("tvla_t", spec["tvla_t_max"] * 1.001, STUDY_TVLA)):
        bad = copy.deepcopy(good)
        bad["corners"]["ss"][key] = val
        assert judge_study(bad, spec) == {(fig, "ss")}, key
    bad = copy.deepcopy(good)
    bad["traces"] = spec["tvla_traces"] - 1
    assert judge_study(bad, spec) == {(STUDY_TVLA, "tt"), (STUDY_TVLA, "ss")}
    bad = copy.deepcopy(good)
    bad["ratios"]["tt"]["wddl"] = (1.001, 0.5)
    assert judge_study(bad, spec) == {(STUDY_RIVAL_NED, "tt")}
    bad["ratios"]["tt"]["wddl"] = (0.5, 1.001)
    assert judge_study(bad, spec) == {(STUDY_RIVAL_NSD, "tt")}


def test_area_and_ci_judges_on_planted_figures():
    mx = {"crs_buf_x1": 48.7, "crs_mux2tt_x1": 122.0}
    assert judge_areas({"crs_buf_x1": 48.7, "crs_mux2tt_x1": 60.0}, mx, 68.0) == set()
    assert judge_areas({"crs_buf_x1": 48.71, "crs_mux2tt_x1": 60.0}, mx, 68.0) == {("area: crs_buf_x1", "-")}
    assert judge_areas({"crs_buf_x1": 40.0, "crs_mux2tt_x1": 68.01}, mx, 68.0) == {
        ("area: crs_mux2tt_x1 against two sky130_fd_sc_hd__mux2_1", "-")}
    assert judge_ci(59.9, 60) == set() and judge_ci(60.0, 60) != set()


def test_item_judge_sees_a_built_item(tmp_path):
    """A planted tree where one item exists: exactly that row leaves the judged set."""
    import shutil
    for d in ("lib", "tiler", "block", "tests", "cells"):
        (tmp_path / d).mkdir()
    (tmp_path / "tiler" / "netlist.py").write_text("# no register\n")
    (tmp_path / "tests" / "liberty_resim.py").write_text('TABLES = ("cell_rise",)\n')
    before = judge_items(tmp_path)
    (tmp_path / "lib" / "crtail__ff_025C_0v50.lib").write_text("")
    after = judge_items(tmp_path)
    assert before - after == {("corner: ff (fast-fast) sign-off and Liberty", "ff")}
    (tmp_path / "cells" / "crs_dinv").mkdir()
    assert judge_items(tmp_path) == after - {("cell: crs_dinv (dual-rail precharged CMOS select driver)", "-")}
    shutil.rmtree(tmp_path / "cells" / "crs_dinv")


def test_readers_reject_a_report_without_its_table():
    with pytest.raises(ValueError):
        study_figures("# study\nno table\n")
    with pytest.raises(ValueError):
        ci_minutes_2_cores("| machine | cores | minutes | CPU minutes | tests |\n|---|---|---|---|---|\n| x | 8 | 30 | 1 | 1 |\n")
