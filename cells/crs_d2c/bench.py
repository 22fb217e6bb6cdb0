"""crs_d2c bench set-up (expected outputs: lib/crtail.v): Y = A, MCML differential in, CMOS single-rail out.

Extracted benches (verify/xbench.py), tt and ss at 0.5 V, library bias (VBN, VBP as from crs_bias):
- DC (pex_sim): both input rows at MCML levels; Y must be within 50 mV of the rail the Verilog
  model asks for, and the cell's supply current at most I_STATIC_MAX in either row.
- delay: A/A_N toggled with 2 ns ramps into 5 fF and 50 fF on Y; rise and fall each within the
  stated limit of the corner.
"""
from verify import xbench

INPUTS = [("A", "A_N")]
OUTPUTS = [("Y",)]
DIRECTIONS = {"A": "INPUT", "A_N": "INPUT", "Y": "OUTPUT"}
BENCHES = ("delay",)

LIMITS = {
    "vol_max_v": 0.05,                      # Y low level, V
    "voh_min_v": lambda vdd: vdd - 0.05,    # Y high level, V
    "i_static_max_a": 0.2e-6,               # supply current, either row (measured 13-131 nA)
    "delay_max_s": {"tt": {"5fF": 100e-9, "50fF": 300e-9},
                    "ss": {"5fF": 150e-9, "50fF": 400e-9}},
}


def pex_sim(cell, pex, work):
    return xbench.dc(cell, pex, work)


def bench_delay(cell, pex, work):
    return xbench.delay(cell, pex, work)
