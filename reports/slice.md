# Substitution slices (tiler/, `make slice`): measured

Each row: `make slice TABLE=tests/cases/slice/<name>.tbl`, Magic-extracted macro (parasitic C) on its
own crs_bias cells, only I_REF ideal, 0.5 V, 25 C, 5 fF on every Y rail (tiler/bench.py). Supply:
the macro's VPWR current plus I_REF, static, mean over the 16 inputs; spread: (max - min) / mean
over the 16 inputs; delay: worst X -> Y over every measured transition; sign-off time: the wall
time of the build and every check where the slices were built (in `make test` they share the
machine with the rest of the suite; one slice alone on 2 cores: README, Run times).

| slice | table | area (um2) | DRC Magic / KLayout | LVS | supply tt / ss (uA) | spread tt / ss | min swing tt / ss (V) | worst X->Y tt / ss (ns) | sign-off time (s) |
|---|---|---|---|---|---|---|---|---|---|
| present | C56B90AD3EF84712 | 34713 | 0 / 0 | match | 47.32 / 47.73 | 0.061 % / 0.153 % | 0.212 / 0.226 | 575 / 712 | 267 |
| gift | 1A4C6F392DB7508E | 34713 | 0 / 0 | match | 47.32 / 47.73 | 0.061 % / 0.156 % | 0.212 / 0.226 | 565 / 700 | 272 |
| prince | BF32AC916780E5D4 | 34713 | 0 / 0 | match | 47.33 / 47.76 | 0.062 % / 0.157 % | 0.212 / 0.226 | 556 / 676 | 247 |
| identity | 0123456789ABCDEF | 34713 | 0 / 0 | match | 47.34 / 47.79 | 0.049 % / 0.118 % | 0.212 / 0.226 | 562 / 690 | 235 |
| constant | AAAAAAAAAAAAAAAA | 34713 | 0 / 0 | match | 47.35 / 47.83 | 0.050 % / 0.120 % | 0.215 / 0.232 | - / - | 324 |
| affine | 3A18F6D4B2907E5C | 34713 | 0 / 0 | match | 47.33 / 47.77 | 0.061 % / 0.154 % | 0.212 / 0.227 | 562 / 696 | 451 |

Every slice: 398.82 x 87.04 um, 5 crs_bias, 81 crs_buf_x1, 4 crs_c2d, 60 crs_mux2tt_x1, I_REF 1500 nA; 294 nets on met3/met4. The structure is the same for every table (tests/test_slice_netlist.py): only the level-0 legs' ties differ.

![present: floorplan (cells by kind, rows by tree node) and met3/met4 wiring](slice.png)
