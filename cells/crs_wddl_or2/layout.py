"""crs_wddl_or2: WDDL OR in static CMOS (layout/wddl.py).

Lower row, true rails: NOR2(A, B) -> NT, inverter -> Y = A | B
(series pfets MP1 (A, at NT) and MP2 (B, at VPWR); parallel nfets MN1, MN2).
Upper row, false rails: NAND2(A_N, B_N) -> NF, inverter -> Y_N = A_N & B_N
(series nfets QN1 (A_N, at NF) and QN2 (B_N, at VGND); parallel pfets QP1, QP2).
"""
from layout.wddl import Row, build_wddl

LOWER = Row("nor", g1="A", g2="B", mid="NT", out="Y", s1="MP1", s2="MP2", p1="MN1", p2="MN2",
            inv_s="MPY", inv_p="MNY")
UPPER = Row("nand", g1="A_N", g2="B_N", mid="NF", out="Y_N", s1="QN1", s2="QN2", p1="QP1", p2="QP2",
            inv_s="QNY", inv_p="QPY")


def build(cell: str = "crs_wddl_or2"):
    return build_wddl(cell, LOWER, UPPER)
