* Schematic of the hierarchical LVS case: two MCML buffers (the cell of sch.spice) in a chain.
.subckt buf A A_N Y Y_N VBN VBP VPWR VGND
X0 Y_N A TAIL VGND sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
X1 Y A_N TAIL VGND sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
X2 TAIL VBN VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
X3 Y_N VBP VPWR Y_N sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
X4 Y VBP VPWR Y sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends
.subckt chain A A_N Y Y_N VBN VBP VPWR VGND
X1 A A_N M M_N VBN VBP VPWR VGND buf
X2 M M_N Y Y_N VBN VBP VPWR VGND buf
.ends
.end
