"""MCML XOR bench set-up (expected outputs: the model in lib/crtail.v): Y = A ^ B (differential)."""
INPUTS = [("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]
REPLICA = ["MA1", "MS1"]  # replica chain: an A device, a B device, then the tail

BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off; their limits: spec/crtail.toml [cells.<cell>]
