"""crs_mux2tt_x2 bench set-up: the same as crs_mux2tt_x1's (expected outputs: lib/crtail.v)."""
from cells.crs_mux2tt_x1.bench import *  # noqa: F401,F403

# stated extracted delay limits (verify/mcml_bench.delay_energy checks them): worst arc, rise or fall,
# on crs_bias, 2 ns input ramps; measured 20.81/46.15 ns (tt 5/50 fF), 22.98/50.73 ns (ss)
# + 25 %, rounded up to 0.5 ns
DELAY_MAX = {"tt": {"5fF": 26.5e-9, "50fF": 58e-9},
             "ss": {"5fF": 29e-9, "50fF": 63.5e-9}}
