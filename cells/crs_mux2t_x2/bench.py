"""crs_mux2t_x2 bench set-up: the same as crs_mux2t_x1's (expected outputs: lib/crtail.v)."""
from cells.crs_mux2t_x1.bench import *  # noqa: F401,F403

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 31.95/44.61 ns (tt 5/50 fF), 35.42/49.59 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 40e-9, "50fF": 56e-9},
             "ss": {"5fF": 44.5e-9, "50fF": 62e-9}}
