"""Every extracted bench biases the cell under test from the library's own bias, and that bias path is checked.

- The deck each bench writes (read as text, not run): VBN and VBP connect only to instances of
  library cells (the cell under test, the extracted crs_bias, the load gate) and to the bench
  bias's I_REF and its F/E load copies — no ideal source, replica, amplifier or capacitor.
  The old ideal replica deck is rejected by the same parser (the check can fail).
- Damage of the bias path: the cell on crs_bias fed half its I_REF fails the DC check.
"""
from __future__ import annotations

import importlib
from pathlib import Path

import pytest

from sizer import table
from testbench.bias import GATES_PER_BIAS
from testbench.deck import DUT_SUFFIX
from verify import dmux_bench, latch_bench, pexsim, xbench
from verify import mcml_bench as mb
from netlist.cdl import write_cdl

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("crs_buf_x1", "crs_mux2tt_x1", "crs_latch_x1", "crs_dmux2tt", "crs_c2d", "crs_d2c")
BIAS_ELEMENTS = {"Iref", "ELBN", "ELBP", "FLBN", "FLBP"}  # testbench.bias: I_REF and the load copies


@pytest.fixture(scope="module")
def cdl(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdl")
    return {c: write_cdl(c, out) for c in CELLS}


def bias_net_users(deck: str) -> dict[str, list[str]]:
    """{net: [element lines]} for VBN and VBP over the deck's element lines (no .control part)."""
    joined: list[str] = []
    for line in deck.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    users: dict[str, list[str]] = {"VBN": [], "VBP": []}
    in_ctl = False
    for line in joined:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".control":
            in_ctl = True
        if in_ctl:
            if t[0].lower() == ".endc":
                in_ctl = False
            continue
        if t[0].startswith("."):
            continue
        nodes = [x.split("(")[-1].rstrip(")") for x in t[1:] if "=" not in x]
        for net in users:
            if net in nodes:
                users[net].append(line)
    return users


def ideal_on_bias(deck: str) -> list[str]:
    """Element lines on VBN/VBP that are neither a library cell instance nor the bench bias's I_REF / F / E."""
    cells = set(table.load_cells()) | {c + DUT_SUFFIX for c in table.load_cells()}
    bad = []
    for net, lines in bias_net_users(deck).items():
        for line in lines:
            t = line.split()
            name = t[0]
            if name[0] in "xX":
                sub = [x for x in t[1:] if "=" not in x][-1]
                if sub in cells:
                    continue
            elif name in BIAS_ELEMENTS:
                continue
            bad.append(f"{net}: {line}")
    return bad


def _checked(deck: str) -> str:
    assert not ideal_on_bias(deck), ideal_on_bias(deck)
    users = bias_net_users(deck)
    assert any(l.startswith("Xbias ") for l in users["VBN"]) and any(l.startswith("Xbias ") for l in users["VBP"])
    assert any(l.startswith("Iref ") for l in users["VBN"])
    return deck


def test_parser_rejects_the_ideal_replica(cdl):
    """The old bias (tail diode, replica, gain-1e4 amplifier) is caught: the check can fail."""
    text = pexsim.replica_deck("crs_buf_x1", cdl["crs_buf_x1"], "tt", pexsim.rows("crs_buf_x1"),
                               cdl["crs_buf_x1"].parent / "replica.sp")
    bad = ideal_on_bias(text)
    assert any(b.startswith("VBP: Ebp ") for b in bad), bad
    assert any(b.startswith("VBN: Xbn ") for b in bad), bad  # a kit device, not a library cell


def test_dc_and_mcml_decks_on_crs_bias(cdl, bias, tmp_path):
    c = "crs_mux2tt_x1"
    _checked(pexsim.deck(c, cdl[c], "tt", pexsim.rows(c), bias))
    deck, copies = mb.delay_deck(c, cdl[c], "ss", bias)
    _checked(deck)
    # the copies stand for their share of the gates; the load is the rest (F gain = gates - share)
    share = len(copies)
    assert f"FLBN VBN 0 VLBN {GATES_PER_BIAS - share}" in deck
    _checked(mb.residual_deck(c, cdl[c], "tt", bias))
    _checked(mb.vmin_deck(c, cdl[c], "tt", bias, [0.5, 0.4]))
    exp = mb.expand_multipliers(cdl[c], c, tmp_path / "exp.spice")
    mc = _checked(mb.mc_deck(c, exp, "tt_mm", bias, 2, 1))
    assert ".lib" in mc and "tt_mm" in mc
    # the supply sweep moves the bias cell's and the load's supplies with the cell's
    v = mb.vmin_deck(c, cdl[c], "tt", bias, [0.5, 0.4])
    assert "alter VBIAS dc = 0.4" in v and "alter VLOAD dc = 0.4" in v and "alter VDUT dc = 0.4" in v


def test_sequential_and_interface_decks_on_crs_bias(cdl, bias, tmp_path):
    text, _ = latch_bench.deck("crs_latch_x1", cdl["crs_latch_x1"], "tt", tmp_path / "l.dat", bias)
    _checked(text)
    _checked(dmux_bench.deck("crs_dmux2tt", cdl["crs_dmux2tt"], "tt", tmp_path / "d.dat", bias))
    for c in ("crs_c2d", "crs_d2c"):
        _checked(xbench.dc_deck(c, cdl[c], "tt", bias, (0.5,)))
        _checked(xbench.delay_deck(c, cdl[c], "ss", bias))


def test_bias_cell_deck(bias, tmp_path):
    """crs_bias's own bench: the cell under test is the bench bias's bias cell, GATES_PER_BIAS gates on it."""
    b = importlib.import_module("cells.crs_bias.bench")
    text = b.deck("crs_bias", bias.bias_netlist, "tt", bias)
    _checked(text)
    assert b.N_GATES == GATES_PER_BIAS
    assert f"FLBN VBN 0 VLBN {GATES_PER_BIAS - b.CHAIN}" in text


def test_half_iref_fails_the_dc_check(bias, tmp_path):
    """Damage of the bias path: crs_buf_x1 (extracted) on crs_bias fed I_REF / 2.

    crs_bias's OTA holds the replica's swing at any current, so the halved current shows in the
    supply-current window (a tail at half its current), not in the swing: the check must name it."""
    c = "crs_buf_x1"
    good = pexsim.run(c, bias.load_netlist, tmp_path / "good", bias)
    half = pexsim.run(c, bias.load_netlist, tmp_path / "half", bias, i_ref_a=bias.i_ref_a / 2)
    assert good["passed"], {k: v["passed"] for k, v in good["corners"].items()}
    assert not half["passed"]
    for corner, cr in half["corners"].items():
        g = good["corners"][corner]
        assert not cr["mean_ok"], (corner, cr["i_supply_mean_a"])
        assert cr["i_supply_mean_a"] == pytest.approx(g["i_supply_mean_a"] / 2, rel=0.05)
        assert cr["i_supply_mean_a"] < cr["i_supply_window_a"][0]
        assert cr["swing_ok"], (corner, cr["worst_swing_v"])  # the replica loop keeps the swing (see above)


def test_dut_of_a_bias_cell_name_is_renamed(bias, tmp_path):
    """A crs_buf_x1 under test from another file (CDL, damaged copy) must not clash with the load gate's definition."""
    from netlist.cdl import write_cdl
    from testbench.deck import dut_netlist

    c = "crs_buf_x1"
    own = dut_netlist(c, bias.load_netlist, bias, tmp_path)
    assert own == bias.load_netlist.resolve()  # the library's own netlist: one definition, no copy
    cdl = write_cdl(c, tmp_path / "cdl")
    copy = dut_netlist(c, cdl, bias, tmp_path / "w")
    assert copy != cdl.resolve() and f".subckt {c}{DUT_SUFFIX} ".lower() in copy.read_text().lower()
    text = pexsim.deck(c, copy, "tt", pexsim.rows(c), bias)
    _checked(text)
    assert any(l.startswith("Xdut ") and l.endswith(f" {c}{DUT_SUFFIX}") for l in text.splitlines())
    assert any(l.startswith("Xload ") and l.endswith(f" {c}") for l in text.splitlines())
