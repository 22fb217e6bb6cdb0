"""End-to-end tests of the verify package (Magic DRC/extraction, netgen LVS, KLayout DRC).

A tiny nfet_01v8_lvt (1 or 2 fingers) with a p-tap is drawn with the klayout module into
tmp_path; pins are li1 pin shapes (67/16) with li1 labels (67/5).
"""

from __future__ import annotations

import json
import os
import re
import shutil
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402  (requirements.txt installs it)

from verify import (  # noqa: E402
    ToolError,
    klayout_drc,
    lvs,
    magic_drc,
    magic_extract,
    parse_netgen_report,
    pdk_dir,
    run_tool,
    subckt_ports,
)

TOOLS = ("magic", "netgen", "klayout")


def test_tools_and_kit_are_installed():
    """The suite needs Magic, netgen, KLayout and the kit: their absence is a failure, never a skip."""
    missing = [t for t in TOOLS if shutil.which(t) is None]
    assert not missing, f"not on PATH: {missing}"
    assert (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A").is_dir(), "$PDK_ROOT/sky130A missing"


def make_nfet_gds(
    path: Path,
    top: str = "top",
    w: float = 0.42,
    nf: int = 1,
    pins: str = "pinlab",
    extra_bad: bool = False,
) -> Path:
    """Draw nf fingers of nfet_01v8_lvt (W=w each, L=0.15) plus a labelled p-tap.

    pins: "pinlab" = 67/16 pin shape + 67/5 text; "lab" = 67/5 text only.
    extra_bad: add an isolated 0.10 um wide met1 line (met1.1 violation) right of the cell.
    Sources (even contacts) are tied by an li1 strip below the diff, drains (odd contacts)
    by a strip above it; gates by a poly bar with one poly contact (npc) on top.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)

    def box(l, d, x1, y1, x2, y2):
        c.shapes(ly.layer(l, d)).insert(db.DBox(x1, y1, x2, y2))

    def lab(t, x, y):
        c.shapes(ly.layer(67, 5)).insert(db.DText(t, db.DTrans(db.DVector(x, y))))

    pitch = 0.57  # licon 0.17 + 2 x 0.125 to gate + poly 0.15
    xs = [0.13 + i * pitch for i in range(nf + 1)]  # contact left edges
    diff_r = xs[-1] + 0.30
    box(65, 20, 0, 0, diff_r, w)  # diff
    box(93, 44, -0.125, -0.125, diff_r + 0.125, w + 0.125)  # nsdm
    box(125, 44, -0.2, -0.3, diff_r + 0.2, w + 0.8)  # lvtn
    pin_rects = {}
    for i, x in enumerate(xs):  # diff contacts
        box(66, 44, x, w / 2 - 0.085, x + 0.17, w / 2 + 0.085)
        y1, y2 = w / 2 - 0.165, w / 2 + 0.165
        if i % 2 == 0 and nf > 1:
            y1 = -0.35
        if i % 2 == 1 and nf > 2:
            y2 = w + 0.30
        box(67, 20, x, y1, x + 0.17, y2)
        name = "S" if i % 2 == 0 else "D"
        pin_rects.setdefault(name, (x, w / 2 - 0.165, x + 0.17, w / 2 + 0.165))
    src = xs[0::2]
    if len(src) > 1:
        box(67, 20, src[0], -0.35, src[-1] + 0.17, -0.18)
    drn = xs[1::2]
    if len(drn) > 1:
        box(67, 20, drn[0], w + 0.13, drn[-1] + 0.17, w + 0.30)
    # gates + poly bar + poly contact
    gy = w + 0.39
    polys = [0.425 + j * pitch for j in range(nf)]
    for px in polys:
        box(66, 20, px, -0.13, px + 0.15, gy)
    cx = (polys[0] + polys[-1] + 0.15) / 2
    box(66, 20, min(polys[0], cx - 0.165), gy, max(polys[-1] + 0.15, cx + 0.165), gy + 0.33)
    box(66, 44, cx - 0.085, gy + 0.08, cx + 0.085, gy + 0.25)
    box(67, 20, cx - 0.165, gy + 0.08, cx + 0.165, gy + 0.25)
    box(95, 20, cx - 0.185, gy - 0.02, cx + 0.185, gy + 0.35)  # npc
    pin_rects["G"] = (cx - 0.165, gy + 0.08, cx + 0.165, gy + 0.25)
    # p-tap (bulk)
    t = diff_r + 0.5
    box(65, 44, t, -0.05, t + 0.33, w + 0.05)
    box(94, 20, t - 0.125, -0.175, t + 0.455, w + 0.175)
    box(66, 44, t + 0.08, w / 2 - 0.085, t + 0.25, w / 2 + 0.085)
    box(67, 20, t + 0.08, w / 2 - 0.165, t + 0.25, w / 2 + 0.165)
    pin_rects["B"] = (t + 0.08, w / 2 - 0.165, t + 0.25, w / 2 + 0.165)
    for name, (a, b, cc, d) in pin_rects.items():
        if pins == "pinlab":
            box(67, 16, a, b, cc, d)
        lab(name, (a + cc) / 2, (b + d) / 2)
    if extra_bad:
        box(68, 20, t + 1.0, 0, t + 1.1, 1.0)
    ly.write(str(path))
    return path


def write_sch(path: Path, body: str, top: str = "top") -> Path:
    path.write_text(f"* test schematic\n.subckt {top} D G S B\n{body}\n.ends\n.end\n")
    return path


NFET = "sky130_fd_pr__nfet_01v8_lvt"


def test_magic_and_klayout_drc_clean(tmp_path):
    gds = make_nfet_gds(tmp_path / "t.gds")
    m = magic_drc(gds, "top", tmp_path / "mdrc")
    assert m.count == 0, m.errors
    assert (tmp_path / "mdrc" / "magic_drc.json").is_file()
    k = klayout_drc(gds, "top", tmp_path / "kdrc")
    assert k.count == 0, k.errors
    assert (tmp_path / "kdrc" / "klayout_drc.json").is_file()


def test_drc_finds_errors(tmp_path):
    gds = make_nfet_gds(tmp_path / "bad.gds", extra_bad=True)
    m = magic_drc(gds, "top", tmp_path / "mdrc")
    rules = [r for r, _ in m.errors]
    # The met1.1 marker lies outside the cell bbox: it is found only with the grown box.
    assert any("met1.1" in r for r in rules), m.errors
    assert m.count > 0
    k = klayout_drc(gds, "top", tmp_path / "kdrc")
    assert dict(k.errors).get("m1.1", 0) >= 1, k.errors


def test_extract_and_lvs_match(tmp_path):
    gds = make_nfet_gds(tmp_path / "t.gds")
    net = magic_extract(gds, "top", tmp_path / "ext", "lvs")
    assert sorted(subckt_ports(net, "top")) == ["B", "D", "G", "S"]
    sch = write_sch(tmp_path / "sch.spice", f"X0 D G S B {NFET} W=0.42 L=0.15")
    r = lvs(net, "top", sch, "top", tmp_path / "lvs")
    assert r.passed and r.unique and r.match and r.pins_match and not r.property_errors, r
    assert (tmp_path / "lvs" / "lvs.json").is_file()


def test_lvs_wrong_w_fails(tmp_path):
    gds = make_nfet_gds(tmp_path / "t.gds")
    net = magic_extract(gds, "top", tmp_path / "ext", "lvs")
    sch = write_sch(tmp_path / "sch.spice", f"X0 D G S B {NFET} W=0.5 L=0.15")
    r = lvs(net, "top", sch, "top", tmp_path / "lvs")
    assert r.property_errors and not r.passed


def test_lvs_units_with_suffix_fail(tmp_path):
    """netgen vs Magic: W/L in plain microns; 'u' suffixes give property errors."""
    gds = make_nfet_gds(tmp_path / "t.gds")
    net = magic_extract(gds, "top", tmp_path / "ext", "lvs")
    sch = write_sch(tmp_path / "sch.spice", f"X0 D G S B {NFET} W=0.42u L=0.15u")
    r = lvs(net, "top", sch, "top", tmp_path / "lvs")
    assert not r.passed and r.property_errors


def test_lvs_pin_mismatch(tmp_path):
    gds = make_nfet_gds(tmp_path / "t.gds")
    net = magic_extract(gds, "top", tmp_path / "ext", "lvs")
    sch = tmp_path / "sch.spice"
    sch.write_text(f".subckt top D G S X\nX0 D G S X {NFET} W=0.42 L=0.15\n.ends\n")
    r = lvs(net, "top", sch, "top", tmp_path / "lvs")
    assert not r.pins_match and not r.passed and r.pin_mismatches


def test_labels_without_pins(tmp_path):
    """67/5 text alone names nets but makes no ports, unless ports='all_labels'."""
    gds = make_nfet_gds(tmp_path / "lab.gds", pins="lab")
    net = magic_extract(gds, "top", tmp_path / "ext", "lvs")
    assert subckt_ports(net, "top") == []
    net2 = magic_extract(gds, "top", tmp_path / "ext2", "lvs", ports="all_labels")
    assert sorted(subckt_ports(net2, "top")) == ["B", "D", "G", "S"]


def test_two_fingers_vs_m2(tmp_path):
    gds = make_nfet_gds(tmp_path / "f2.gds", nf=2)
    assert magic_drc(gds, "top", tmp_path / "mdrc").count == 0
    net = magic_extract(gds, "top", tmp_path / "ext", "lvs")
    m2 = write_sch(tmp_path / "m2.spice", f"X0 D G S B {NFET} W=0.42 L=0.15 m=2")
    r = lvs(net, "top", m2, "top", tmp_path / "lvs_m2")
    assert r.passed, r
    two = write_sch(
        tmp_path / "two.spice",
        f"X0 D G S B {NFET} W=0.42 L=0.15\nX1 S G D B {NFET} W=0.42 L=0.15",
    )
    assert lvs(net, "top", two, "top", tmp_path / "lvs_two").passed
    w84 = write_sch(tmp_path / "w84.spice", f"X0 D G S B {NFET} W=0.84 L=0.15")
    r84 = lvs(net, "top", w84, "top", tmp_path / "lvs_w84")
    assert r84.passed, r84  # netgen merges parallel devices: one W=0.84 == two W=0.42


def test_pex_modes(tmp_path):
    gds = make_nfet_gds(tmp_path / "t.gds")
    pex = magic_extract(gds, "top", tmp_path / "ext", "pex")
    assert sorted(subckt_ports(pex, "top")) == ["B", "D", "G", "S"]
    text = pex.read_text()
    assert any(ln.startswith("C") for ln in text.splitlines()), text
    rc = magic_extract(gds, "top", tmp_path / "ext", "pexrc")
    assert rc.is_file() and NFET in rc.read_text()


def test_missing_cell_and_file(tmp_path):
    gds = make_nfet_gds(tmp_path / "t.gds")
    with pytest.raises(ToolError, match="cell not found"):
        magic_drc(gds, "nosuchcell", tmp_path / "x")
    with pytest.raises(ToolError, match="does not exist"):
        magic_drc(tmp_path / "none.gds", "top", tmp_path / "x")


def test_missing_tool_and_pdk(tmp_path, monkeypatch):
    gds = make_nfet_gds(tmp_path / "t.gds")
    monkeypatch.setenv("PATH", str(tmp_path))  # nothing on PATH
    with pytest.raises(ToolError, match="'magic' not found on PATH"):
        magic_drc(gds, "top", tmp_path / "x")
    with pytest.raises(ToolError, match="'klayout' not found on PATH"):
        klayout_drc(gds, "top", tmp_path / "x")
    monkeypatch.undo()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    if shutil.which("magic"):
        with pytest.raises(ToolError, match="sky130A does not exist"):
            magic_drc(gds, "top", tmp_path / "x")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ToolError, match="PDK_ROOT is not set"):
        pdk_dir()


def test_hierarchy_and_flatten(tmp_path):
    sub = make_nfet_gds(tmp_path / "sub.gds", top="sub", extra_bad=True)
    ly = db.Layout()
    ly.read(str(sub))
    hier = ly.create_cell("hier")
    for x in (0, 5):
        hier.insert(db.DCellInstArray(ly.cell("sub").cell_index(), db.DTrans(db.DVector(x, 0))))
    gds = tmp_path / "h.gds"
    ly.write(str(gds))
    assert magic_drc(gds, "hier", tmp_path / "d").count == 2  # errors inside subcells count
    net = magic_extract(gds, "hier", tmp_path / "e")
    assert ".subckt sub" in net.read_text()
    flat = magic_extract(gds, "hier", tmp_path / "f", flatten=True)
    text = flat.read_text()
    assert ".subckt sub" not in text and text.count(NFET) == 2


def test_tool_waiting_for_input_ends(tmp_path):
    """stdin is closed: a tool that would wait for input ends, and its exit status is reported."""
    with pytest.raises(ToolError, match="status 3"):
        run_tool(["sh", "-c", "read x || exit 3"], tmp_path, "t.log")


# LVS diagnosis: real netgen runs on the small SPICE pairs in tests/cases/lvs/ (sch.spice is
# the schematic of an MCML buffer, lay_<case>.spice a "layout" with one fault).
LVS_CASES = Path(__file__).parent / "cases" / "lvs"
LVS_DIAGNOSIS = {
    # case: (causes netgen's report gives, pin pairs (layout pin, schematic pin))
    "match": ([], set()),
    "swap": (["swapped"], set()),  # A <-> A_N: symmetric, netgen says "connections are swapped"
    "pins": (["pins"], {("VBN", "A"), ("A", "VBN")}),  # A <-> VBN: netgen pairs them
    "open": (["pins", "nets", "open"], None),  # TAIL split: 10 nets vs 9
    "pinopen": (["pins", "open"], set()),  # pin A on a dangling wire: "(no pin, node is a_5_60#)"
    "short": (["pins", "nets", "short"], None),  # A_N merged into Y_N: 8 nets vs 9
    "device": (["pins", "devices"], None),  # one load missing
    "width": (["properties"], set()),  # tail W 0.84 vs 0.42
}


@pytest.mark.parametrize("case", sorted(LVS_DIAGNOSIS))
def test_lvs_names_the_cause(case, tmp_path):
    """Each fault's netgen report names its cause, and only the causes it has."""
    causes, pairs = LVS_DIAGNOSIS[case]
    r = lvs(LVS_CASES / f"lay_{case}.spice", "buf", LVS_CASES / "sch.spice", "buf", tmp_path)
    assert r.passed == (case == "match"), r
    assert r.causes == causes, (r.causes, r.evidence)
    assert bool(r.evidence) == bool(causes)
    if pairs is not None:
        assert set(r.pin_pairs) == pairs, r.pin_pairs
    saved = json.loads((tmp_path / "lvs.json").read_text())
    assert saved["causes"] == causes


def test_lvs_names_crossed_connections(tmp_path):
    """A differential pair crossed between two subcircuits (equal counts, netgen's "NET
    mismatches" table) is named "connections", with the two nets it lists."""
    r = lvs(LVS_CASES / "lay_chain_cross.spice", "chain", LVS_CASES / "sch_chain.spice", "chain", tmp_path)
    assert not r.passed
    assert r.causes == ["connections"], (r.causes, r.evidence)
    assert set(r.net_pairs) == {("M", "M"), ("M_N", "M_N")}, r.net_pairs
    same = tmp_path / "lay_chain.spice"
    same.write_text((LVS_CASES / "sch_chain.spice").read_text())
    ok = lvs(same, "chain", LVS_CASES / "sch_chain.spice", "chain", tmp_path / "same")
    assert ok.passed and ok.causes == [] and ok.net_pairs == []


def test_lvs_evidence_says_which(tmp_path):
    """The evidence carries the lines a reader needs: net counts of an open/short, the W of
    a property error."""
    def run(case):
        return lvs(LVS_CASES / f"lay_{case}.spice", "buf", LVS_CASES / "sch.spice", "buf", tmp_path / case)

    assert any(re.match(r"Number of nets: 10\b.*\|Number of nets: 9\b", e) for e in run("open").evidence)
    assert any(re.match(r"Number of nets: 8\b.*\|Number of nets: 9\b", e) for e in run("short").evidence)
    assert any("(no pin, node is a_5_60#)" in e for e in run("pinopen").evidence)
    assert any(re.search(r"W circuit1: 0\.84\s+circuit2: 0\.42", e) for e in run("width").evidence)


def test_diagnose_unknown_failure():
    """A report that fails for none of the known reasons says "other", with its final line."""
    text = "Final result: Netlists do not match.\n"
    r = parse_netgen_report(text)
    assert not r["passed"] and r["causes"] == ["other"] and r["evidence"] == ["Final result: Netlists do not match."]
