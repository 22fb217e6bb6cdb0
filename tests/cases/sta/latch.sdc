# Constraints for latch.v (tests/test_liberty.py): ns, fF. The latch enable is a 1 MHz clock;
# its complement rail is the same clock inverted.
# Values: spec/crtail.toml [timing.sdc.latch]; derates [timing.derate.tt] and [timing.derate.ss]
# (one file for both corners: their derates are equal); tests/test_spec.py compares them.
create_clock -name ck -period 1000 [get_ports CK]
create_clock -name ck_n -period 1000 -waveform {500 1000} [get_ports CK_N]
set_clock_groups -physically_exclusive -group ck -group ck_n
set_clock_transition 30 [all_clocks]
set sig_in [get_ports {A A_N C C_N}]
set_input_delay 0 -clock ck $sig_in
set_input_transition 30 $sig_in
set_output_delay 0 -clock ck [get_ports {Y Y_N}]
set_load 10 [get_ports {Y Y_N}]
# on-chip variation of the crtail cell delays (net delays are not derated)
set_timing_derate -early -cell_delay 0.90
set_timing_derate -late -cell_delay 1.10
