# Sizer tables

`cells.csv` (one row a cell: pins in CDL order, stated swing, reference tail
current I_SS, supply) and `devices.csv` (one row a device: terminals, model,
W per finger, L, fingers nf, multiplier m) are the only source of device sizes.
`netlist/cdl.py` writes each cell's CDL from them; layout scripts read W, L, nf
and m from them and nothing else.

## crs_buf_x1 (issue 2): how the sizes were chosen

Pre-layout ngspice sweeps (27 C, 0.5 V, the bench of `verify/pexsim.py`:
VBN from I_SS into a copy of the tail, VBP from a replica half-circuit held at
VDD - 0.2 V by an ideal amplifier), then checked on the extracted cell
(reports/signoff.md).

| device | model | W/finger | L | nf x m | role |
|---|---|---|---|---|---|
| MT | nfet_01v8_lvt | 1.4 | 1.0 | 4 x 1 | tail, gate VBN |
| MA, MB | nfet_01v8_lvt | 2.0 | 0.35 | 4 x 1 | pair, gates A / A_N |
| MPY, MPN | pfet_01v8 (bulk on drain) | 1.0 | 0.15 | 6 x 2 | loads, gate VBP |

Findings that set them:
- I_SS = 0.3 uA, not 1 uA. Every device scales with I_SS; the loads dominate
  (pfet_01v8 at |Vgs| <= 0.5 V gives ~25 nA per um at VBP >= 0 V at ss), so
  1 uA would need ~40 um of load width per output and a cell of ~50 um.
  ../shared/FEASIBILITY.md gives 0.3-1 uA as the working range (mismatch still
  passes at 0.1 uA); delay gains little above 0.3 uA (pre-layout 16 ns at
  0.3 uA vs 13 ns at 1 uA into 5 fF). x2 cells carry 2 x I_SS.
- A replica of the whole half-circuit (load + on-pair device + tail) sets VBP,
  so the swing tracks the tail's real current: 0.199 V at tt and ss with a
  tail of L = 1. A load-only replica (fixed I_SS) needs a tail of L >= 3 to
  reach 0.18 V at ss, where the tail has only ~0.09 V across it.
- Loads: the fewest fingers that keep VBP >= 0 V at ss (12 um per output:
  VBP 0.036 V at ss, 0.096 V at tt, extracted).
- Pair: 8 um per side gives a differential gain at the crossing of 2.9 (tt) /
  2.4 (ss); 4 um gave 2.4 / 1.3 (too little at ss).

| sweep (pre-layout, I_SS 0.3 uA) | gain tt | gain ss |
|---|---|---|
| pair 4 x (1.0/0.35) | 2.35 | 1.31 |
| pair 6 x (1.0/0.35) | 2.59 | 1.74 |
| pair 8 x (1.0/0.35) | 2.76 | 2.10 |
| pair 4 x (2.0/0.35), tail 4 x (1.4/1) (chosen) | 2.89 | 2.40 |
| pair 4 x (2.0/0.5), tail 4 x (1.4/1) | 2.96 | 2.52 |

## crs_wddl_and2, crs_wddl_or2 (issue 4): the CMOS WDDL rival

Static CMOS gates (NAND2/NOR2 + inverter per rail, layout/wddl.py), 0.5 V, one
finger each, L = 0.15 um (minimum):

| device | model | W | why |
|---|---|---|---|
| nfets | nfet_01v8_lvt | 0.42 | at 0.5 V the lvt nfet gives 146 nA/um (tt) / 36 nA/um (ss) at Vgs = Vds = 0.5 V, the regular nfet_01v8 only 24 / 8.6: the lvt device carries a two-high NAND stack at about the pull-up's strength; same flavour as the MCML cells, so the comparison is of circuit style |
| pfets | pfet_01v8 | 0.70 | 51 nA/um (tt) / 19 nA/um (ss); the widest p strip that fits the row under the VPWR li strip with the poly-contact gap (licon.9 to p diffusion) above the n strip |

Off currents at 0.5 V: nfet_01v8_lvt 1.1 pA/um, pfet_01v8 11 pA/um (tt). Pre-layout,
5 fF: evaluation 94 ns (tt), 435 ns (ss) with W_p = 0.75; extracted figures are in
lib/datasheet/crs_wddl_*.md.
