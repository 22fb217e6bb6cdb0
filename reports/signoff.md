# Sign-off report

Written by `make` (verify/signoff.py) from build/reports/*/*.json.

| cell          | DRC Magic | DRC KLayout | LVS  | extracted sim | kit XOR | benches                     | area um2 |
|---------------|-----------|-------------|------|---------------|---------|-----------------------------|----------|
| crs_and2_x1   | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 107.6032 |
| crs_and2_x2   | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 157.6512 |
| crs_bias      | pass      | pass        | pass | pass          | pass    | n/a                         | 192.6848 |
| crs_buf_x1    | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 97.5936  |
| crs_buf_x2    | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 152.6464 |
| crs_c2d       | pass      | pass        | pass | pass          | pass    | pass delay                  | 140.1344 |
| crs_d2c       | pass      | pass        | pass | pass          | pass    | pass delay                  | 77.5744  |
| crs_decap     | pass      | pass        | pass | n/a           | pass    | n/a                         | 25.024   |
| crs_dmux2tt   | pass      | pass        | pass | pass          | pass    | n/a                         | 390.3744 |
| crs_fill_1    | pass      | pass        | pass | n/a           | pass    | n/a                         | 2.5024   |
| crs_fill_2    | pass      | pass        | pass | n/a           | pass    | n/a                         | 5.0048   |
| crs_latch_x1  | pass      | pass        | pass | pass          | pass    | n/a                         | 245.2352 |
| crs_mux2t_x1  | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 132.6272 |
| crs_mux2t_x2  | pass      | pass        | pass | pass          | pass    | pass delay/mc/vmin          | 192.6848 |
| crs_mux2tt_x1 | pass      | pass        | pass | pass          | pass    | pass delay/mc/residual/vmin | 245.2352 |
| crs_mux2tt_x2 | pass      | pass        | pass | pass          | pass    | pass delay/mc/residual/vmin | 437.92   |
| crs_tapdh     | pass      | pass        | pass | n/a           | pass    | n/a                         | 2.5024   |
| crs_wddl_and2 | pass      | pass        | pass | pass          | pass    | n/a                         | 17.5168  |
| crs_wddl_or2  | pass      | pass        | pass | pass          | pass    | n/a                         | 17.5168  |
| crs_xor2_x1   | pass      | pass        | pass | pass          | pass    | pass delay/mc               | 132.6272 |

## Measured figures

- **crs_and2_x1**: 19.78 x 5.44 um (43 sites), kit XOR comparisons 55848, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1965 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 233 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1970 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 200 nA (I_SS ref 300 nA)
- **crs_and2_x2**: 28.98 x 5.44 um (63 sites), kit XOR comparisons 91208, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1965 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 466 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1970 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 400 nA (I_SS ref 600 nA)
- **crs_bias**: 35.42 x 5.44 um (77 sites), kit XOR comparisons 115960, equal to none
  - extracted, tt, VDD 0.45 V: VBN 0.437, VBP 0.035, tail 288 nA, swing 0.201 V, 0.50 V: VBN 0.426, VBP 0.090, tail 298 nA, swing 0.215 V, 0.55 V: VBN 0.424, VBP 0.152, tail 299 nA, swing 0.236 V (32 gates)
  - extracted, ss, VDD 0.45 V: VBN 0.504, VBP 0.005, tail 261 nA, swing 0.258 V, 0.50 V: VBN 0.455, VBP 0.033, tail 294 nA, swing 0.230 V, 0.55 V: VBN 0.450, VBP 0.088, tail 299 nA, swing 0.242 V (32 gates)
- **crs_buf_x1**: 17.94 x 5.44 um (39 sites), kit XOR comparisons 48776, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1988 V (stated 0.18 V), VBN 0.418 V, VBP 0.096 V, cell supply current 247 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1989 V (stated 0.18 V), VBN 0.443 V, VBP 0.036 V, cell supply current 229 nA (I_SS ref 300 nA)
- **crs_buf_x2**: 28.06 x 5.44 um (61 sites), kit XOR comparisons 87672, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1988 V (stated 0.18 V), VBN 0.418 V, VBP 0.096 V, cell supply current 494 nA (I_SS ref 600 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1989 V (stated 0.18 V), VBN 0.443 V, VBP 0.036 V, cell supply current 459 nA (I_SS ref 600 nA)
- **crs_c2d**: 25.76 x 5.44 um (56 sites), kit XOR comparisons 78832, equal to none
  - extracted, tt, VDD 0.5 V: worst margin to the stated limits 0.017 V, supply current <= 370 nA
  - extracted, ss, VDD 0.5 V: worst margin to the stated limits 0.018 V, supply current <= 344 nA
- **crs_d2c**: 14.26 x 5.44 um (31 sites), kit XOR comparisons 34656, equal to none
  - extracted, tt, VDD 0.5 V: worst margin to the stated limits 0.046 V, supply current <= 131 nA
  - extracted, ss, VDD 0.5 V: worst margin to the stated limits 0.047 V, supply current <= 91 nA
- **crs_decap**: 4.60 x 5.44 um (10 sites), kit XOR comparisons 3700, equal to none
- **crs_dmux2tt**: 71.76 x 5.44 um (156 sites), kit XOR comparisons 255632, equal to none
  - extracted, tt, VDD 0.5 V: precharge to >= 0.489 V (rails within 3.9 mV), evaluation >= 0.181 V, CK -> Y <= 24.2 ns, charge per cycle 156.54 fC, spread over data 452.1 aC (0.289 %)
  - extracted, ss, VDD 0.5 V: precharge to >= 0.487 V (rails within 6.8 mV), evaluation >= 0.181 V, CK -> Y <= 30.0 ns, charge per cycle 151.34 fC, spread over data 509.0 aC (0.336 %)
- **crs_fill_1**: 0.46 x 5.44 um (1 sites), kit XOR comparisons 20, equal to none
- **crs_fill_2**: 0.92 x 5.44 um (2 sites), kit XOR comparisons 56, equal to none
- **crs_latch_x1**: 45.08 x 5.44 um (98 sites), kit XOR comparisons 153088, equal to none
  - extracted, tt, VDD 0.5 V: transparent and hold phases pass, worst |Q - Q_N| 0.174 V (stated 0.16 V), D/CK -> Q <= 48.7 ns, setup 45 ns, hold held 1800 ns
  - extracted, ss, VDD 0.5 V: transparent and hold phases pass, worst |Q - Q_N| 0.172 V (stated 0.16 V), D/CK -> Q <= 52.2 ns, setup 45 ns, hold held 1800 ns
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
- **crs_wddl_and2**: 3.22 x 5.44 um (7 sites), kit XOR comparisons 1312, equal to none
  - extracted, tt, VDD 0.5 V, 5 fF: function pass, eval delay <= 159 ns, charge per cycle 4.91 fC (spread over data 0.495 fC), leakage <= 40.1 pA
  - extracted, ss, VDD 0.5 V, 5 fF: function pass, eval delay <= 767 ns, charge per cycle 4.91 fC (spread over data 0.516 fC), leakage <= 9.4 pA
- **crs_wddl_or2**: 3.22 x 5.44 um (7 sites), kit XOR comparisons 1312, equal to none
  - extracted, tt, VDD 0.5 V, 5 fF: function pass, eval delay <= 160 ns, charge per cycle 4.90 fC (spread over data 0.495 fC), leakage <= 40.1 pA
  - extracted, ss, VDD 0.5 V, 5 fF: function pass, eval delay <= 772 ns, charge per cycle 4.90 fC (spread over data 0.500 fC), leakage <= 9.4 pA
- **crs_xor2_x1**: 24.38 x 5.44 um (53 sites), kit XOR comparisons 73528, equal to none
  - extracted, tt, VDD 0.5 V: worst swing 0.1968 V (stated 0.18 V), VBN 0.418 V, VBP 0.109 V, cell supply current 206 nA (I_SS ref 300 nA)
  - extracted, ss, VDD 0.5 V: worst swing 0.1973 V (stated 0.18 V), VBN 0.443 V, VBP 0.064 V, cell supply current 157 nA (I_SS ref 300 nA)

Sign-off of 20 cells took 561 s with 8 parallel jobs.
