"""2:1 mux bench set-up (expected outputs: lib/crtail.v): Y = S ? A : B (differential pins)."""
INPUTS = [("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]

REPLICA = ["MA1", "MS1"]  # replica chain: data device, select device, then the tail
BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off; their limits: spec/crtail.toml [cells.<cell>]
