"""crs_mux2t_x1: series-gated 2:1 MCML mux, Y = S ? A : B
(Low-Voltage MOS Current Mode Logic Multiplexer, Fig. 1).

One tail (MT -> TAIL); the SEL pair MS1 (gate S) / MS2 (gate S_N) steers it to
the A pair (CSA) or the B pair (CSB).
Lower row, left to right: MB2 MA2 MS1 | MS2 MA1 MB1; the tail sits over MS1.
"""
from layout.mcml_cell import Lower, Upper, build_two_row

LOWER = [
    Lower("MB2", top="CSB", bottom="Y", gate="B_N"),
    Lower("MA2", top="CSA", bottom="Y", gate="A_N"),
    Lower("MS1", top="TAIL", bottom="CSA", gate="S"),
    Lower("MS2", top="TAIL", bottom="CSB", gate="S_N"),
    Lower("MA1", top="CSA", bottom="Y_N", gate="A"),
    Lower("MB1", top="CSB", bottom="Y_N", gate="B"),
]
UPPER = [Upper("MT", drain="TAIL", over="MS1")]


def build(cell: str = "crs_mux2t_x1"):
    return build_two_row(cell, LOWER, UPPER)
