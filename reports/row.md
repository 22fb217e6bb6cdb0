# Row sign-off (verify/row.py, written by signoff_row)

Row: crs_tapdh | crs_bias | crs_c2d | crs_buf_x1 | crs_mux2tt_x1 | crs_and2_x1 | crs_xor2_x1 | crs_d2c | crs_tapdh, abutted.
Metal wires: c2d.Y -> buf.A, c2d.Y_N -> buf.A_N, buf.Y -> mux.A, buf.Y_N -> mux.A_N.
Joined in the bench (not metal): mux.Y -> and2.A, mux.Y_N -> and2.A_N, and2.Y -> xor2.A, and2.Y_N -> xor2.A_N, xor2.Y -> d2c.A, xor2.Y_N -> d2c.A_N; free inputs c2d.A, mux.S, mux.B, and2.B, xor2.B (32 states).
Bias: the row's own crs_bias, I_REF = 300 nA ideal into VBN; the rest of a block (32 - 7.00 tail equivalents) hung on VBN/VBP as one extracted crs_buf_x1 with F-source copies. Magic-extracted (hierarchical, parasitic C), 0.5 V.

| check | result |
|---|---|
| drc_magic | pass |
| drc_klayout | pass |
| lvs | pass |
| dc_logic | pass |
| dc_swing | pass |
| dc_spread | FAIL |
| tran | pass |
| liberty | pass |

DRC errors (Magic drc(full) / KLayout feol+beol+offgrid): N 0 / 0, FN 0 / 0, stack 0 / 0 (FN: the whole row mirrored about its vertical axis, so the order is reversed; stack: the row and the row flipped in y above it, sharing the VGND rail).
LVS (netgen, extracted N row vs composed CDL): Circuits match uniquely. pins match; VPWR/VGND/VBN/VBP one net each: yes.

| cell | swing min tt (V) | swing min ss (V) | stated | I mean tt (nA) | I mean ss (nA) | spread tt | spread ss | bound | vs Liberty tt | vs Liberty ss |
|---|---|---|---|---|---|---|---|---|---|---|
| crs_bias | - | - | - | 323.5 | 302.5 | 0.00 % | 0.00 % | - | -0.01 % | 0.01 % |
| crs_c2d | 0.217 | 0.234 | 0.18 | 298.3 | 294.2 | 0.03 % | 0.00 % | 1.00 % | -0.03 % | 0.01 % |
| crs_buf_x1 | 0.216 | 0.233 | 0.18 | 298.3 | 294.3 | 0.00 % | 0.00 % | 1.00 % | -0.03 % | -0.09 % |
| crs_mux2tt_x1 | 0.180 | 0.203 | 0.16 | 315.0 | 331.2 | 0.05 % | 0.09 % | 1.00 % | -0.03 % | -0.08 % |
| crs_and2_x1 | 0.200 | 0.198 | 0.18 | 275.3 | 240.1 | 1.42 % | 3.93 % | 1.00 % | -0.76 % | -2.07 % |
| crs_xor2_x1 | 0.203 | 0.203 | 0.18 | 276.9 | 244.4 | 0.41 % | 0.63 % | 1.00 % | -0.37 % | -0.62 % |
| crs_d2c | - | - | - | 154.6 | 101.7 | 0.31 % | 0.38 % | 5.00 % | -2.40 % | -2.13 % |
| MCML core (buf, mux, and2, xor2) | | | | 1165.5 | 1110.0 | 0.41 % | 0.94 % | 1.00 % | | |

swing: min over the states of |Y - Y_N| (the right sign in every state is dc_logic); spread: (max - min) / mean of the cell's own VPWR current over the states; vs Liberty: row / (leakage_power / VDD) - 1 in the Liberty `when` state furthest off (bound +-5.00 %); crs_bias: its own current plus I_REF against its cell_leakage_power (without I_REF: tt 48.12 %, ss 49.79 %).
Transient (states held 2 us, 01111 -> 11111 -> 11110 -> 11100 -> 11000 -> 10000 -> 00000): settled right and in swing in every window: tt yes (slowest 284 ns), ss yes (slowest 364 ns).

signoff_row run time: 46 s (Magic/KLayout DRC and LVS on two threads beside the two ngspice sessions, tt and ss).
