"""The slice's netlist and layout follow the table and nothing else: the same cells, tails, nets
and placement for every table; only the level-0 legs' ties change, and they carry the table."""
import random
from pathlib import Path

from tiler.netlist import (BUF, MUX, build_slice, cdl_text, i_ref_total_a, n_bias, select_tree, liberty_caps)
from tiler.table import load_table, output_bit

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases" / "slice").glob("*.tbl"))
TABLES_SEED = 20261217   # fixed: the same random tables every run (test_random_tables_are_the_committed_ones)
RANDOM_TABLES = ("2AC19C51A12BFC87", "3CE08765B3713E72", "9C0F2AC1DCFD1F6C")   # random.Random(TABLES_SEED)
ROUTED_TABLE = "C08819EE48CFD604"                                              # random.Random(TABLES_SEED + 1)


def random_tables(seed: int, n: int) -> list[tuple[int, ...]]:
    rng = random.Random(seed)
    return [tuple(rng.randrange(16) for _ in range(16)) for _ in range(n)]


def test_random_tables_are_the_committed_ones():
    hexes = lambda ts: ["".join(f"{v:X}" for v in t) for t in ts]
    assert hexes(random_tables(TABLES_SEED, 3)) == list(RANDOM_TABLES)
    assert hexes(random_tables(TABLES_SEED + 1, 1)) == [ROUTED_TABLE]


def shape(s):
    """Everything of a netlist but the level-0 ties: (instance, cell, pin -> net) with ties blanked."""
    out = []
    for i in s.insts:
        pins = {p: ("TIE" if i.role == "mux" and i.level == 0 and p in ("A", "A_N", "B", "B_N") else n)
                for p, n in i.pins.items()}
        out.append((i.name, i.cell, tuple(sorted(pins.items()))))
    return out


def test_every_table_gives_the_same_structure():
    tables = [load_table(str(p)) for p in CASES] + random_tables(TABLES_SEED, 3)
    ref = build_slice("ref", tables[0])
    for t in tables[1:]:
        s = build_slice("other", t)
        assert shape(s) == shape(ref)
    # four trees of 15 muxes, a leaf buffer per mux, and the tails that go with them
    assert sum(i.cell == MUX for i in ref.insts) == 60
    assert sum(i.role == "leaf" for i in ref.insts) == 60
    assert n_bias(ref) == 5 and abs(i_ref_total_a(ref) - 1.5e-6) < 1e-12


def test_ties_carry_the_table():
    for p in CASES:
        t = load_table(str(p))
        s = build_slice("t", t)
        for i in s.insts:
            if i.role != "mux" or i.level != 0:
                continue
            for pin, x in (("A", 2 * i.index + 1), ("B", 2 * i.index)):
                one = output_bit(t, i.tree, x)
                assert i.pins[pin] == ("VPWR" if one else "VGND"), (p.name, i.name, pin)
                assert i.pins[pin + "_N"] == ("VGND" if one else "VPWR")


def test_tree_wiring():
    s = build_slice("t", tuple(range(16)))
    for b in range(4):
        top = s.inst(f"t{b}_l3_0")
        out = s.inst(f"o{b}")
        assert (out.cell, out.pins["A"], out.pins["A_N"]) == (BUF, top.pins["Y"], top.pins["Y_N"])
        assert (out.pins["Y"], out.pins["Y_N"]) == (f"Y{b}", f"Y{b}_N")
        assert top.pins["A"] == f"t{b}_l2_1_Y" and top.pins["B"] == f"t{b}_l2_0_Y"
        leaf = s.inst(f"s{b}_l3_0")
        assert top.pins["S"] == leaf.pins["Y"] and top.pins["S_N"] == leaf.pins["Y_N"]
    # every select bit reaches every mux of its level through one c2d
    for l in range(4):
        c2d = s.inst(f"c2d_x{l}")
        assert c2d.pins["A"] == f"X{l}"


def test_select_tree_from_liberty():
    caps = liberty_caps()
    f = select_tree(caps)
    assert f["s_cap_ff"] > 0.5 * f["buf_max_ff"]        # one leaf buffer per mux select
    for l, b in f["bits"].items():
        assert b["leaves"] == 4 * 2 ** (3 - l)
        assert b["row_load_ff"] <= 0.75 * f["buf_max_ff"] and b["c2d_load_ff"] <= 0.75 * f["c2d_max_ff"]
    # a weaker buffer (smaller max_capacitance) needs more upper buffers, or fails with a reason
    weak = {k: dict(v) for k, v in caps.items()}
    weak[BUF] = dict(caps[BUF], max_cap=caps[BUF]["max_cap"])
    weak["crs_c2d"] = dict(caps["crs_c2d"], max_cap=70.0)
    assert select_tree(weak)["bits"][1]["upper_buffers"] > 0


def test_cdl_is_from_the_table():
    t = load_table(str(CASES[0]))
    text = cdl_text(build_slice("sl", t))
    assert ".SUBCKT sl X0 X1 X2 X3 Y0 Y0_N Y1 Y1_N Y2 Y2_N Y3 Y3_N I_REF VPWR VGND" in text
    assert text.count("\nXt") == 60 and ".SUBCKT crs_mux2tt_x1" in text


def test_layout_routes_any_table(tmp_path):
    """A random table lays out and routes (the grid router connects every net) with no code change."""
    from tiler.layout import build_layout
    (t,) = random_tables(TABLES_SEED + 1, 1)
    s = build_slice("rnd", t)
    lay = build_layout(s, tmp_path / "rnd.gds")
    assert lay.gds.is_file() and lay.routed_nets == len({n for i in s.insts for n in i.pins.values()} -
                                                         {"VPWR", "VGND", "VBN", "VBP"})
