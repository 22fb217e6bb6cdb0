"""crs_mux2tt_x2 bench set-up: the same as crs_mux2tt_x1's (expected outputs: lib/crtail.v)."""
from cells.crs_mux2tt_x1.bench import *  # noqa: F401,F403
