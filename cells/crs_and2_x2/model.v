// crs_and2_x2: the model of crs_and2_x1 (same function, more current).
`CRS_SAME_AS(crs_and2_x1)
