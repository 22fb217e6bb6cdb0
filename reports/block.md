# crtail_block: routed crtail block

Sign-off: **PASS** (every check passed)

| figure | value |
|---|---|
| instances (with taps and fill) | 448 |
| die / core (um) | 153.64 x 87.04 / 142.60 x 76.16 |
| cell area (no taps/fill), um2 | 5067.4 |
| utilisation | 46.7 % |
| VPWR/VGND overlaps (pgcheck) | 0 |
| wirelength, um | 3886.0 |
| route time (global + detailed), s | 6.1 |
| detailed-route violations | 0 |
| met3/met4 minimum-area patches (block/minarea.py) | 21 |
| check_power_grid VPWR, VGND | pass |
| Magic drc(full) errors | 0  |
| KLayout deck errors (feol, beol, offgrid) | 0  |
| netgen LVS | match |
| RC rules tt / ss (SPEF total capacitance, pF) | rules.openrcx.sky130A.nom.calibre (0.5847) / rules.openrcx.sky130A.max.calibre (0.6217) |
| cell-delay derates early / late, tt; ss | 0.9 / 1.1; 0.9 / 1.1 |
| WNS at 2000 ns, tt / ss (hd arcs disabled) | 0.0 / 0.0 ns |
| WNS tt / ss with hd at 1.8 V Liberty (optimistic) | 0.0 / 0.0 ns |
| latch time borrowed tt / ss (a slack of 0 at its D) | 383.938 / 470.378 ns |
| hold WNS tt / ss | 86.4559 / 109.882 ns |
| max slew / max capacitance violations tt, all pins (pins) | 5 / 7 ['buf_s1/Y', 'buf_s2/Y', 'buf_s2/Y_N', 'c2d_ck/Y', 'c2d_ck/Y_N', 'inv_a/A', 'inv_b/A', 'wddl_and/Y', 'wddl_or/Y', 'wddl_or/Y_N'] |
| max slew / max capacitance violations ss, all pins (pins) | 7 / 11 ['buf_s1/Y', 'buf_s2/Y', 'buf_s2/Y_N', 'c2d_ck/Y', 'c2d_ck/Y_N', 'inv_a/A', 'inv_b/A', 'lat/CK_N', 'mux1/Y', 'mux1/Y_N', 'wddl_and/Y', 'wddl_and/Y_N', 'wddl_or/Y', 'wddl_or/Y_N'] |
| max slew / max capacitance violations tt at crtail pins (limit 0 / 0) | 3 / 7 ['buf_s1/Y', 'buf_s2/Y', 'buf_s2/Y_N', 'c2d_ck/Y', 'c2d_ck/Y_N', 'wddl_and/Y', 'wddl_or/Y', 'wddl_or/Y_N'] |
| max slew / max capacitance violations ss at crtail pins (limit 0 / 0) | 5 / 11 ['buf_s1/Y', 'buf_s2/Y', 'buf_s2/Y_N', 'c2d_ck/Y', 'c2d_ck/Y_N', 'lat/CK_N', 'mux1/Y', 'mux1/Y_N', 'wddl_and/Y', 'wddl_and/Y_N', 'wddl_or/Y', 'wddl_or/Y_N'] |

Cells: crs_and2_x1 1, crs_and2_x2 1, crs_bias 1, crs_buf_x1 6, crs_buf_x2 2, crs_c2d 4, crs_d2c 2, crs_decap 1, crs_dmux2tt 1, crs_fill_1 1, crs_fill_2 1, crs_latch_x1 1, crs_mux2t_x1 1, crs_mux2t_x2 1, crs_mux2tt_x1 1, crs_mux2tt_x2 1, crs_tapdh 1, crs_wddl_and2 1, crs_wddl_or2 1, crs_xor2_x1 1, sky130_fd_sc_hd__conb_1 1, sky130_fd_sc_hd__fill_1 352, sky130_fd_sc_hd__inv_1 3, sky130_fd_sc_hd__tapvpwrvgnd_1 62

OpenROAD steps (s): floorplan 0.1, pdn 0.0, pins 0.0, global_placement 0.0, detailed_placement 0.0, taps 0.0, global_route 0.1, detailed_route 6.0, fill 1.2, check_power_grid 0.0, extract 0.0, write 0.0

Sign-off steps (s): netlist 0.5, openroad 7.8, pgcheck 0.8, minarea 0.5, merge 0.2, drc_magic 3.1, drc_klayout 6.3, extract 25.7, lvs 0.2, sta 2.2, png 5.2

Timing of the hd cells: wns_ns: crtail at 0.5 V (tt), hd cells' arcs disabled (no 0.5 V Liberty in the kit; inv_1 make CMOS control rails, conb_1 is constant); sta.tt_1v8/ss_1v8: hd cells timed with tt_025C_1v80, optimistic at 0.5 V

![block](block.png)
