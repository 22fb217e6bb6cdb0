"""crs_buf_x2 bench set-up (expected outputs: lib/crtail.v): Y = A (differential)."""
INPUTS = [("A", "A_N")]
OUTPUTS = [("Y", "Y_N")]
REPLICA = ["MA"]  # replica chain: the pair device, then the tail

BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 14.31/26.32 ns (tt 5/50 fF), 15.47/28.37 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 18e-9, "50fF": 33e-9},
             "ss": {"5fF": 19.5e-9, "50fF": 35.5e-9}}
