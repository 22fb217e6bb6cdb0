"""WDDL bench set-up (expected outputs: lib/crtail.v): Y = A | B, Y_N = A_N & B_N; both outputs 0 in precharge (all inputs 0).

The sign-off runs verify/wddl_bench.py (transient, precharge/evaluate cycles at tt and ss)
instead of the MCML DC bench.
"""
from verify.wddl_bench import pex_sim  # noqa: F401  (the sign-off's extracted bench)

INPUTS = [("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]
