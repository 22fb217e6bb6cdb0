# Place a buffer and a triple-tail mux on crs_dh double-height rows among hd rows.
# Paths come from the environment: PDK_ROOT, CRTAIL_LEF, NETLIST.
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
read_lef $::env(CRTAIL_LEF)
read_verilog $::env(NETLIST)
link_design top
initialize_floorplan -site unithd -additional_sites crs_dh -die_area {0 0 100 32.64} -core_area {5.52 5.44 94.3 27.2}
place_pins -hor_layers met3 -ver_layers met2 -random
global_placement -skip_io -density 0.5
detailed_placement
check_placement -verbose
foreach inst [[ord::get_db_block] getInsts] {
  set loc [$inst getLocation]
  puts "@@INST [[$inst getMaster] getName] [$inst getOrient] [lindex $loc 0] [lindex $loc 1]"
}
