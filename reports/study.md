# Current-signature study: table C56B90AD3EF84712 (present)

Written by `make study` (study/) from build/study/<name>/study.json. Each circuit is the same four
16:1 trees; one ngspice session per circuit and corner walks all 256 ordered input pairs x -> y
(a de Bruijn sequence, x -> x included) at the circuit's own operating period (cycle, at most twice
its worst input-to-output delay, checked in the run). E: VDD x supply charge over one cycle; NED =
(E_max - E_min) / E_max; NSD = std(E) / mean(E); dyn: E minus the static floor (VDD x the settled
current x cycle). TVLA: fixed (the transition furthest from the mean energy) vs random, 50
samples a cycle (bin means), Gaussian noise of 1 % of the circuit's mean supply current, up to
20,000 traces per class; max |t| and the traces at which |t| first exceeds 4.5.

| circuit | corner | cycle | worst delay | E mean | NED | NSD | dyn mean | dyn NSD | TVLA max abs t | traces to 4.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| crtail slice (MCML, 0.5 V) | tt | 1160 ns | 584.3 ns | 2.72e-11 J | 0.02602 | 0.006714 | -2.55e-13 J | 0.715 | 270 | 10 |
| crtail slice (MCML, 0.5 V) | ss | 1430 ns | 729.4 ns | 3.36e-11 J | 0.03779 | 0.009709 | -4.98e-13 J | 0.656 | 295 | 10 |
| sky130_fd_sc_hd__mux2_1 trees, 0.5 V | tt | 2.2e+04 ns | 1.21e+04 ns | 3.11e-14 J | 0.9711 | 0.554 | 2.93e-14 J | 0.588 | 308 | 10 |
| sky130_fd_sc_hd__mux2_1 trees, 0.5 V | ss | 1.5e+05 ns | 1.337e+05 ns | 3.94e-14 J | 0.8254 | 0.4114 | 2.78e-14 J | 0.584 | 246 | 10 |
| sky130_fd_sc_hd__mux2_1 trees, 1.8 V | tt | 1.8 ns | 0.9041 ns | 5.3e-13 J | 1 | 0.5915 | 5.3e-13 J | 0.592 | 243 | 20 |
| sky130_fd_sc_hd__mux2_1 trees, 1.8 V | ss | 2.2 ns | 1.182 ns | 5.13e-13 J | 1 | 0.5908 | 5.13e-13 J | 0.591 | 243 | 10 |
| WDDL trees (crs_wddl_and2/or2), 0.5 V | tt | 3200 ns | 1561 ns | 3.58e-13 J | 0.01713 | 0.003747 | 2.93e-13 J | 0.00457 | 238 | 10 |
| WDDL trees (crs_wddl_and2/or2), 0.5 V | ss | 1.6e+04 ns | 6621 ns | 3.57e-13 J | 0.02449 | 0.006526 | 3.53e-13 J | 0.0066 | 439 | 10 |

crtail over each other circuit (below 1: crtail's figure is lower):

| against | NED ratio | NSD ratio |
|---|---|---|
| mux2_1_0v50/tt | 0.0268 | 0.0121 |
| mux2_1_0v50/ss | 0.0458 | 0.0236 |
| mux2_1_1v80/tt | 0.026 | 0.0113 |
| mux2_1_1v80/ss | 0.0378 | 0.0164 |
| wddl/tt | 1.52 | 1.79 |
| wddl/ss | 1.54 | 1.49 |

Mismatch (crtail, tt_mm, 30 samples, distinct draws 30, over the 16-transition Gray walk at the tt period 1160 ns): NED median 0.01658, worst 0.02166; NSD median 0.005448, worst 0.007056; outputs right in every sample: True.

Delay model, equation 26 (Low-Voltage MOS Current Mode Logic Multiplexer, Sec. 3), fitted to the extracted crs_mux2tt_x1 at tt: a = 4.217e-10, b = 4.274e-22, c = 2.161e-14; error max 28.9 %, RMS 12.6 % (details in study.json).

```
eq. 26 for crs_mux2tt_x1 (tt, 25 C): 30 points, 15.4 s
fitted: a = 4.217e-10 F V^2/A, b = 4.274e-22 F A/V, c = 21.610 fF; error max 28.9 %, rms 12.6 %
  stderr a 7.6e-10, b 1.5e-21, c 4.5 fF; term shares {"a": [0.003, 0.117], "b": [0.001, 0.062], "c": [0.173, 0.938], "C_L": [0.0, 0.813]}
c-only fit: c = 23.494 fF, error max 29.6 %, rms 12.7 %
free C_L slope: k = 1.320 (delay factor 0.911), a = 4.56e-10, b = 4.39e-22, c = 19.66 fF, error max 11.6 %, rms 3.3 %
extracted C touching Y (wiring, coupling): 3.94 fF
sizer model (paper form): a = 2.179e-09, b = 0, c = 10.911 fF; fixed cell: c = 14.996 fF
  model paper_form: error max 40.8 %, rms 25.6 %, mean -22.3 %
  model fixed_cell: error max 34.4 %, rms 28.2 %, mean -28.0 %
I_SS (nA) / C_L (fF) / V_SWING (V) / t_PD sim (ns) / fit (ns) / err
    103.4     0 0.349    50.24    54.53   +8.5 %
    103.4     5 0.349    65.72    66.17   +0.7 %
    103.4    10 0.349    80.88    77.82   -3.8 %
    103.4    50 0.349   198.44   170.99  -13.8 %
    103.4   100 0.349   342.83   287.45  -16.2 %
    155.6     0 0.352    33.51    36.12   +7.8 %
    155.6     5 0.352    43.83    43.94   +0.2 %
    155.6    10 0.352    54.09    51.75   -4.3 %
    155.6    50 0.352   133.48   114.28  -14.4 %
    155.6   100 0.352   231.08   192.44  -16.7 %
    208.1     0 0.355    25.16    27.13   +7.8 %
    208.1     5 0.355    33.01    33.02   +0.0 %
    208.1    10 0.355    40.73    38.90   -4.5 %
    208.1    50 0.355   100.83    86.01  -14.7 %
    208.1   100 0.355   174.81   144.89  -17.1 %
    315.1     0 0.361    16.86    18.26   +8.3 %
    315.1     5 0.361    22.10    22.20   +0.5 %
    315.1    10 0.361    27.32    26.15   -4.3 %
    315.1    50 0.361    68.04    57.74  -15.1 %
    315.1   100 0.361   118.25    97.21  -17.8 %
    662.2     0 0.383     8.58     9.48  +10.5 %
    662.2     5 0.383    11.28    11.48   +1.7 %
    662.2    10 0.383    13.98    13.47   -3.6 %
    662.2    50 0.383    35.45    29.43  -17.0 %
    662.2   100 0.383    62.12    49.38  -20.5 %
   1264.2     0 0.429     5.19     5.78  +11.2 %
   1264.2     5 0.429     6.92     6.95   +0.4 %
   1264.2    10 0.429     8.68     8.12   -6.4 %
   1264.2    50 0.429    23.04    17.50  -24.1 %
   1264.2   100 0.429    41.09    29.22  -28.9 %
C_L 5fF: fit {"v_swing_v": 0.3716181854188274, "cl_f": 5e-15, "t_pd_asymptote_s": 7.83033003152712e-10, "i_ss_hs_a": 8.719734730262815e-06, "t_pd_min_s": 1.566066006305424e-09, "i_ss_pdp_a": 2.2804679445031426e-07, "pdp_min_j": 3.590153160339189e-15, "t_pd_at_i_ss_hs_s": 1.5660660063054244e-09} []
   sim: min PDP 3.398 fJ at I_SS 103 nA (edge: True); t_PD at largest I_SS 6.92 ns
C_L 50fF: fit {"v_swing_v": 0.3716156955965851, "cl_f": 5e-14, "t_pd_asymptote_s": 7.830382494676842e-10, "i_ss_hs_a": 2.3451636022887636e-05, "t_pd_min_s": 1.5660764989353685e-09, "i_ss_pdp_a": 2.280445026019104e-07, "pdp_min_j": 9.359463378836998e-15, "t_pd_at_i_ss_hs_s": 1.5660764989353683e-09} []
   sim: min PDP 10.260 fJ at I_SS 103 nA (edge: True); t_PD at largest I_SS 23.04 ns
```

Kit comparison (the same table, yosys/abc into sky130_fd_sc_hd):

Kit: 17 cells (1 sky130_fd_sc_hd__a211o_1, 1 sky130_fd_sc_hd__a21oi_1, 1 sky130_fd_sc_hd__a22o_1, 1 sky130_fd_sc_hd__a31oi_1, 1 sky130_fd_sc_hd__and2_0, 1 sky130_fd_sc_hd__nand2_1, 1 sky130_fd_sc_hd__nand2b_1, 2 sky130_fd_sc_hd__nor2_1, 2 sky130_fd_sc_hd__nor2b_1, 2 sky130_fd_sc_hd__o21ai_0, 1 sky130_fd_sc_hd__or3_1, 2 sky130_fd_sc_hd__xnor2_1, 1 sky130_fd_sc_hd__xor2_1), 107.6 um2; crtail slice 34713 um2 (323x).

| figure | kit, 1.8 V (OpenSTA) | kit, 0.5 V (ngspice) | crtail slice, 0.5 V | slice / kit at 0.5 V |
|---|---|---|---|---|
| worst X -> Y delay, tt | 0.647 ns (sky130_fd_sc_hd__tt_025C_1v80.lib) | 8.76e+03 ns | 575 ns | 0.0657 |
| energy per evaluation, tt | 2.08e-13 J | 5.5e-15 J | 1.36e-11 J | 2.48e+03 |
| worst X -> Y delay, ss | 1.4 ns (sky130_fd_sc_hd__ss_100C_1v60.lib) | 5.55e+04 ns | 712 ns | 0.0128 |
| energy per evaluation, ss | 1.68e-13 J | 5.77e-15 J | 1.7e-11 J | 2.94e+03 |

Kit energy per evaluation at 0.5 V: mean over the 16 Gray windows of (VDD x supply charge - leakage floor x window) + VDD x leakage floor x worst delay; slice: slice supply_mean_a (incl. I_REF) x 0.5 V x its worst_delay_ns.

The paper's figures (0.18 um, 1.8 V; compared only, never a pass limit): triple-tail mux delay 224 ps
(high-speed design, 112 uA), PDP 19 fJ (power-efficient, 4.5 uA); delay varies 1.89x over corners
(Tab. 5) and ~1.2 %/C (Tab. 6).

![supply current of the three circuits](study.png)
