"""2:1 mux bench set-up (expected outputs: lib/crtail.v): Y = S ? A : B (differential pins)."""
INPUTS = [("S", "S_N"), ("A", "A_N"), ("B", "B_N")]
OUTPUTS = [("Y", "Y_N")]

BENCHES = ("delay", "residual", "vmin", "mc")  # extracted benches run by the sign-off

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 24.37/75.01 ns (tt 5/50 fF), 26.94/82.38 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 30.5e-9, "50fF": 94e-9},
             "ss": {"5fF": 34e-9, "50fF": 103e-9}}
