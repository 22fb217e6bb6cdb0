"""crs_c2d bench set-up (expected outputs: lib/crtail.v): Y = A, CMOS single-rail in, MCML differential out.

Extracted benches (verify/xbench.py), tt and ss at 0.5 V, library bias (VBN, VBP as from crs_bias):
- DC (pex_sim): A at 0 and at VDD; Y - Y_N must have the model's sign and at least the stated
  swing (sizer/cells.csv, 0.18 V), and the cell's supply current at most I_STATIC_MAX.
- delay: A toggled 0 -> VDD -> 0 with 2 ns ramps into 5 fF and 50 fF on each output rail.
"""
from sizer import table
from verify import xbench

INPUTS = [("A",)]
OUTPUTS = [("Y", "Y_N")]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "Y_N": "OUTPUT"}
BENCHES = ("delay",)

LIMITS = {
    "swing_min_v": table.cell("crs_c2d").swing_v,  # |Y - Y_N|, right sign, V
    "i_static_max_a": 0.5e-6,                    # supply current, either row (I_SS + I_SS/2 when A = 1)
    "delay_max_s": {"tt": {"5fF": 60e-9, "50fF": 100e-9},
                    "ss": {"5fF": 80e-9, "50fF": 130e-9}},
}


def pex_sim(cell, pex, work):
    return xbench.dc(cell, pex, work)


def bench_delay(cell, pex, work):
    return xbench.delay(cell, pex, work)
