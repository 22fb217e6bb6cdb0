"""MCML XOR bench set-up (expected outputs: the model in lib/crtail.v): Y = A ^ B (differential)."""
INPUTS = [("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]
REPLICA = ["MA1", "MS1"]  # replica chain: an A device, a B device, then the tail

BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 35.04/60.31 ns (tt 5/50 fF), 38.9/67.19 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 44e-9, "50fF": 75.5e-9},
             "ss": {"5fF": 49e-9, "50fF": 84e-9}}
