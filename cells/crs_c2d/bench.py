"""crs_c2d bench set-up (expected outputs: lib/crtail.v): Y = A, CMOS single-rail in, MCML differential out.

Design: a static CMOS inverter (MIN nfet_01v8_lvt 2 x 0.84/0.15, MIP pfet_01v8 10 x 1.5/0.15) makes
AB = not A at full CMOS swing; A and AB drive crs_buf_x1's pair, so the tail current is fully
steered in both states and the supply current does not follow A (the inverter adds only its
leakage, < 0.2 nA). MIP is wide because the slow edge is A falling: the pair is then off on both
sides until AB has risen to about the pair's threshold.

Extracted benches (verify/xbench.py), tt and ss at 0.5 V, on the library's bias (extracted crs_bias):
- DC (pex_sim): A at 0 and at VDD; Y - Y_N must have the model's sign and at least the stated
  swing (swing_min_v); the cell's supply current at most i_static_max_a in either row,
  its spread (max - min) / mean over the rows at most i_supply_spread_max_rel.
  Measured (extracted, crs_bias): 298.3 / 298.4 nA tt (spread 0.035 %), 294.7 / 294.7 nA ss
  (0.005 %); swing 0.216 V tt, 0.230 V ss.
- delay: A toggled 0 -> VDD -> 0 with 2 ns ramps into 5 fF and 50 fF on each output rail.
  Measured worst of rise/fall: 34.9 / 56.0 ns tt, 67.7 / 93.4 ns ss (5 / 50 fF); each within delay_max_s.
The limits named are the cell's table in the specification, spec/crtail.toml [cells.crs_c2d].
"""
from verify import xbench

INPUTS = [("A",)]
OUTPUTS = [("Y", "Y_N")]
BENCHES = ("delay",)


def pex_sim(cell, pex, work, *, bias=None):
    return xbench.dc(cell, pex, work, bias=bias)


def bench_delay(cell, pex, work, *, bias=None):
    return xbench.delay(cell, pex, work, bias=bias)
