# Constraints for iface.v (tests/test_liberty.py): ns, fF.
# Values: spec/crtail.toml [timing.sdc.iface]; derates [timing.derate.tt] and [timing.derate.ss]
# (one file for both corners: their derates are equal); tests/test_spec.py compares them.
create_clock -name vclk -period 2000
set_input_delay 0 -clock vclk [get_ports A]
set_input_transition 30 [get_ports A]
set_output_delay 0 -clock vclk [get_ports Y]
set_load 10 [get_ports Y]
# on-chip variation of the crtail cell delays (net delays are not derated)
set_timing_derate -early -cell_delay 0.90
set_timing_derate -late -cell_delay 1.10
