"""The orchestration behind `make`: the top of the flow (rules -> sizer -> netlist -> layout ->
cells -> testbench -> verify -> views -> flow).

    python -m flow [CELL ...] [--jobs N] [--build build]

flow.make signs every cell off in parallel (verify.signoff.signoff_cell per cell, a progress
line per check from the worker processes: flow.progress), prints the summary table and, on a
full run, rewrites reports/signoff.md and the views: LEF, Liberty (characterisation of the
cells whose extracted netlist or bias changed), Verilog, datasheets.
"""
