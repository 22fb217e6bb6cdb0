"""crs_and2_x2: MCML AND, Y = A & B (series-gated, two-row generator).

B steers the tail: B high -> the A pair (CSA) decides; B low -> MS2 pulls Y low.
Lower row: MA2 (A_N -> Y) | MS2 (B_N -> Y) | MS1 (B -> CSA) | MA1 (A -> Y_N);
MS2 and MS1 share the tail node (TAIL); the tail sits over MS1.
"""
from layout.mcml_cell import Lower, Upper, build_two_row

LOWER = [
    Lower("MA2", top="CSA", bottom="Y", gate="A_N"),
    Lower("MS2", top="TAIL", bottom="Y", gate="B_N"),
    Lower("MS1", top="TAIL", bottom="CSA", gate="B"),
    Lower("MA1", top="CSA", bottom="Y_N", gate="A"),
]
UPPER = [Upper("MT", drain="TAIL", over="MS1")]


def build(cell: str = "crs_and2_x2"):
    return build_two_row(cell, LOWER, UPPER)
