# Constraints for chain.v (tests/test_liberty.py): ns, fF (the Liberty units).
create_clock -name vclk -period 2000
set sig_in [get_ports {A A_N S S_N B B_N C C_N}]
set_input_delay 0 -clock vclk $sig_in
set_input_transition 30 $sig_in
set_output_delay 0 -clock vclk [get_ports {Y Y_N}]
set_load 10 [get_ports {Y Y_N}]
