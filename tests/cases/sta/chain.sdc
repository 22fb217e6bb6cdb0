# Constraints for chain.v (tests/test_liberty.py): ns, fF (the Liberty units).
# Values: spec/crtail.toml [timing.sdc.chain]; derates [timing.derate.tt] and [timing.derate.ss]
# (one file for both corners: their derates are equal); tests/test_spec.py compares them.
create_clock -name vclk -period 2000
set sig_in [get_ports {A A_N S S_N B B_N C C_N}]
set_input_delay 0 -clock vclk $sig_in
set_input_transition 30 $sig_in
set_output_delay 0 -clock vclk [get_ports {Y Y_N}]
set_load 10 [get_ports {Y Y_N}]
# on-chip variation of the crtail cell delays (net delays are not derated)
set_timing_derate -early -cell_delay 0.90
set_timing_derate -late -cell_delay 1.10
