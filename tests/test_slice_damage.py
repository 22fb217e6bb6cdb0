"""Faults in a slice's layout that the sign-off must catch (tiler.layout.Damage), each by both
checks: LVS (netgen's cause and the nets it names, verify.netgen.CAUSES) and the extracted bench.
The CDL stays the table's; each damaged layout goes through the same path as a good one
(tiler.signoff.signoff_slice: Magic extraction, netgen, ngspice at tt); the undamaged path passes
both in tests/test_slice.py."""
from pathlib import Path

import pytest

from tiler.layout import Damage, floorplan
from tiler.netlist import LEVELS, build_slice
from tiler.signoff import signoff_slice
from tiler.table import load_table

ROOT = Path(__file__).resolve().parent.parent
TABLE = load_table(str(ROOT / "tests" / "cases" / "slice" / "present.tbl"))


def run(tmp_path, name, damage):
    s = build_slice(name, TABLE)
    out = tmp_path / name
    out.mkdir()
    return s, signoff_slice(s, out, damage=damage, corners=("tt",), checks=("lvs", "sim"), quiet=True)


def wrong_inputs(rep):
    return [x for x in range(16) if rep["tt"]["outputs"][x] != rep["table"][x]]


def test_lifted_vbn_tile_strap(tmp_path):
    """The VBN (I_REF) strap of the row holding the four output muxes is lifted: that row's VBN
    track floats. LVS: the I_REF net splits; simulation: the output muxes lose their tails."""
    s = build_slice("dmg_vbn", TABLE)
    row = floorplan(s).node_rows.index((LEVELS - 1, 0))
    _, rep = run(tmp_path, "dmg_vbn", Damage(lift_vbn_row=row))
    print(rep["lvs"], rep["lvs_causes"], rep["lvs_net_pairs"], rep["tt"]["outputs"], rep["tt"]["min_swing_v"])
    assert rep["lvs"] != "match"
    assert "Circuits match uniquely" not in rep["lvs"]
    # the I_REF (VBN) net splits: one net more in the layout, and netgen names I_REF
    assert {"nets", "open"} <= set(rep["lvs_causes"]), rep["lvs_causes"]
    assert ["I_REF", "I_REF"] in rep["lvs_net_pairs"], rep["lvs_net_pairs"]
    assert not rep["tt"]["pass"]
    assert wrong_inputs(rep) or rep["tt"]["min_swing_v"] < rep["tt"]["stated_swing_v"]


def test_leg_tied_to_the_wrong_constant(tmp_path):
    """Tree 1's level-0 mux 5 has its A leg (input 11) inverted: LVS against the table's CDL
    fails, and the simulation gets output bit 1 wrong on input 11 only."""
    _, rep = run(tmp_path, "dmg_leg", Damage(wrong_leg=("t1_l0_5", "A")))
    print(rep["lvs"], rep["lvs_causes"], rep["lvs_net_pairs"], rep["tt"]["outputs"])
    assert rep["lvs"] != "match"
    # the counts agree; the rails' connections do not (one A and one A_N moved between them)
    assert "connections" in rep["lvs_causes"], rep["lvs_causes"]
    assert sorted(map(tuple, rep["lvs_net_pairs"])) == [("VGND", "VGND"), ("VPWR", "VPWR")], rep["lvs_net_pairs"]
    assert wrong_inputs(rep) == [11]
    got = int(rep["tt"]["outputs"][11], 16)
    assert got == TABLE[11] ^ 0b0010


@pytest.mark.parametrize("level", [2])
def test_select_rails_swapped(tmp_path, level):
    """X2's dual-rail select swapped at its c2d (Y <-> Y_N in metal): LVS fails; the slice then
    reads input x ^ 4, so the simulation's outputs are wrong wherever the table differs."""
    _, rep = run(tmp_path, f"dmg_sel{level}", Damage(swap_select_level=level))
    print(rep["lvs"], rep["lvs_causes"], rep["lvs_net_pairs"], rep["tt"]["outputs"])
    assert rep["lvs"] != "match"
    # the counts agree; netgen names exactly the two crossed select rails of X_l
    assert rep["lvs_causes"] == ["connections"], rep["lvs_causes"]
    assert sorted(sch for _, sch in rep["lvs_net_pairs"]) == [f"x{level}_d", f"x{level}_d_N"], rep["lvs_net_pairs"]
    want = "".join(f"{TABLE[x ^ (1 << level)]:X}" for x in range(16))
    assert rep["tt"]["outputs"] == want and want != rep["table"]
