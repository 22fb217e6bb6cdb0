"""Precharged mux bench set-up (expected rails: the model in lib/crtail.v): CK = 0 precharges Y and Y_N high, CK = 1 evaluates Y = S ? A : B."""
from verify.dmux_bench import pex_sim  # noqa: F401  (precharge/evaluate cycles over every S, A, B row, tt and ss)

INPUTS = [("CK", "CK_N"), ("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]
# limits (precharge level and match, the charge per cycle's spread over the data, the stated swing):
# spec/crtail.toml [cells.crs_dmux2tt]
REPLICA = ["MA1"]  # replica chain: a pair device, then the tail
