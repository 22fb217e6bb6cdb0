# Sign-off report

Written by `make` (verify/signoff.py) from build/reports/*/*.json.

| cell          | DRC Magic | DRC KLayout | LVS  | extracted sim | kit XOR | benches                     | area um2 |
|---------------|-----------|-------------|------|---------------|---------|-----------------------------|----------|
| crs_and2_x1   | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 107.6032 |
| crs_and2_x2   | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 157.6512 |
| crs_buf_x1    | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 97.5936  |
| crs_buf_x2    | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 152.6464 |
| crs_decap     | pass      | pass        | pass | n/a           | pass    | n/a                         | 25.024   |
| crs_fill_1    | pass      | pass        | pass | n/a           | pass    | n/a                         | 2.5024   |
| crs_fill_2    | pass      | pass        | pass | n/a           | pass    | n/a                         | 5.0048   |
| crs_mux2t_x1  | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 132.6272 |
| crs_mux2t_x2  | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 192.6848 |
| crs_mux2tt_x1 | pass      | pass        | pass | pass          | pass    | pass delay/mc/residual/vmin | 245.2352 |
| crs_mux2tt_x2 | pass      | pass        | pass | pass          | pass    | pass delay/mc/residual/vmin | 437.92   |
| crs_tapdh     | pass      | pass        | pass | n/a           | pass    | n/a                         | 2.5024   |

## Measured figures

- **crs_and2_x1**: 19.78 x 5.44 um (43 sites), kit XOR comparisons 55848, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1965 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 233 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1970 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 200 nA (I_SS ref 300 nA)
- **crs_and2_x2**: 28.98 x 5.44 um (63 sites), kit XOR comparisons 91208, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1965 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 466 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1970 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 400 nA (I_SS ref 600 nA)
- **crs_buf_x1**: 17.94 x 5.44 um (39 sites), kit XOR comparisons 48776, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1988 V (stated 0.18 V), VBN 0.418 V, VBP 0.096 V, cell supply current 247 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1989 V (stated 0.18 V), VBN 0.443 V, VBP 0.036 V, cell supply current 229 nA (I_SS ref 300 nA)
- **crs_buf_x2**: 28.06 x 5.44 um (61 sites), kit XOR comparisons 87672, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1988 V (stated 0.18 V), VBN 0.418 V, VBP 0.096 V, cell supply current 494 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1989 V (stated 0.18 V), VBN 0.443 V, VBP 0.036 V, cell supply current 459 nA (I_SS ref 600 nA)
- **crs_decap**: 4.60 x 5.44 um (10 sites), kit XOR comparisons 3700, equal to none
- **crs_fill_1**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none
- **crs_fill_2**: 0.92 x 5.44 um (2 sites), kit XOR comparisons 56, equal to none
- **crs_mux2t_x1**: 24.38 x 5.44 um (53 sites), kit XOR comparisons 73528, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1968 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 206 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1973 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 157 nA (I_SS ref 300 nA)
- **crs_mux2t_x2**: 35.42 x 5.44 um (77 sites), kit XOR comparisons 115960, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1968 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 413 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1973 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 314 nA (I_SS ref 600 nA)
- **crs_mux2tt_x1**: 45.08 x 5.44 um (98 sites), kit XOR comparisons 153088, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1730 V (stated 0.16 V), VBN 0.418 V, VBP 0.101 V, cell supply current 257 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1680 V (stated 0.16 V), VBN 0.443 V, VBP 0.037 V, cell supply current 246 nA (I_SS ref 300 nA)
- **crs_mux2tt_x2**: 80.50 x 5.44 um (175 sites), kit XOR comparisons 289224, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1730 V (stated 0.16 V), VBN 0.418 V, VBP 0.101 V, cell supply current 514 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1680 V (stated 0.16 V), VBN 0.443 V, VBP 0.037 V, cell supply current 493 nA (I_SS ref 600 nA)
- **crs_tapdh**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none

Sign-off of 12 cells took 205 s with 8 parallel jobs.
