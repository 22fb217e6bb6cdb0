# crs_dmux2tt

precharged triple-tail 2:1 mux (CK/CK_N: CMOS clock 0/VDD): CK = 0 precharges both output rails to VDD (clock devices steer both tails' current to VPWR; pfet equaliser across Y and Y_N); CK = 1 evaluates Y = S ? A : B.

| | |
|---|---|
| function | CK = 0 precharges Y and Y_N high, CK = 1 evaluates Y = S ? A : B. |
| pins | CK CK_N S S_N A A_N B B_N Y Y_N VBN VBP VPWR VGND |
| size | 71.76 x 5.44 um (156 sites of crs_dh), 390.4 um2 |
| supply | 0.5 V |
| I_SS (reference) | 300 nA |
| stated swing | >= 0.16 V differential, every input row, tt and ss (target 0.2 V single-ended) |

## Sign-off

| check | result |
|---|---|
| drc_magic | pass |
| drc_klayout | pass |
| lvs | pass |
| pex_sim | pass |
| xor | pass |

## Precharge and evaluation (extracted, 16 cycles of 600 ns, 5 fF per rail)

Limits: precharge >= VDD - 0.02 V on both rails, rails within 10 mV; evaluation >= the stated swing with the model's sign.

| corner | precharge worst (V) | rail mismatch (mV) | evaluation worst (V) | CK -> Y (ns) | charge per cycle (fC) | spread over data |
|---|---|---|---|---|---|---|
| tt | 0.489 | 3.9 | 0.181 | 11.7 .. 24.2 | 156.54 | 452.1 aC (0.289 %) |
| ss | 0.487 | 6.8 | 0.181 | 14.2 .. 30.0 | 151.34 | 509.0 aC (0.336 %) |

## Liberty characterisation (lib/crtail__tt/ss_025C_0v50.lib, lib/crtail_char.json)

Extracted netlist, 25 C, ideal input ramps (differential, or 0-VDD on single-rail pins); delay at the differential crossings (VDD/2 on single-rail pins), transition 20-80 % of the differential swing; load on each output rail. Point: 30 ns input transition, 10 fF (the specify blocks' delays), and 200 ns / 100 fF (table corner).

| corner | arc | when | delay rise / fall (ns) | transition rise / fall (ns) | at table corner: delay rise / fall (ns) | energy rise / fall (fJ) |
|---|---|---|---|---|---|---|
| tt | CK->Y (negative) | S=0, A=0, B=0 | 31.4 / 15.7 | 48.5 / 26.9 | 196.6 / 28.6 | -7.570 / 7.495 |
| tt | CK->Y_N (negative) | S=0, A=0, B=1 | 31.2 / 18.1 | 47.7 / 28.9 | 195.0 / 38.6 | -7.629 / 7.542 |
| tt | CK->Y (negative) | S=0, A=1, B=0 | 31.4 / 18.2 | 48.2 / 29.3 | 195.3 / 39.1 | -7.627 / 7.541 |
| tt | CK->Y_N (negative) | S=0, A=1, B=1 | 31.2 / 15.5 | 48.0 / 26.6 | 196.4 / 28.2 | -7.572 / 7.496 |
| tt | CK->Y (negative) | S=1, A=0, B=0 | 31.7 / 16.2 | 48.7 / 27.6 | 197.1 / 29.5 | -7.624 / 7.552 |
| tt | CK->Y (negative) | S=1, A=0, B=1 | 31.7 / 18.9 | 48.5 / 30.5 | 195.9 / 40.1 | -7.681 / 7.597 |
| tt | CK->Y_N (negative) | S=1, A=1, B=0 | 31.6 / 18.9 | 48.0 / 30.3 | 195.7 / 40.0 | -7.683 / 7.599 |
| tt | CK->Y_N (negative) | S=1, A=1, B=1 | 31.5 / 16.1 | 48.3 / 27.4 | 197.0 / 29.3 | -7.626 / 7.554 |
| tt | S->Y (negative) | CK=1, A=0, B=1 | 50.9 / 51.8 | 83.5 / 80.1 | 203.3 / 148.2 | -0.091 / 0.062 |
| tt | S->Y_N (positive) | CK=1, A=0, B=1 | 49.8 / 50.2 | 82.7 / 78.5 | 202.2 / 147.0 | -0.091 / 0.062 |
| tt | S->Y (positive) | CK=1, A=1, B=0 | 50.5 / 51.3 | 83.5 / 80.3 | 203.0 / 147.8 | 0.064 / -0.092 |
| tt | S->Y_N (negative) | CK=1, A=1, B=0 | 50.8 / 51.7 | 82.8 / 79.7 | 203.2 / 148.2 | 0.064 / -0.092 |
| tt | A->Y (positive) | CK=1, S=1, B=0 | 36.0 / 35.8 | 84.2 / 41.6 | 128.0 / 158.8 | -0.084 / -0.206 |
| tt | A->Y_N (negative) | CK=1, S=1, B=0 | 31.5 / 36.3 | 71.2 / 44.5 | 111.6 / 165.5 | -0.084 / -0.206 |
| tt | A->Y (positive) | CK=1, S=1, B=1 | 31.9 / 36.5 | 71.8 / 45.1 | 111.9 / 165.7 | -0.201 / -0.089 |
| tt | A->Y_N (negative) | CK=1, S=1, B=1 | 35.6 / 35.6 | 83.4 / 41.0 | 127.6 / 158.6 | -0.201 / -0.089 |
| tt | B->Y (positive) | CK=1, S=0, A=0 | 36.1 / 35.9 | 84.0 / 42.0 | 128.1 / 159.1 | -0.089 / -0.201 |
| tt | B->Y_N (negative) | CK=1, S=0, A=0 | 31.6 / 36.2 | 71.0 / 44.1 | 111.8 / 165.6 | -0.089 / -0.201 |
| tt | B->Y (positive) | CK=1, S=0, A=1 | 31.9 / 36.6 | 71.7 / 45.6 | 112.1 / 166.0 | -0.206 / -0.084 |
| tt | B->Y_N (negative) | CK=1, S=0, A=1 | 35.7 / 35.6 | 83.2 / 40.8 | 127.7 / 158.7 | -0.206 / -0.084 |
| ss | CK->Y (negative) | S=0, A=0, B=0 | 38.5 / 18.4 | 61.2 / 31.3 | 227.0 / 36.4 | -7.037 / 6.936 |
| ss | CK->Y_N (negative) | S=0, A=0, B=1 | 38.0 / 21.1 | 58.6 / 35.0 | 222.3 / 47.9 | -7.116 / 6.992 |
| ss | CK->Y (negative) | S=0, A=1, B=0 | 38.2 / 21.3 | 59.2 / 35.7 | 222.6 / 48.4 | -7.113 / 6.992 |
| ss | CK->Y_N (negative) | S=0, A=1, B=1 | 38.2 / 18.2 | 60.6 / 30.8 | 226.7 / 35.9 | -7.040 / 6.936 |
| ss | CK->Y (negative) | S=1, A=0, B=0 | 38.9 / 18.9 | 61.5 / 32.3 | 227.6 / 37.2 | -7.089 / 6.997 |
| ss | CK->Y (negative) | S=1, A=0, B=1 | 38.7 / 22.1 | 59.5 / 37.4 | 223.3 / 49.5 | -7.165 / 7.052 |
| ss | CK->Y_N (negative) | S=1, A=1, B=0 | 38.5 / 22.0 | 59.0 / 37.1 | 223.1 / 49.4 | -7.167 / 7.053 |
| ss | CK->Y_N (negative) | S=1, A=1, B=1 | 38.7 / 18.8 | 61.0 / 32.0 | 227.4 / 37.0 | -7.091 / 6.999 |
| ss | S->Y (negative) | CK=1, A=0, B=1 | 54.4 / 58.7 | 87.1 / 90.5 | 213.5 / 160.9 | -0.043 / 0.109 |
| ss | S->Y_N (positive) | CK=1, A=0, B=1 | 53.3 / 57.1 | 86.2 / 88.8 | 212.2 / 159.5 | -0.043 / 0.109 |
| ss | S->Y (positive) | CK=1, A=1, B=0 | 54.1 / 58.2 | 87.1 / 90.8 | 213.1 / 160.5 | 0.112 / -0.041 |
| ss | S->Y_N (negative) | CK=1, A=1, B=0 | 54.3 / 58.6 | 86.3 / 89.9 | 213.3 / 160.8 | 0.112 / -0.041 |
| ss | A->Y (positive) | CK=1, S=1, B=0 | 38.6 / 40.4 | 87.9 / 51.4 | 125.5 / 183.1 | -0.200 / -0.359 |
| ss | A->Y_N (negative) | CK=1, S=1, B=0 | 33.5 / 40.9 | 73.5 / 55.2 | 106.8 / 191.9 | -0.200 / -0.359 |
| ss | A->Y (positive) | CK=1, S=1, B=1 | 33.8 / 41.2 | 74.2 / 55.9 | 107.1 / 192.2 | -0.353 / -0.205 |
| ss | A->Y_N (negative) | CK=1, S=1, B=1 | 38.1 / 40.1 | 87.0 / 50.6 | 125.1 / 182.7 | -0.353 / -0.205 |
| ss | B->Y (positive) | CK=1, S=0, A=0 | 38.6 / 40.5 | 87.7 / 51.9 | 125.6 / 183.5 | -0.207 / -0.352 |
| ss | B->Y_N (negative) | CK=1, S=0, A=0 | 33.5 / 40.9 | 73.4 / 54.7 | 106.9 / 192.1 | -0.207 / -0.352 |
| ss | B->Y (positive) | CK=1, S=0, A=1 | 33.9 / 41.3 | 74.1 / 56.5 | 107.2 / 192.7 | -0.360 / -0.199 |
| ss | B->Y_N (negative) | CK=1, S=0, A=1 | 38.2 / 40.0 | 86.8 / 50.3 | 125.2 / 183.0 | -0.360 / -0.199 |

| corner | C CK (fF) | C CK_N (fF) | C S (fF) | C S_N (fF) | C A (fF) | C A_N (fF) | C B (fF) | C B_N (fF) | C VBN (fF) | C VBP (fF) | static power per state (nW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.45 | 104.90 | 51.32 | 51.42 | 9.74 | 9.77 | 9.78 | 9.78 | 40.94 | 30.49 | 132.8 / 132.8 / 132.8 / 132.8 / 132.8 / 132.8 / 132.8 / 132.8 / 127.9 / 128.0 / 128.0 / 127.9 / 127.9 / 128.0 / 128.0 / 127.9 |
| ss | 3.31 | 104.30 | 51.14 | 51.23 | 9.63 | 9.66 | 9.67 | 9.67 | 42.48 | 30.55 | 129.5 / 129.5 / 129.5 / 129.5 / 129.5 / 129.5 / 129.5 / 129.5 / 122.6 / 122.6 / 122.6 / 122.6 / 122.6 / 122.6 / 122.6 / 122.6 |

Static power: MCML draws its tail current in every state (VPWR x the cell's DC supply current; bias generator not included). Input C: large-signal (charge per input step: 0.2 V MCML, VDD CMOS), mean of rise and fall; VBN/VBP small-signal.

Generated by verify/datasheet.py from build/reports; regenerate with `make`.
