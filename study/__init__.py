"""The current-signature study: the crtail slice against the same four 16:1 trees in
sky130_fd_sc_hd__mux2_1 and in WDDL, the delay model of equation 26, and the kit comparison.

Below flow/; imports the flow's folders before it (rules .. tiler)."""
