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
| liberty | FAIL |

DRC errors (Magic drc(full) / KLayout feol+beol+offgrid): N 0 / 0, FN 0 / 0, stack 0 / 0 (FN: the whole row mirrored about its vertical axis, so the order is reversed; stack: the row and the row flipped in y above it, sharing the VGND rail).
LVS (netgen, extracted N row vs composed CDL): Circuits match uniquely. pins match; VPWR/VGND/VBN/VBP one net each: yes.

| cell | swing min tt (V) | swing min ss (V) | stated | I mean tt (nA) | I mean ss (nA) | spread tt | spread ss | bound | vs Liberty tt | vs Liberty ss |
|---|---|---|---|---|---|---|---|---|---|---|
| crs_bias | - | - | - | 326.3 | 304.1 | 0.00 % | 0.00 % | - | 93.53 % | 99.77 % |
| crs_c2d | 0.216 | 0.230 | 0.18 | 298.4 | 294.7 | 0.02 % | 0.00 % | 1.00 % | 21.38 % | 29.48 % |
| crs_buf_x1 | 0.215 | 0.230 | 0.18 | 298.4 | 294.8 | 0.00 % | 0.00 % | 1.00 % | 21.40 % | 29.42 % |
| crs_mux2tt_x1 | 0.178 | 0.197 | 0.16 | 312.3 | 326.3 | 0.06 % | 0.13 % | 1.00 % | 22.05 % | 33.07 % |
| crs_and2_x1 | 0.198 | 0.190 | 0.18 | 274.5 | 238.3 | 2.79 % | 7.55 % | 1.00 % | 34.54 % | 54.71 % |
| crs_xor2_x1 | 0.202 | 0.200 | 0.18 | 278.0 | 246.9 | 0.42 % | 0.67 % | 1.00 % | 36.35 % | 60.52 % |
| crs_d2c | - | - | - | 163.3 | 109.1 | 0.34 % | 0.46 % | 5.00 % | 555.77 % | 837.33 % |
| MCML core (buf, mux, and2, xor2) | | | | 1163.2 | 1106.3 | 0.74 % | 1.71 % | 1.00 % | | |

swing: min over the states of |Y - Y_N| (the right sign in every state is dc_logic); spread: (max - min) / mean of the cell's own VPWR current over the states; vs Liberty: row / (leakage_power / VDD) - 1 in the Liberty `when` state furthest off (bound +-5.00 %); crs_bias: its own current plus I_REF against its cell_leakage_power (without I_REF: tt 0.83 %, ss 0.56 %).
Transient (states held 2 us, 01111 -> 11111 -> 11110 -> 11100 -> 11000 -> 10000 -> 00000): settled right and in swing in every window: tt yes (slowest 274 ns), ss yes (slowest 342 ns).

signoff_row run time: 39 s (Magic/KLayout DRC and LVS on two threads beside the two ngspice sessions, tt and ss).
