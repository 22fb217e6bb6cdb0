// OpenSTA netlist (tests/test_liberty.py): single-rail CMOS in -> crs_c2d -> crs_buf_x1 -> crs_d2c -> CMOS out,
// with the library's physical cells (bias generator, tap, fillers, decap) present, as a placed block has them.
module crs_iface (A, Y, VBN, VBP, VPWR, VGND);
  input A;
  output Y;
  inout VBN, VBP, VPWR, VGND;
  wire d, d_n, e, e_n;
  crs_bias u_bias (.VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_c2d u_c2d (.A(A), .Y(d), .Y_N(d_n), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_buf_x1 u_buf (.A(d), .A_N(d_n), .Y(e), .Y_N(e_n), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_d2c u_d2c (.A(e), .A_N(e_n), .Y(Y), .VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_tapdh u_tap (.VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_fill_1 u_f1 (.VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_fill_2 u_f2 (.VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
  crs_decap u_dc (.VBN(VBN), .VBP(VBP), .VPWR(VPWR), .VGND(VGND));
endmodule
