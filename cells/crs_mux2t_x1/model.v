// crs_mux2t_x1: series-gated 2:1 mux, the model of crs_mux2tt_x1 (same function).
`CRS_SAME_AS(crs_mux2tt_x1)
