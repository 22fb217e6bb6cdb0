"""Latch bench set-up (expected outputs: the model in lib/crtail.v): Q follows D while CK = 1, holds while CK = 0."""
from verify.latch_bench import pex_sim  # noqa: F401  (transparent, hold >= 1 us, setup; at tt and ss)

INPUTS = [("CK", "CK_N"), ("D", "D_N")]
OUTPUTS = [("Q", "Q_N")]
REPLICA = ["MD1"]  # replica chain: a track-pair device, then the tail
