"""ngspice plumbing shared by every stage that simulates (sizer, verify, views, testbench).

The bottom of the flow: imports nothing of the project. run_ngspice (one thread per
session), the kit's combined model library, and SPICE netlist reading (ports, bodies).
"""
from spice.run import SPICEINIT, abort_line, run_ngspice
from spice.netlist import NetlistError, kit_lib, merge_parallel_devices, subckt_lines, subckt_ports, parse_echo

__all__ = ["SPICEINIT", "abort_line", "run_ngspice", "NetlistError", "kit_lib", "merge_parallel_devices", "subckt_lines", "subckt_ports", "parse_echo"]
