"""crs_d2c bench set-up (expected outputs: lib/crtail.v): Y = A, MCML differential in, CMOS single-rail out.

Design: a pair into a pfet mirror draws its tail current while its output is high, but only
a starved fraction while the output is pulled low (the low output leaves the tail no V_DS):
27 vs 140 nA (tt), 13 vs 98 nA (ss) for one stage. The cell therefore has two identical
stages, the second (MT2, MA2, MB2, MP3, MP4) with A and A_N swapped, its output YB an internal
net: one stage is always high and the other low, so the supply current is I_high + I_low in
both states. The twin is a copy of the Y stage's layout moved one stage width right, so
both see the same parasitics.

Extracted benches (verify/xbench.py), tt and ss at 0.5 V, on the library's bias (extracted crs_bias):
- DC (pex_sim): both input rows at MCML levels; Y must be within vol_max_v of VGND or
  voh_drop_max_v of VDD, as the Verilog model asks; the cell's supply current at most
  i_static_max_a in either row, its spread (max - min) / mean over the rows at most
  i_supply_spread_max_rel and its mean within i_supply_window_a. Measured (extracted, crs_bias):
  166.9 nA in both rows at tt, 110.4 nA at ss (spread < 0.001 %); before the twin, one stage:
  27.1 / 139.8 nA tt, 12.7 / 97.8 nA ss.
- delay: A/A_N toggled with 2 ns ramps into 5 fF and 50 fF on Y; rise and fall each within the
  stated limit of the corner (delay_max_s).
The limits named are the cell's table in the specification, spec/crtail.toml [cells.crs_d2c].
"""
from verify import xbench

INPUTS = [("A", "A_N")]
OUTPUTS = [("Y",)]
BENCHES = ("delay",)


def pex_sim(cell, pex, work, *, bias=None):
    return xbench.dc(cell, pex, work, bias=bias)


def bench_delay(cell, pex, work, *, bias=None):
    return xbench.delay(cell, pex, work, bias=bias)
