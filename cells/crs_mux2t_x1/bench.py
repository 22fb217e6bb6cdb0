"""2:1 mux bench set-up (expected outputs: lib/crtail.v): Y = S ? A : B (differential pins)."""
INPUTS = [("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]

REPLICA = ["MA1", "MS1"]  # replica chain: data device, select device, then the tail
BENCHES = ("delay", "vmin", "mc")  # extracted benches run by the sign-off

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 34.64/59.8 ns (tt 5/50 fF), 38.42/66.58 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 43.5e-9, "50fF": 75e-9},
             "ss": {"5fF": 48.5e-9, "50fF": 83.5e-9}}
