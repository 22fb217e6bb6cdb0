# Not met, not built

The one list of what the specification (spec/crtail.toml, the README) states and the library does
not yet meet or has not built: every figure not met, and every cell, corner, feature and fault not
built. `.ci/run` prints it at the end of every run; nothing else is skipped, xfailed or waived, and no
release is cut while this table holds a row. Every row is judged by a test of `make test` that fails
when the figure is met or the item exists (the row must then go): tests/test_unmet_judged.py and the
checks named in the rows.

| figure | target | measured | corner |
|---|---|---|---|
| sizer: mux model gain error (model vs pre-layout simulation), crs_mux2t_x1 | <= 30 % (model vs pre-layout simulation, tests/test_mux_model.py) | -31.2 % (model 1.84, simulation 2.68) | tt |
| sizer: mux model gain error (model vs pre-layout simulation), crs_mux2t_x2 | <= 30 % (model vs pre-layout simulation, tests/test_mux_model.py) | -31.2 % (model 1.84, simulation 2.68) | tt |
| row: crs_and2_x1 static-current spread | <= 1 % over the row's 32 input states (reports/row.md; A/A_N from crs_mux2tt_x1, whose output high level moves 6-7 mV with A != B by the eq. 5a residual) | 1.42 % | tt |
| row: crs_and2_x1 static-current spread | <= 1 % over the row's 32 input states (as above) | 3.93 % | ss |
| study: crtail slice NED below the WDDL trees' (reports/study.md; all 256 input pairs, each circuit at ~2x its worst delay) | crtail lower than WDDL (and than mux2_1 at 0.5 V and 1.8 V: met, 0.97 / 1.0) | crtail 0.026, WDDL 0.017 | tt |
| study: crtail slice NED below the WDDL trees' (reports/study.md; all 256 input pairs, each circuit at ~2x its worst delay) | crtail lower than WDDL | crtail 0.038, WDDL 0.024 | ss |
| study: crtail slice NSD below the WDDL trees' (reports/study.md; as above) | crtail lower than WDDL (mux2_1: met, 0.55 / 0.59) | crtail 0.0067, WDDL 0.0037 | tt |
| study: crtail slice NSD below the WDDL trees' (reports/study.md; as above) | crtail lower than WDDL | crtail 0.0097, WDDL 0.0065 | ss |
| study: crtail slice NED (reports/study.md; all 256 input pairs at the 1160 / 1430 ns cycle) | < 1 % (spec study.ned_max) | 2.60 % | tt |
| study: crtail slice NED (reports/study.md; all 256 input pairs at the 1160 / 1430 ns cycle) | < 1 % (spec study.ned_max) | 3.78 % | ss |
| study: crtail slice NSD (reports/study.md; as above) | < 0.2 % (spec study.nsd_max) | 0.67 % | tt |
| study: crtail slice NSD (reports/study.md; as above) | < 0.2 % (spec study.nsd_max) | 0.97 % | ss |
| study: crtail slice TVLA max abs t (fixed vs random, 1 % noise, 50 samples a cycle) | < 4.5 at 100,000 traces (spec study.tvla_*) | 270 at 20,000 traces (4.5 first exceeded at 10 traces) | tt |
| study: crtail slice TVLA max abs t (fixed vs random, 1 % noise, 50 samples a cycle) | < 4.5 at 100,000 traces (spec study.tvla_*) | 295 at 20,000 traces (4.5 first exceeded at 10 traces) | ss |
| study: the signature comparison runs in `make test` | one table at tt and ss in CI | not built: a WDDL session takes 27-35 min (one core each); `make study` runs it | - |
| block: the slice macro in `make block` | `make block` instantiates the slice macro of one table from tests/cases beside every leaf cell | not built: `make block` (block/) holds every leaf cell only | - |
| block: max_capacitance / max_transition at crtail pins (OpenSTA on the routed block) | 0 violations (spec block) | 7 max_capacitance + 3 max_slew (tt SPEF, the kit's nominal RC): the crs_buf_x1 and crs_c2d drivers of the S and CK nets (buf_s1/Y, buf_s2/Y, Y_N, c2d_ck/Y, Y_N), crs_wddl_and2/or2 Y | tt |
| block: max_capacitance / max_transition at crtail pins (OpenSTA on the routed block) | 0 violations (spec block) | 11 max_capacitance + 5 max_slew (ss SPEF, the kit's maximum RC): as tt, plus crs_mux2tt_x1 Y/Y_N and crs_latch_x1 CK_N | ss |
| CI: `bash .ci/run` on 2 cores | under 60 min (spec ci.minutes_max_2_cores) | 72.8 min, 143 min of CPU, 464 passed (reports/ci.md; 8 cores: 22.5 min); the slice sign-offs and damage builds are the longest part | - |
| corner: ff (fast-fast) sign-off and Liberty | every cell's acceptance benches and lib/crtail__ff_025C_0v50.lib, by `make corners` | not built: tt and ss only | ff |
| corner: fs (fast n / slow p) sign-off and Liberty | every cell's acceptance benches and lib/crtail__fs_025C_0v50.lib, by `make corners` | not built: tt and ss only | fs |
| corner: sf (slow n / fast p) sign-off and Liberty | every cell's acceptance benches and lib/crtail__sf_025C_0v50.lib, by `make corners` | not built: tt and ss only | sf |
| temperature: -40 C sign-off and Liberty | every cell's acceptance benches and lib/crtail__<corner>_n40C_0v50.lib at each corner, by `make corners` | not built: 25 C only | -40 C |
| temperature: 125 C sign-off and Liberty | every cell's acceptance benches and lib/crtail__<corner>_125C_0v50.lib at each corner, by `make corners` | not built: 25 C only | 125 C |
| views: ss Liberty from maximum-RC extraction | the ss Liberty characterised on the kit's maximum parasitics (the block's ss pair) | not built: both corners on Magic's one parasitic set (spec timing) | ss |
| slice: a 4-bit crs_latch_x1 register in front of the slice | the slice's X registered by crs_latch_x1 (master-slave or pulsed), its clock from one crs_c2d, signed off with the slice by a clocked extracted bench at tt and ss | not built: X enters through crs_c2d only | - |
| cell: crs_dinv (dual-rail precharged CMOS select driver) | cells/crs_dinv with every view and the sign-off | not built | - |
| slice: the select network on crs_dinv (precharged CMOS select) | the slice's select nets driven by crs_dinv: supply charge per cycle that does not follow the data | not built: select nets are MCML buffer chains | - |
| flow: crtail in OpenROAD-flow-scripts | a design config that runs the platform's flow to a clean GDS with no hand work | not built: block/ is a hand-written OpenROAD flow | - |
| checks: every gate fails just past its limit on each side | a just-past-limit case per side of every gate, and a planted one-bad-item case for every multi-item check (tests/test_gate_edges.py) | not built: damage tests and some gates' cases only | - |
| Liberty: every entry type compared with an independent simulation | delay, transition, power, leakage, capacitance, constraints, limits and sense each re-simulated (tests/liberty_resim.py ENTRY_TYPES) | delay and transition of one arc a cell | - |
| area: crs_and2_x1 | <= 53.8 um2 (spec area.max_um2) | 162.7 um2 | - |
| area: crs_and2_x2 | <= 78.8 um2 (spec area.max_um2) | 282.8 um2 | - |
| area: crs_bias | <= 96.3 um2 (spec area.max_um2) | 192.7 um2 | - |
| area: crs_buf_x1 | <= 48.7 um2 (spec area.max_um2) | 97.6 um2 | - |
| area: crs_buf_x2 | <= 76.3 um2 (spec area.max_um2) | 152.6 um2 | - |
| area: crs_c2d | <= 70 um2 (spec area.max_um2) | 135.1 um2 | - |
| area: crs_d2c | <= 38.7 um2 (spec area.max_um2) | 155.1 um2 | - |
| area: crs_dmux2tt | <= 195.1 um2 (spec area.max_um2) | 390.4 um2 | - |
| area: crs_latch_x1 | <= 122.6 um2 (spec area.max_um2) | 515.5 um2 | - |
| area: crs_mux2t_x1 | <= 66.3 um2 (spec area.max_um2) | 162.7 um2 | - |
| area: crs_mux2t_x2 | <= 96.3 um2 (spec area.max_um2) | 282.8 um2 | - |
| area: crs_mux2tt_x1 | <= 122 um2 (spec area.max_um2) | 380.4 um2 | - |
| area: crs_mux2tt_x2 | <= 218.9 um2 (spec area.max_um2) | 708.2 um2 | - |
| area: crs_xor2_x1 | <= 66.3 um2 (spec area.max_um2) | 162.7 um2 | - |
| area: crs_mux2tt_x1 against two sky130_fd_sc_hd__mux2_1 | <= 68 um2 (spec area.vs_kit) | 380.4 um2 | - |
