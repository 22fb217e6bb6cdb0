# CI run times

`bash .ci/run` (the README's test command, `make test`, then reports/unmet.md) from a clean clone
beside a copy of the reference folder, `HOME` an empty folder, the venv installed by the run. The
specification's limit is `ci.minutes_max_2_cores` (spec/crtail.toml); tests/test_unmet_judged.py
compares the 2-core figure below with it and with reports/unmet.md.

| machine | cores | minutes | CPU minutes | tests |
|---|---|---|---|---|
| 2 cores (`taskset -c 0,1`) | 2 | 72.8 | 143 | 464 passed |
| 8 cores | 8 | 22.5 | 131 | 464 passed |
