"""crs_buf_x2: MCML buffer, Y = A, twice crs_buf_x1's current (two-row generator).

Lower row: MB (gate A_N, drain Y) | MA (gate A, drain Y_N), sources joined (TAIL);
the tail sits over MB.
"""
from layout.mcml_cell import Lower, Upper, build_two_row

LOWER = [
    Lower("MB", top="TAIL", bottom="Y", gate="A_N"),
    Lower("MA", top="TAIL", bottom="Y_N", gate="A"),
]
UPPER = [Upper("MT", drain="TAIL", over="MB")]


def build(cell: str = "crs_buf_x2"):
    return build_two_row(cell, LOWER, UPPER)
