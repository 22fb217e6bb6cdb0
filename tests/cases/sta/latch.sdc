# Constraints for latch.v (tests/test_liberty.py): ns, fF. The latch enable is a 1 MHz clock;
# its complement rail is the same clock inverted.
create_clock -name ck -period 1000 [get_ports CK]
create_clock -name ck_n -period 1000 -waveform {500 1000} [get_ports CK_N]
set_clock_groups -physically_exclusive -group ck -group ck_n
set_clock_transition 30 [all_clocks]
set sig_in [get_ports {A A_N C C_N}]
set_input_delay 0 -clock ck $sig_in
set_input_transition 30 $sig_in
set_output_delay 0 -clock ck [get_ports {Y Y_N}]
set_load 10 [get_ports {Y Y_N}]
