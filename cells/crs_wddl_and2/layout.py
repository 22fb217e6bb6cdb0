"""crs_wddl_and2: WDDL AND in static CMOS (layout/wddl.py).

Lower row, true rails: NAND2(A, B) -> NT, inverter -> Y = A & B
(series nfets MN1 (A, at NT) and MN2 (B, at VGND); parallel pfets MP1, MP2).
Upper row, false rails: NOR2(A_N, B_N) -> NF, inverter -> Y_N = A_N | B_N
(series pfets QP1 (A_N, at NF) and QP2 (B_N, at VPWR); parallel nfets QN1, QN2).
"""
from layout.wddl import Row, build_wddl

LOWER = Row("nand", g1="A", g2="B", mid="NT", out="Y", s1="MN1", s2="MN2", p1="MP1", p2="MP2",
            inv_s="MNY", inv_p="MPY")
UPPER = Row("nor", g1="A_N", g2="B_N", mid="NF", out="Y_N", s1="QP1", s2="QP2", p1="QN1", p2="QN2",
            inv_s="QPY", inv_p="QNY")


def build(cell: str = "crs_wddl_and2"):
    return build_wddl(cell, LOWER, UPPER)
