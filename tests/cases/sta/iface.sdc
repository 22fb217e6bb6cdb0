# Constraints for iface.v (tests/test_liberty.py): ns, fF.
create_clock -name vclk -period 2000
set_input_delay 0 -clock vclk [get_ports A]
set_input_transition 30 [get_ports A]
set_output_delay 0 -clock vclk [get_ports Y]
set_load 10 [get_ports Y]
