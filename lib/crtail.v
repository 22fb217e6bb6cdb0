// crtail behavioural models: MCML cells at 0.5 V, differential pins.
// A differential input is valid when its two rails differ; anything else reads as x.
// Outputs: Y = f(inputs), Y_N = ~Y. Bias and supply pins carry no logic.
// (Timing/specify blocks: views issue.)
`timescale 1ns/1ps

`define CRS_DIFF(name, p, n) wire name = ((p) === 1'b1 && (n) === 1'b0) ? 1'b1 : (((p) === 1'b0 && (n) === 1'b1) ? 1'b0 : 1'bx);

// buffers: Y = A
`define CRS_BUF(cell) \
module cell (input A, input A_N, output Y, output Y_N, inout VBN, inout VBP, inout VPWR, inout VGND); \
  `CRS_DIFF(a, A, A_N) \
  assign Y = a; \
  assign Y_N = ~a; \
endmodule

`CRS_BUF(crs_buf_x1)
`CRS_BUF(crs_buf_x2)

// AND: Y = A & B
`define CRS_AND2(cell) \
module cell (input A, input A_N, input B, input B_N, output Y, output Y_N, inout VBN, inout VBP, inout VPWR, inout VGND); \
  `CRS_DIFF(a, A, A_N) \
  `CRS_DIFF(b, B, B_N) \
  assign Y = a & b; \
  assign Y_N = ~(a & b); \
endmodule

`CRS_AND2(crs_and2_x1)
`CRS_AND2(crs_and2_x2)

// 2:1 muxes: Y = S ? A : B
`define CRS_MUX2(cell) \
module cell (input S, input S_N, input A, input A_N, input B, input B_N, output Y, output Y_N, inout VBN, inout VBP, inout VPWR, inout VGND); \
  `CRS_DIFF(s, S, S_N) \
  `CRS_DIFF(a, A, A_N) \
  `CRS_DIFF(b, B, B_N) \
  wire y = s ? a : b; \
  assign Y = y; \
  assign Y_N = ~y; \
endmodule

`CRS_MUX2(crs_mux2tt_x1)
`CRS_MUX2(crs_mux2tt_x2)
`CRS_MUX2(crs_mux2t_x1)
`CRS_MUX2(crs_mux2t_x2)
