"""crs_and2_x2: crs_and2_x1 at twice the current: the same floorplan, the sizer's x2 finger counts."""
from cells.crs_and2_x1.layout import LOWER, UPPER, join_inputs
from layout.mcml_cell import build_two_row


def build(cell: str = "crs_and2_x2"):
    return build_two_row(cell, LOWER, UPPER, extra=join_inputs)
