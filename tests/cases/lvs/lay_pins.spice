* Pins A and VBN swapped (labels exchanged): the pair device's gate is named VBN, the tail's A.
.subckt buf VGND VPWR VBP VBN A A_N Y Y_N
X4 Y VBP VPWR Y sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
X2 a_11_22# A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5
X1 a_11_22# A_N Y VGND sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
X0 Y_N VBN a_11_22# VGND sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
X3 Y_N VBP VPWR Y_N sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends
.end
