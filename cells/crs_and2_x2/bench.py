"""crs_and2_x2 bench set-up: the same as crs_and2_x1's (expected outputs: lib/crtail.v)."""
from cells.crs_and2_x1.bench import *  # noqa: F401,F403

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 30.6/43.35 ns (tt 5/50 fF), 34.05/48.35 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 38.5e-9, "50fF": 54.5e-9},
             "ss": {"5fF": 43e-9, "50fF": 60.5e-9}}
