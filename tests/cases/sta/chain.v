// Small gate-level netlist of crtail cells for the Liberty / specify checks
// (tests/test_liberty.py): crs_buf_x1 -> crs_mux2tt_x1 (A input) -> crs_and2_x1 (A input).
// Differential signals: the true rail goes to the true pin, the complement to the complement.
module crs_chain (A, A_N, S, S_N, B, B_N, C, C_N, Y, Y_N, VBN, VBP, VPWR, VGND);
  input A, A_N, S, S_N, B, B_N, C, C_N;
  output Y, Y_N;
  inout VBN, VBP, VPWR, VGND;
  wire a1, a1_n, m, m_n;
  crs_buf_x1 u_buf (.A(A), .A_N(A_N), .Y(a1), .Y_N(a1_n), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_mux2tt_x1 u_mux (.S(S), .S_N(S_N), .A(a1), .A_N(a1_n), .B(B), .B_N(B_N), .Y(m), .Y_N(m_n),
                       .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_and2_x1 u_and (.A(m), .A_N(m_n), .B(C), .B_N(C_N), .Y(Y), .Y_N(Y_N), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
endmodule
