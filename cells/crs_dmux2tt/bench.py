"""Precharged mux bench set-up (expected rails: the model in lib/crtail.v): CK = 0 precharges Y and Y_N high, CK = 1 evaluates Y = S ? A : B."""
from verify.dmux_bench import pex_sim  # noqa: F401  (precharge/evaluate cycles over every S, A, B row, tt and ss)

INPUTS = [("CK", "CK_N"), ("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]
# charge per precharge/evaluate cycle, (max - min) / mean over the 16 data rows: at most 1 %, the library's
# constant-current bound (measured on crs_bias, extracted: 0.24 % tt, 0.25 % ss)
Q_SPREAD_MAX = 0.01
REPLICA = ["MA1"]  # replica chain: a pair device, then the tail
