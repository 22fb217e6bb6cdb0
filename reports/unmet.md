# Figures not yet met

The one list of targets the project states and does not yet meet. `.ci/run` prints it at
the end of every run; nothing else is skipped, xfailed or waived, and no release is cut
while this table holds a row. A row leaves only when a check in `make test` shows the
figure met.

| figure | target | measured | corner |
|---|---|---|---|
