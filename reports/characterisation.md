# Liberty characterisation: what it covers and what it costs

`python -m views.characterise` (also run by `make`, after the sign-off and the LEF) extracts every cell
from its current layout (Magic, C parasitics), compares a fingerprint of the netlist and the settings
with `lib/crtail_char.json`, re-simulates only the cells that changed, and writes
`lib/crtail__tt_025C_0v50.lib`, `lib/crtail__ss_025C_0v50.lib` (views/liberty.py) and the specify
blocks of `lib/crtail.v` (views/timing.py) from that file. When nothing changed it only extracts
(about 16 s for the library, one thread) and rewrites the same views.

## Cost of a full characterisation (20 cells, tt and ss, on the library's own bias)

Every deck biases the cell from the extracted crs_bias (one ideal I_REF, the block's other gates on
VBN/VBP as one extracted crs_buf_x1 copy: testbench/bias.py); its static power is VDD x the cell's
own supply current on that bias, crs_bias's own includes I_REF. The cache key holds the bias deck's
text and the hashes of the bias and load netlists, so a change of the bias re-characterises.

| machine | command | wall time |
|---|---|---|
| 6 cores (cells on the extracted crs_bias) | `python -m views.characterise --jobs 6` (20 cells; the two WDDL cells rerun after a fix, 448 s) | 1308 s + 448 s |
| 2 cores (an earlier ideal replica bias) | `taskset -c 0,1 python -m views.characterise --jobs 2 --force` | 4610 s (77 min) |

90 ngspice sessions (one thread each), 7873 s of session time in all (the old bias: 9216 s).

Session time per cell (this run, tt + ss):

| cell | sessions | session time (s) | longest session (s) |
|---|---|---|---|
| crs_dmux2tt | 14 | 1390 | 158 |
| crs_wddl_and2 | 8 | 1249 | 179 |
| crs_wddl_or2 | 8 | 1130 | 164 |
| crs_latch_x1 | 6 | 841 | 255 |
| crs_mux2tt_x2 | 6 | 776 | 186 |
| crs_mux2t_x2 | 6 | 491 | 116 |
| crs_mux2tt_x1 | 6 | 370 | 86 |
| crs_mux2t_x1 | 6 | 331 | 78 |
| crs_xor2_x1 | 4 | 256 | 78 |
| crs_d2c | 2 | 240 | 121 |
| crs_c2d | 2 | 228 | 115 |
| crs_and2_x2 | 4 | 222 | 71 |
| crs_and2_x1 | 4 | 170 | 51 |
| crs_buf_x2 | 2 | 104 | 52 |
| crs_buf_x1 | 2 | 59 | 30 |
| crs_bias, crs_decap | 2 each | 8, 8 | static point only |
| crs_tapdh, crs_fill_1/2 | - | 0 | no devices |

The WDDL cells run with `.option method=gear` (views/characterise.py METHOD_BY_KIND): with the
trapezoidal default their slow 0.5 V edges on the bias's controlled-source load copy stopped every
session at the second input edge ("timestep too small").

One session = one cell, one corner, one switching input: ONE switching DUT copy (copies switching
together would kick the shared bias nets), a transient per (arc, load, slew) with the side inputs,
loads and input ramps altered between them, plus in the first session an idle copy for the DC
state points and the AC bias-pin admittances: the kit's models load once.

## Test-suite cost

`tests/test_liberty.py`, `tests/test_specify_sim.py`, `tests/test_views_verilog.py`: 19 tests,
103 s on 2 cores (`taskset -c 2,3 pytest -n 2`), of which 94 s is the one re-simulation test (for
every characterised cell a fresh GDS and extraction, the fingerprint check, one table point
re-simulated in a deck of its own; the points are drawn with a fixed seed and committed in tests/cases/resim_points.txt; the deck is written by tests/liberty_resim.py, independently of the characterisation's). It runs in one test
so that it runs once under xdist. Full characterisation is never run by the tests.

## OpenSTA on tests/cases/sta/chain.v (A -> buf -> mux2tt (A) -> and2 (A) -> Y)

30 ns input transition, 10 fF on each output rail:

| corner | u_buf | u_mux | u_and | arrival at Y |
|---|---|---|---|---|
| tt | 20.74 | 28.51 | 26.69 | 75.94 ns |
| ss | 23.27 | 31.27 | 35.06 | 89.60 ns |

The conventions (differential pins, thresholds, static power) are in the header of each Liberty
file and in views/characterise.py.
