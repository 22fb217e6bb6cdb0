"""crs_buf_x1 bench set-up (expected outputs: lib/crtail.v): Y = A (differential)."""
INPUTS = [("A", "A_N")]
OUTPUTS = [("Y", "Y_N")]

BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off; their limits: spec/crtail.toml [cells.<cell>]
