// crs_mux2tt_x2: the model of crs_mux2tt_x1 (same function, more current).
`CRS_SAME_AS(crs_mux2tt_x1)
