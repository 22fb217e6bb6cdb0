"""2:1 mux bench set-up (expected outputs: lib/crtail.v): Y = S ? A : B (differential pins)."""
INPUTS = [("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]

BENCHES = ("delay", "residual", "vmin", "mc")  # extracted benches run by the sign-off; their limits: spec/crtail.toml [cells.<cell>]
