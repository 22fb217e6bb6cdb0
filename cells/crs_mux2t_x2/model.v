// crs_mux2t_x2: the model of crs_mux2t_x1 (same function, more current).
`CRS_SAME_AS(crs_mux2t_x1)
