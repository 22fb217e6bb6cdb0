# Liberty characterisation: what it covers and what it costs

`python -m views.characterise` (also run by `make`, after the sign-off and the LEF) extracts every cell
from its current layout (Magic, C parasitics), compares a fingerprint of the netlist and the settings
with `lib/crtail_char.json`, re-simulates only the cells that changed, and writes
`lib/crtail__tt_025C_0v50.lib`, `lib/crtail__ss_025C_0v50.lib` (views/liberty.py) and the specify
blocks of `lib/crtail.v` (views/timing.py) from that file. When nothing changed it only extracts
(about 16 s for the library, one thread) and rewrites the same views.

## Cost of a full characterisation (20 cells, tt and ss, `--force`)

| machine | command | wall time |
|---|---|---|
| 2 cores | `taskset -c 0,1 python -m views.characterise --jobs 2 --force` | 4610 s (77 min) |
| 8 cores | `python -m views.characterise --jobs 8 --force` | 1426 s (24 min) |

90 ngspice sessions (one thread each), 9216 s of session time in all. The 2-core run had the
two cores to itself (machine load about 2); the 8-core run shared the machine with other work.
A re-run gives the same numbers (compared: largest difference 0).

Session time per cell (2-core run, tt + ss):

| cell | sessions | session time (s) | longest session (s) |
|---|---|---|---|
| crs_dmux2tt | 14 | 3444 | 283 |
| crs_latch_x1 | 6 | 1382 | 530 (setup/hold sweep) |
| crs_mux2tt_x2 | 6 | 1175 | 226 |
| crs_mux2t_x2 | 6 | 791 | 148 |
| crs_mux2tt_x1 | 6 | 530 | 99 |
| crs_mux2t_x1 | 6 | 366 | 72 |
| crs_wddl_or2 | 8 | 320 | 48 |
| crs_wddl_and2 | 8 | 282 | 42 |
| crs_xor2_x1 | 4 | 209 | 58 |
| crs_and2_x2 | 4 | 184 | 52 |
| crs_c2d | 2 | 182 | 92 |
| crs_buf_x2 | 2 | 96 | 50 |
| crs_and2_x1 | 4 | 86 | 23 |
| crs_d2c | 2 | 85 | 43 |
| crs_buf_x1 | 2 | 50 | 25 |
| crs_bias, crs_decap | 2 each | 18, 16 | static point only |
| crs_tapdh, crs_fill_1/2 | - | 0 | no devices |

One session = one cell, one corner, at most two arcs (settings of the other inputs) x 5 loads as
DUT copies in one deck, 5 transients (one per input transition, PWL sources altered), plus in the
first session the DC state points and the AC bias-pin capacitances: the kit's models load once.

## Test-suite cost

`tests/test_liberty.py`, `tests/test_specify_sim.py`, `tests/test_views_verilog.py`: 19 tests,
103 s on 2 cores (`taskset -c 2,3 pytest -n 2`), of which 94 s is the one re-simulation test (for
every characterised cell a fresh GDS and extraction, the fingerprint check, one random table point
re-simulated in a deck of its own; seed printed, `CRS_RESIM_SEED` changes it). It runs in one test
so that it runs once under xdist. Full characterisation is never run by the tests.

## OpenSTA on tests/cases/sta/chain.v (A -> buf -> mux2tt (A) -> and2 (A) -> Y)

30 ns input transition, 10 fF on each output rail:

| corner | u_buf | u_mux | u_and | arrival at Y |
|---|---|---|---|---|
| tt | 20.74 | 28.51 | 26.69 | 75.94 ns |
| ss | 23.27 | 31.27 | 35.06 | 89.60 ns |

The conventions (differential pins, thresholds, static power) are in the header of each Liberty
file and in views/characterise.py.
