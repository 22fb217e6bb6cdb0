"""crs_buf_x1 bench set-up (expected outputs: lib/crtail.v): Y = A (differential)."""
INPUTS = [("A", "A_N")]
OUTPUTS = [("Y", "Y_N")]

BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 16.1/40.02 ns (tt 5/50 fF), 17.41/43.11 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 20.5e-9, "50fF": 50.5e-9},
             "ss": {"5fF": 22e-9, "50fF": 54e-9}}
