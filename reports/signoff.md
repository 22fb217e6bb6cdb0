# Sign-off report

Written by `make` (flow/, `python -m flow`) from build/reports/*/*.json.

| cell          | DRC Magic | DRC KLayout | LVS  | extracted sim | kit XOR | benches                     | area um2 |
|---------------|-----------|-------------|------|---------------|---------|-----------------------------|----------|
| crs_and2_x1   | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 162.656  |
| crs_and2_x2   | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 282.7712 |
| crs_bias      | pass      | pass        | pass | pass          | pass    | n/a                         | 192.6848 |
| crs_buf_x1    | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 97.5936  |
| crs_buf_x2    | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 152.6464 |
| crs_c2d       | pass      | pass        | pass | pass          | pass    | pass delay                  | 135.1296 |
| crs_d2c       | pass      | pass        | pass | pass          | pass    | pass delay                  | 155.1488 |
| crs_decap     | pass      | pass        | pass | n/a           | pass    | n/a                         | 25.024   |
| crs_dmux2tt   | pass      | pass        | pass | pass          | pass    | n/a                         | 390.3744 |
| crs_fill_1    | pass      | pass        | pass | n/a           | pass    | n/a                         | 2.5024   |
| crs_fill_2    | pass      | pass        | pass | n/a           | pass    | n/a                         | 5.0048   |
| crs_latch_x1  | pass      | pass        | pass | pass          | pass    | n/a                         | 515.4944 |
| crs_mux2t_x1  | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 162.656  |
| crs_mux2t_x2  | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 282.7712 |
| crs_mux2tt_x1 | pass      | pass        | pass | pass          | pass    | pass delay/mc/residual/vmin | 380.3648 |
| crs_mux2tt_x2 | pass      | pass        | pass | pass          | pass    | pass delay/mc/residual/vmin | 708.1792 |
| crs_tapdh     | pass      | pass        | pass | n/a           | pass    | n/a                         | 2.5024   |
| crs_wddl_and2 | pass      | pass        | pass | pass          | pass    | n/a                         | 17.5168  |
| crs_wddl_or2  | pass      | pass        | pass | pass          | pass    | n/a                         | 17.5168  |
| crs_xor2_x1   | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 162.656  |

## On the library's own bias

Extracted cell on the extracted crs_bias (only I_REF ideal, 31 more gates on VBN/VBP), 0.5 V, inputs at VDD / VDD - 0.2 V: worst |Y - Y_N| over the input states, static VPWR current spread (max - min) / mean over the states and its bound, mean current; Liberty static power / VDD against the abutted row's measurement of that cell (reports/row.md), worst state.

| cell | swing tt (V) | swing ss (V) | stated | spread tt | spread ss | bound | I tt (nA) | I ss (nA) | Liberty vs row tt | ss |
|---|---|---|---|---|---|---|---|---|---|---|
| crs_and2_x1 | 0.203 | 0.204 | 0.18 | 0.01 % | 0.03 % | 1 % | 277.4 | 245.1 | -0.8 % | -2.1 % |
| crs_and2_x2 | 0.203 | 0.204 | 0.18 | 0.01 % | 0.03 % | 1 % | 554.8 | 490.2 | - | - |
| crs_buf_x1 | 0.215 | 0.233 | 0.18 | 0.00 % | 0.00 % | 1 % | 298.3 | 294.5 | -0.0 % | -0.1 % |
| crs_buf_x2 | 0.215 | 0.233 | 0.18 | 0.00 % | 0.00 % | 1 % | 596.7 | 589.0 | - | - |
| crs_c2d | 0.217 | 0.234 | - | 0.03 % | 0.00 % | 1 % | 298.3 | 294.2 | -0.0 % | +0.0 % |
| crs_d2c | - | - | - | 0.00 % | 0.00 % | 5 % | 158.4 | 103.9 | -2.4 % | -2.1 % |
| crs_dmux2tt | - | - | 0.16 | 0.04 % | 0.08 % | 1 % | 312.5 | 327.4 | - | - |
| crs_latch_x1 | - | - | 0.16 | 0.68 % | 0.94 % | 1 % | 316.2 | 332.7 | - | - |
| crs_mux2t_x1 | 0.203 | 0.204 | 0.18 | 0.01 % | 0.02 % | 1 % | 277.4 | 245.1 | - | - |
| crs_mux2t_x2 | 0.203 | 0.204 | 0.18 | 0.01 % | 0.01 % | 1 % | 554.8 | 490.2 | - | - |
| crs_mux2tt_x1 | 0.180 | 0.203 | 0.16 | 0.02 % | 0.04 % | 1 % | 315.0 | 331.3 | -0.0 % | -0.1 % |
| crs_mux2tt_x2 | 0.180 | 0.203 | 0.16 | 0.02 % | 0.04 % | 1 % | 630.1 | 662.5 | - | - |
| crs_xor2_x1 | 0.203 | 0.204 | 0.18 | 0.00 % | 0.00 % | 1 % | 277.4 | 245.1 | -0.4 % | -0.6 % |

## Measured figures

- **crs_and2_x1**: 29.90 x 5.44 um (65 sites), kit XOR comparisons 94744, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2035 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 277 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2042 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 245 nA (I_SS ref 300 nA)
- **crs_and2_x2**: 51.98 x 5.44 um (113 sites), kit XOR comparisons 179608, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2035 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 555 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2042 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 490 nA (I_SS ref 600 nA)
- **crs_bias**: 35.42 x 5.44 um (77 sites), kit XOR comparisons 115960, equal to none
  - extracted, tt, VDD 0.45 V: VBN 0.439, VBP 0.030, tail 287 nA, swing 0.204 V, 0.50 V: VBN 0.428, VBP 0.084, tail 298 nA, swing 0.216 V, 0.55 V: VBN 0.426, VBP 0.145, tail 299 nA, swing 0.237 V (32 gates)
  - extracted, ss, VDD 0.45 V: VBN 0.512, VBP 0.004, tail 258 nA, swing 0.267 V, 0.50 V: VBN 0.457, VBP 0.028, tail 293 nA, swing 0.233 V, 0.55 V: VBN 0.452, VBP 0.082, tail 299 nA, swing 0.243 V (32 gates)
- **crs_buf_x1**: 17.94 x 5.44 um (39 sites), kit XOR comparisons 48776, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2154 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 298 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2325 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 295 nA (I_SS ref 300 nA)
- **crs_buf_x2**: 28.06 x 5.44 um (61 sites), kit XOR comparisons 87672, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2154 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 597 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2325 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 589 nA (I_SS ref 600 nA)
- **crs_c2d**: 24.84 x 5.44 um (54 sites), kit XOR comparisons 75296, equal to none
  - extracted, tt, VDD 0.5 V: worst margin to the stated limits 0.037 V, supply current <= 298 nA
  - extracted, ss, VDD 0.5 V: worst margin to the stated limits 0.054 V, supply current <= 294 nA
- **crs_d2c**: 28.52 x 5.44 um (62 sites), kit XOR comparisons 89440, equal to none
  - extracted, tt, VDD 0.5 V: worst margin to the stated limits 0.046 V, supply current <= 158 nA
  - extracted, ss, VDD 0.5 V: worst margin to the stated limits 0.047 V, supply current <= 104 nA
- **crs_decap**: 4.60 x 5.44 um (10 sites), kit XOR comparisons 3700, equal to none
- **crs_dmux2tt**: 71.76 x 5.44 um (156 sites), kit XOR comparisons 255632, equal to none
  - extracted, tt, VDD 0.5 V: precharge to >= 0.488 V (rails within 4.8 mV), evaluation >= 0.178 V, CK -> Y <= 20.0 ns, charge per cycle 191.20 fC, spread over data 456.5 aC (0.239 %)
  - extracted, ss, VDD 0.5 V: precharge to >= 0.484 V (rails within 9.8 mV), evaluation >= 0.199 V, CK -> Y <= 21.4 ns, charge per cycle 203.55 fC, spread over data 491.2 aC (0.241 %)
- **crs_fill_1**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none
- **crs_fill_2**: 0.92 x 5.44 um (2 sites), kit XOR comparisons 56, equal to none
- **crs_latch_x1**: 94.76 x 5.44 um (206 sites), kit XOR comparisons 344032, equal to none
  - extracted, tt, VDD 0.5 V: transparent and hold phases pass, worst |Q - Q_N| 0.181 V (stated 0.16 V), D/CK -> Q <= 53.0 ns, setup 55 ns, hold held 1800 ns
  - extracted, ss, VDD 0.5 V: transparent and hold phases pass, worst |Q - Q_N| 0.204 V (stated 0.16 V), D/CK -> Q <= 60.0 ns, setup 55 ns, hold held 1800 ns
- **crs_mux2t_x1**: 29.90 x 5.44 um (65 sites), kit XOR comparisons 94744, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2035 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 277 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2042 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 245 nA (I_SS ref 300 nA)
- **crs_mux2t_x2**: 51.98 x 5.44 um (113 sites), kit XOR comparisons 179608, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2035 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 555 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2042 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 490 nA (I_SS ref 600 nA)
- **crs_mux2tt_x1**: 69.92 x 5.44 um (152 sites), kit XOR comparisons 248560, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1803 V (stated 0.16 V), VBN 0.428 V, VBP 0.084 V, cell supply current 315 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2032 V (stated 0.16 V), VBN 0.457 V, VBP 0.028 V, cell supply current 331 nA (I_SS ref 300 nA)
- **crs_mux2tt_x2**: 130.18 x 5.44 um (283 sites), kit XOR comparisons 480168, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1803 V (stated 0.16 V), VBN 0.428 V, VBP 0.084 V, cell supply current 630 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2032 V (stated 0.16 V), VBN 0.457 V, VBP 0.028 V, cell supply current 663 nA (I_SS ref 600 nA)
- **crs_tapdh**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none
- **crs_wddl_and2**: 3.22 x 5.44 um (7 sites), kit XOR comparisons 1312, equal to none
  - extracted, tt, VDD 0.5 V, 5 fF: function pass, eval delay <= 169 ns, charge per cycle 4.90 fC (spread over data 0.489 fC), leakage <= 38.0 pA
  - extracted, ss, VDD 0.5 V, 5 fF: function pass, eval delay <= 824 ns, charge per cycle 4.90 fC (spread over data 0.510 fC), leakage <= 9.0 pA
- **crs_wddl_or2**: 3.22 x 5.44 um (7 sites), kit XOR comparisons 1312, equal to none
  - extracted, tt, VDD 0.5 V, 5 fF: function pass, eval delay <= 170 ns, charge per cycle 4.90 fC (spread over data 0.489 fC), leakage <= 38.0 pA
  - extracted, ss, VDD 0.5 V, 5 fF: function pass, eval delay <= 828 ns, charge per cycle 4.90 fC (spread over data 0.494 fC), leakage <= 9.0 pA
- **crs_xor2_x1**: 29.90 x 5.44 um (65 sites), kit XOR comparisons 94744, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.2035 V (stated 0.18 V), VBN 0.428 V, VBP 0.084 V, cell supply current 277 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.2042 V (stated 0.18 V), VBN 0.457 V, VBP 0.028 V, cell supply current 245 nA (I_SS ref 300 nA)

Sign-off of 20 cells took 353 s with 8 parallel jobs.
