"""MCML AND bench set-up (expected outputs: lib/crtail.v): Y = A & B (differential)."""
INPUTS = [("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]
REPLICA = ["MA1", "MS1"]  # replica chain: A device, B (SEL) device, then the tail

BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 33.07/58.37 ns (tt 5/50 fF), 36.84/65.2 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 41.5e-9, "50fF": 73e-9},
             "ss": {"5fF": 46.5e-9, "50fF": 81.5e-9}}
