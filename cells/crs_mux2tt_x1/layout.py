"""crs_mux2tt_x1: triple-tail 2:1 MCML mux, Y = S ? A : B
(Low-Voltage MOS Current Mode Logic Multiplexer, Fig. 2).

Two tails of I_SS/2 (TA -> CSA, TB -> CSB). The select device of each pair
(MSA, gate S_N, on CSA; MSB, gate S, on CSB; N x the pair width) pulls its
pair's common source towards VPWR, switching that pair off.
Lower row, left to right: MB2 MA2 MSA | MSB MA1 MB1 (Y-side devices left).
"""
from layout.mcml_cell import Lower, Upper, build_two_row

LOWER = [
    Lower("MB2", top="CSB", bottom="Y", gate="B_N"),
    Lower("MA2", top="CSA", bottom="Y", gate="A_N"),
    Lower("MSA", top="VPWR", bottom="CSA", gate="S_N"),
    Lower("MSB", top="VPWR", bottom="CSB", gate="S"),
    Lower("MA1", top="CSA", bottom="Y_N", gate="A"),
    Lower("MB1", top="CSB", bottom="Y_N", gate="B"),
]
UPPER = [Upper("TA", drain="CSA", over="MA2"), Upper("TB", drain="CSB", over="MB1")]


def build(cell: str = "crs_mux2tt_x1"):
    return build_two_row(cell, LOWER, UPPER)
