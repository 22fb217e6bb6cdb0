# Sign-off report

Written by `make` (verify/signoff.py) from build/reports/*/*.json.

| cell       | DRC Magic | DRC KLayout | LVS  | extracted sim | kit XOR | area um2 |
|------------|-----------|-------------|------|---------------|---------|----------|
| crs_buf_x1 | pass      | pass        | pass | pass          | pass    | 97.5936  |
| crs_decap  | pass      | pass        | pass | n/a           | pass    | 25.024   |
| crs_fill_1 | pass      | pass        | pass | n/a           | pass    | 2.5024   |
| crs_fill_2 | pass      | pass        | pass | n/a           | pass    | 5.0048   |
| crs_tapdh  | pass      | pass        | pass | n/a           | pass    | 2.5024   |

## Measured figures

- **crs_buf_x1**: 17.94 x 5.44 um (39 sites), kit XOR comparisons 48776, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1988 V (stated 0.18 V), VBN 0.418 V, VBP 0.096 V, cell supply current 247 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1989 V (stated 0.18 V), VBN 0.443 V, VBP 0.036 V, cell supply current 229 nA (I_SS ref 300 nA)
- **crs_decap**: 4.60 x 5.44 um (10 sites), kit XOR comparisons 3700, equal to none
- **crs_fill_1**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none
- **crs_fill_2**: 0.92 x 5.44 um (2 sites), kit XOR comparisons 56, equal to none
- **crs_tapdh**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none

Sign-off of 5 cells took 23 s with 8 parallel jobs.
