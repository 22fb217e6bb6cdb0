// crs_buf_x2: the model of crs_buf_x1 (same function, more current).
`CRS_SAME_AS(crs_buf_x1)
