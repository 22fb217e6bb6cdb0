# Figures not yet met

The one list of targets the project states and does not yet meet. `.ci/run` prints it at
the end of every run; nothing else is skipped, xfailed or waived, and no release is cut
while this table holds a row. A row leaves only when a check in `make test` shows the
figure met.

| figure | target | measured | corner |
|---|---|---|---|
| sizer: mux model gain error (model vs pre-layout simulation), crs_mux2t_x1 | <= 30 % (model vs pre-layout simulation, tests/test_mux_model.py) | -31.2 % (model 1.84, simulation 2.68) | tt |
| sizer: mux model gain error (model vs pre-layout simulation), crs_mux2t_x2 | <= 30 % (model vs pre-layout simulation, tests/test_mux_model.py) | -31.2 % (model 1.84, simulation 2.68) | tt |
| row: crs_and2_x1 static-current spread | <= 1 % over the row's 32 input states (reports/row.md; A/A_N from crs_mux2tt_x1, whose output high level moves 6-7 mV with A != B by the eq. 5a residual) | 1.42 % | tt |
| row: crs_and2_x1 static-current spread | <= 1 % over the row's 32 input states (as above) | 3.93 % | ss |
| study: crtail slice NED below the WDDL trees' (issue 11; PRESENT, all 256 input pairs, each circuit at ~2x its worst delay) | crtail lower than WDDL (and than mux2_1 at 0.5 V and 1.8 V: met, 0.97 / 1.0) | crtail 0.026, WDDL 0.017 | tt |
| study: crtail slice NED below the WDDL trees' (issue 11; as above) | crtail lower than WDDL | crtail 0.038, WDDL 0.024 | ss |
| study: crtail slice NSD below the WDDL trees' (issue 11; as above) | crtail lower than WDDL (mux2_1: met, 0.55 / 0.59) | crtail 0.0067, WDDL 0.0037 | tt |
| study: crtail slice NSD below the WDDL trees' (issue 11; as above) | crtail lower than WDDL | crtail 0.0097, WDDL 0.0065 | ss |
| study: crtail slice NED (project target, issue 11; PRESENT, all 256 input pairs at the 1160 / 1430 ns cycle) | < 1 % | 2.60 % | tt |
| study: crtail slice NED (as above) | < 1 % | 3.78 % | ss |
| study: crtail slice NSD (project target, issue 11; as above) | < 0.2 % | 0.67 % | tt |
| study: crtail slice NSD (as above) | < 0.2 % | 0.97 % | ss |
| study: crtail slice TVLA max abs t (fixed vs random, 1 % noise, 50 samples a cycle) | < 4.5 at 100,000 traces | 270 at 20,000 traces (4.5 first exceeded at 10 traces) | tt |
| study: crtail slice TVLA max abs t (as above) | < 4.5 at 100,000 traces | 295 at 20,000 traces (4.5 first exceeded at 10 traces) | ss |
| study: the signature comparison runs in `make test` (issue 11) | one table at tt and ss in CI | not run in CI: a WDDL session takes 27-35 min (one core each); `make study` runs it | - |
| block: the slice macro in `make block` (issue 12) | `make block` instantiates the slice macro of one table from tests/cases beside every leaf cell | not built: `make block` (block/) holds every leaf cell only | - |
| block: max_capacitance / max_transition at crtail pins (OpenSTA on the routed block, issue 12) | 0 violations | 6 max_capacitance + 3 max_slew: crs_mux2tt_x2 S (192 fF) and crs_latch_x1 CK/CK_N (179 fF) load more than any crtail driver's max_capacitance (<= 100 fF); crs_wddl_and2 Y (16 fF) | tt |
| block: max_capacitance / max_transition at crtail pins (as above) | 0 violations | 11 max_capacitance + 7 max_slew (as above, plus crs_wddl_or2 Y/Y_N 2.3 fF, crs_mux2tt_x1 Y) | ss |
| CI: `bash .ci/run` on 2 cores | under 60 min (the project's target) | 89.0 min: a fresh-clone run (`taskset -c 0,1`, `HOME` an empty folder, 403 tests, all passed) took 173 min of CPU; on 8 cores 36.1 min, 195 min of CPU (an earlier state measured 51.3 min and 100.9 min of CPU on 2 cores) | - |
