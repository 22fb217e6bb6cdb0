# OpenSTA on the routed block (run by block/signoff.py as `sta -no_init -exit block/sta.tcl`).
# Environment (block/signoff.py sta_env; every number from spec/crtail.toml):
#   CRTAIL_LIB (crtail Liberty of the corner, 0.5 V), HD_LIB (the kit's hd Liberty: 1.8 V, none exists
#   at 0.5 V), NETLIST, TOP, SPEF (the corner's own extraction: block_tt.spef on the nominal RC rules,
#   block_ss.spef on the maximum RC rules, [timing.rc]), HD_MODE, and the SDC values of
#   [timing.sdc.block]: PERIOD_NS, CLOCK_TRANSITION_NS, INPUT_DELAY_NS, OUTPUT_DELAY_NS,
#   INPUT_TRANSITION_NS, LOAD_FF; the corner's cell-delay derates [timing.derate.<corner>]:
#   DERATE_EARLY, DERATE_LATE (net delays are not derated: the ss SPEF is the maximum-RC one).
# HD_MODE:
#   exclude  the hd cells' arcs are disabled (set_disable_timing): the inverters make CMOS control
#            rails (the dmux's CK_N, the WDDL cells' false rails) and conb_1 is a constant; the kit
#            has no 0.5 V timing for them, so their paths are untimed and the figure is crtail's alone
#   1v8      the hd cells timed with the 1.8 V Liberty: optimistic at 0.5 V, reported as such
# Clock ck (propagated): the latch's enable (through crs_c2d) and the dmux's precharge clock. The latch
# is transparent while CK = 1: a path into D may borrow time (slack 0 with "time borrowed").
# Units: ns and fF (the crtail Liberty, read first).
read_liberty $::env(CRTAIL_LIB)
read_liberty $::env(HD_LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)
create_clock -name ck -period $::env(PERIOD_NS) [get_ports ck]
set_clock_transition $::env(CLOCK_TRANSITION_NS) [all_clocks]
set_propagated_clock [all_clocks]
set data_in [get_ports {a b s}]
set_input_delay $::env(INPUT_DELAY_NS) -clock ck $data_in
set_input_transition $::env(INPUT_TRANSITION_NS) $data_in
set_output_delay $::env(OUTPUT_DELAY_NS) -clock ck [all_outputs]
set_load $::env(LOAD_FF) [all_outputs]
set_timing_derate -early -cell_delay $::env(DERATE_EARLY)
set_timing_derate -late -cell_delay $::env(DERATE_LATE)
if {$::env(HD_MODE) eq "exclude"} {
  foreach inst [get_cells *] {
    if {[string match sky130_fd_sc_hd__* [get_property [get_lib_cells -of_objects $inst] name]]} {
      set_disable_timing $inst
      puts "@@DISABLED [get_full_name $inst]"
    }
  }
}
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
puts "@@DRV_BEGIN"
report_check_types -max_slew -max_capacitance -violators
puts "@@DRV_END"
puts "@@WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "@@WNS_MIN [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "@@TNS [sta::format_time [sta::total_negative_slack_cmd max] 4]"
check_setup -verbose
