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
