// OpenSTA netlist (tests/test_liberty.py): crs_buf_x1 -> crs_latch_x1 (D; enable CK/CK_N from ports) -> crs_and2_x1.
module crs_latchpath (A, A_N, CK, CK_N, C, C_N, Y, Y_N, VBN, VBP, VPWR, VGND);
  input A, A_N, CK, CK_N, C, C_N;
  output Y, Y_N;
  inout VBN, VBP, VPWR, VGND;
  wire a1, a1_n, q, q_n;
  crs_buf_x1 u_buf (.A(A), .A_N(A_N), .Y(a1), .Y_N(a1_n), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_latch_x1 u_lat (.D(a1), .D_N(a1_n), .CK(CK), .CK_N(CK_N), .Q(q), .Q_N(q_n), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_and2_x1 u_and (.A(q), .A_N(q_n), .B(C), .B_N(C_N), .Y(Y), .Y_N(Y_N), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
endmodule
