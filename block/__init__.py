"""`make block`: a small routed block of every crtail leaf cell, placed and routed with OpenROAD.

netlist.py   the block's structural Verilog (every leaf cell at least once plus what the wiring needs,
             crs_bias count from the gates-per-bias rule, I_REF = the VBN net), floorplan size
flow.tcl     the OpenROAD flow: floorplan with crs_dh rows, PDN with the double-height-rows fix,
             placement, hd taps by a post-placement pass, routing, fill (+ taps), check_power_grid,
             extraction (one SPEF per corner: the kit's nominal / maximum RC rules), DEF/ODB/powered Verilog
pgcheck.py   (openroad -python) no VPWR shape overlaps a VGND shape or pin and vice versa
drcpins.py   (openroad -python) the cell pin nearest each detailed-route violation
minarea.py   (openroad -python) met3+ pieces the router leaves below the layer's minimum area: patches
merge.py     merged GDS: routed DEF + kit hd GDS + crtail cell GDS (KLayout, ORFS's def2stream way)
spice.py     the routed netlist (OpenROAD's powered Verilog) as SPICE for netgen
sta.tcl      OpenSTA on the routed block, each corner on its own SPEF (SDC values, derates: spec/crtail.toml)
signoff.py   the whole run (python -m block): staging folder, every step, report.json / report.md / PNG
"""
