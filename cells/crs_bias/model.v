// crs_bias: VBN / VBP bias generator (analog, no logic); the module lets netlists that
// instantiate it elaborate. Reference: an external current into VBN.
module crs_bias (inout VBN, inout VBP, inout VPWR, inout VGND);
endmodule
