module top (input a, input a_n, output y, output y_n);
  wire m, m_n;
  crs_buf_x1 u1 (.A(a), .A_N(a_n), .Y(m), .Y_N(m_n));
  crs_mux2tt_x1 u2 (.S(m), .S_N(m_n), .A(a), .A_N(a_n), .B(m), .B_N(m_n), .Y(y), .Y_N(y_n));
endmodule
