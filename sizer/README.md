# Sizer tables

`cells.csv` (one row a cell: pins in CDL order, reference tail current I_SS,
supply, pin directions; a cell's stated swing and minimum supply are the
specification's, spec/crtail.toml `[cells.<cell>]`) and `devices.csv` (one row a device: terminals, model,
W per finger, L, fingers nf, multiplier m) are the only source of device sizes.
`netlist/cdl.py` writes each cell's CDL from them; layout scripts read W, L, nf
and m from them and nothing else.

`cells.csv`'s `directions` column is the library's one statement of pin directions
(`sizer.table.pin_table`): the pins a cell drives, `PIN:output` or `PIN:inout`; every
other pin is an input, VPWR / VGND inout (USE POWER / GROUND), VBN / VBP USE ANALOG,
the rest USE SIGNAL. The LEF, the Liberty and the Verilog models all take their
directions from it (crs_bias: `VBN:inout VBP:output`, the reference current I_REF
enters on VBN; every other cell's VBN / VBP are bias inputs).

## crs_buf_x1: how the sizes were chosen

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
  Pre-layout measurements (bulk-on-drain loads, replica VBP, ideal bias) put the
  working range at 0.3-1 uA per gate: below ~100 nA mismatch wins (at 100 nA the
  worst tt_mm margin of 30 samples is 91 mV, at 10 nA samples fail), above ~1 uA no
  speed is gained because the devices' capacitance grows with I_SS; delay gains
  little above 0.3 uA (pre-layout 16 ns at 0.3 uA vs 13 ns at 1 uA into 5 fF). x2 cells carry 2 x I_SS.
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

## crs_wddl_and2, crs_wddl_or2: the CMOS WDDL rival

Static CMOS gates (NAND2/NOR2 + inverter per rail, layout/wddl.py), 0.5 V, one
finger each, L = 0.15 um (minimum):

| device | model | W | why |
|---|---|---|---|
| nfets | nfet_01v8_lvt | 0.42 | at 0.5 V the lvt nfet gives 146 nA/um (tt) / 36 nA/um (ss) at Vgs = Vds = 0.5 V, the regular nfet_01v8 only 24 / 8.6: the lvt device carries a two-high NAND stack at about the pull-up's strength; same flavour as the MCML cells, so the comparison is of circuit style |
| pfets | pfet_01v8 | 0.70 | 51 nA/um (tt) / 19 nA/um (ss); the widest p strip that fits the row under the VPWR li strip with the poly-contact gap (licon.9 to p diffusion) above the n strip |

Off currents at 0.5 V: nfet_01v8_lvt 1.1 pA/um, pfet_01v8 11 pA/um (tt). Pre-layout,
5 fF: evaluation 94 ns (tt), 435 ns (ss) with W_p = 0.75; extracted figures are in
lib/datasheet/crs_wddl_*.md.

## One bias for every stack, constant current

Measured on the library's own bias (the Magic-extracted crs_bias fed by I_REF = 300 nA,
its tracks loaded by 31 more crs_buf_x1 gates: testbench/bias.py), extracted cells, 0.5 V.

**Rule: every device between a tail and its load has the reference pair's width per
ampere** (crs_buf_x1: 8 um per side for 300 nA, i.e. 26.7 um/uA of the current that device
carries), so one VBN serves 2-high and 3-high stacks alike (`tests/test_sizer_table.py`,
`test_stacked_devices_at_the_reference_pair_width`). The series-gated cells (mux2t, and2,
xor2) had their select and A/B devices at half that width (nf 2 of 2 um): those need more
V_GS at the same current, the tail is left less V_DS, and on the shared VBN its current
collapsed to 238 nA tt / 182 nA ss (crs_buf_x1: 298 / 295 nA), swing 0.157 V at ss against
a stated 0.18 V. At the reference width (nf 4 for x1, nf 8 for x2):

| xor2 devices (select, pair) | I tt / ss (nA) | swing tt / ss (V) |
|---|---|---|
| nf 2, nf 2 (before) | 238 / 182 | 0.181 / 0.157 |
| nf 4, nf 4 (chosen: the rule) | 278 / 248 | 0.203 / 0.202 |
| nf 8, nf 8 (twice the rule; pre-layout) | 299 / 296 | (twice the area) |

The 3-high cells still draw 7 % (tt) / 16 % (ss) less than crs_buf_x1 (the third device's
V_DS comes out of the tail's), well inside the stated swing; nf 8 would match the buffer's
current but doubles the lower row for no swing the datasheet asks for.

**crs_and2: both B branches the same stack.** B_N used to steer the tail through one device
(MS2) straight onto Y, a 2-high stack beside the B branch's 3-high one: the cell drew 53 nA
(tt) / 83 nA (ss) more with B = 0 (spread 15 % / 30 %). Now MS2 feeds a pair of its own,
MA3 (gate A) and MA4 (gate A_N), both drains on Y: the same stack as the A pair's, so the
tail, A and A_N see the same load whatever B is. Extracted: 278.45-278.49 nA tt (spread
0.015 %), 247.56-247.64 nA ss (0.032 %), swing >= 0.203 / 0.202 V.

**crs_c2d: a CMOS inverter, not an MCML half-circuit.** The old AB stage (an MCML
half-circuit of I_SS/2) drew its current only while A = 1: 298 vs 448 nA. Now a static
inverter (MIN nfet_01v8_lvt 2 x 0.84/0.15, MIP pfet_01v8 10 x 1.5/0.15) makes AB at full
CMOS swing, so the pair is fully steered in both states: 298.3 / 298.4 nA tt, 294.7 / 294.7
nA ss (spread 0.035 % / 0.005 %); the inverter adds only leakage (about 1 pA/um nfet,
11 pA/um pfet). MIP is wide because A falling is the slow edge: both pair gates are then
low (the pair off, TAIL at 0 V) until AB has risen to the pair's threshold, and at ss the
pfet gives ~19 nA/um. Extracted worst delay A -> Y at ss: 5 fF 91 ns with 6 um (over the
stated 80 ns), 74 ns with 12 um, 68 ns with 15 um (chosen); at tt 35 ns.

**crs_d2c: a complementary twin.** A pair into a pfet mirror draws its tail current while
its output is high but only a starved fraction while the output is pulled low (the low
output leaves the tail no V_DS): 27 / 140 nA tt, 13 / 98 nA ss. The cell now has a second,
identical stage with A and A_N swapped (its output YB an internal net): one stage is
always high and the other low, so the supply current is I_high + I_low in both states:
166.9 nA tt, 110.4 nA ss, spread < 0.001 % (bound 5 %). Its layout is the first stage's
copied one stage width to the right, so both see the same parasitics.

## Triple-tail select width: the off pair's residual

The deselected pair of a triple-tail cell carries I_t/(1+N) (Low-Voltage MOS Current Mode Logic
Multiplexer, Sec. 3, eq. 5a; N = select width / pair width at equal L, which
`verify/mcml_bench.off_pair_residual` checks within 10 %). That current goes to the rail its own
input picks, so when A != B it lands on the *high* rail and lowers it; every MCML gate's supply
current follows its input high level (crs_and2 -19 %/20 mV at ss), so the mux's data leaks into the
next gate's current. Measured (extracted mux on testbench.bias, `python -m verify.mux_sim
--downstream MUX AND2`: a crs_and2_x1 whose A and B pairs are driven by two
crs_mux2tt_x1, S shared, 32 states; high-level range over both muxes and all states):

| option (x1) | width (um) | mux high-level range tt / ss (mV) | and2 spread tt / ss | mux swing min tt / ss (V) |
|---|---|---|---|---|
| N = 8 (select nf 16; before), extracted | 45.08 | 12.3 / 14.5 | 5.4 % / 14.2 % | 0.178 / 0.197 |
| **N = 16 (nf 32; chosen)**, extracted | 69.92 | 6.3 / 7.3 | 2.5 % / 6.8 % | 0.179 / 0.199 |
| N = 24 (nf 48), CDL | 94.76 | 4.3 / 4.9 | 1.6 % / 4.4 % | 0.176 / 0.197 |
| N = 32 (nf 64), CDL | 119.6 | 3.2 / 3.7 | 1.2 % / 3.3 % | 0.173 / 0.193 |
| N = 8 + compensation stacks (below), CDL | ~64 (est.) | 0.0 / 0.0 | 0.03 % / 0.03 % | 0.192 / 0.212 |

Other levers: pair L 0.25 or select L 1.0 halve the residual too (the short-channel V_T roll-up of the
lvt device), but N is then no longer the width (or W/L, the paper's "aspect ratio") ratio and the
eq. 5a check fails; select L 0.15 is worse (45 / 97 mV). Droop falls only as 1/(1+N), so no affordable N
brings the next gate under 1 %.

**Compensation (measured pre-layout, not adopted).** Per tail, a series device gated like that tail's
select device (MSAc: S_N, MSBc: S; nf 4) feeds a pair with the data gates swapped (MAc1: A -> Y,
MAc2: A_N -> Y_N, nf 4 each). It conducts only while its pair is deselected, and a 2-stack of two nf-4
devices carries what one nf-2 device does (weak inversion), so the swapped pair returns exactly the
deselected pair's residual to the other rail: both rails carry I_t/(1+N) in every state, the high
level is flat (0.0 mV at tt and ss) and a driven crs_and2 holds 0.03 %. It is not in the cell because
`off_pair_residual` sums every device gated by B/B_N (the compensation pair too) against I_t/(1+N):
the check needs redefining first (the deselected pair = the devices on the select device's node).

**crs_latch_x1**: the same residual, from the track pair in hold, lowered the hold device's gate
(spread 1.41 % tt / 3.17 % ss at N = 8, extracted). The select devices are now MSA (gate CK_N,
deselects the track pair) nf 64 (N = 32) and MSB (gate CK, deselects the hold pair) nf 32 (N = 16):
extracted spread 0.68 % tt / 0.87 % ss. MSB's residual lands on the low rail (the hold pair follows Q),
so it needs less N; a larger MSB (nf 64) slowed the falling setup at ss to 75 ns (the bench's largest
offset: fail), nf 32 gives 55 ns (was 45 ns at N = 8); CK -> Q 59.6 ns at ss (was 52.2). Pre-layout
(CDL) spreads: N 8/8 1.26 / 3.17 %, 32/32 0.50 / 0.93 %, 32/16 0.39 / 0.96 %, 24/24 0.57 / 1.15 %.
crs_dmux2tt is unchanged (passes; same structure).
