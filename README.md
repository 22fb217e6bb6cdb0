# crtail

Constant-current, dual-rail MOS current-mode logic (MCML) standard cells for
SkyWater SKY130 (`sky130A`) at 0.5 V, for a key-dependent lookup whose supply
current does not follow the data.

## Set-up and use

Set-up: a fresh Debian 13 machine with these tools on PATH: Magic (`magic`, 8.3.629), netgen
(`netgen`, 1.5.321), ngspice (`ngspice`, 45), KLayout (`klayout`, 0.30.8), OpenROAD (`openroad`,
26Q2), OpenSTA (`sta`, 3.1.0), Yosys (`yosys`, 0.69) and Icarus Verilog (`iverilog`, `vvp`, 13.0);
the SkyWater kit `sky130A` in `$PDK_ROOT` (`$PDK_ROOT/sky130A`); and, for the routed block
(`make block`, `make test`), the OpenROAD flow scripts' sky130hd platform in
`$FLOW_HOME/platforms/sky130hd` (`$FLOW_HOME` defaults to `/opt/orfs/flow`; the block reads its
routing tracks, `make_tracks.tcl`, and its `sky130hd.lyt` / `sky130hd.lyp` layer maps).

    make          # venv + Python packages, rebuild and sign off every cell, summary table
    make test     # the test suite: every cell's sign-off, the damage tests, the rule-table check

`.ci/run` installs the Debian packages the run uses (`apt-get update && apt-get install -y make git
ca-certificates`), checks every preinstalled tool, the kit and the platform with one line for each
thing missing (`verify/preflight.py`), runs `make test` (the venv and requirements.txt into `.venv`),
then prints `reports/unmet.md`. It is run from a clean clone with `HOME` an empty folder:
`HOME=$(mktemp -d) bash .ci/run` (nothing is read from or written to HOME). One cell: `make cell CELL=crs_buf_x1`.
`make` and `make cell` run `python -m flow` (folder `flow/`: sign-off of every cell in
parallel with a progress line per check, summary, reports, LEF, characterisation,
Verilog, datasheets). Outputs go under `build/` (never committed): `build/gds/<cell>.gds`,
`build/cdl/<cell>.cdl`, `build/reports/<cell>/<check>.json`, `build/library/` (the
extracted crs_bias and crs_buf_x1 every bench is biased by). A missing tool, an unset or
wrong `$PDK_ROOT` or an unknown cell name stops with one line saying what to fix.
Times: see "Run times" at the end.

**The specification: `spec/crtail.toml`.** One file states every limit the library holds
itself to, each with a one-line reason: per-cell swing, static-current spread and windows,
delay limits and minimum supply (`[cells.<cell>]`), the checks' bounds (`[checks]`: residual,
row, slice, Liberty re-simulation), Monte Carlo samples and margin (`[mc]`), the SDC values,
derates, corner <-> RC-extraction pairs and each Liberty's max_transition / max_capacitance
policy (`[timing]`), the block's zero counts (`[block]`), the study's targets (`[study]`), the
cells' area targets (`[area]`) and CI's time (`[ci]`). Every check reads its limit from there
(`spec.value("checks.i_spread_max_rel")`); `tests/test_spec_literals.py` fails on a limit
literal left in a check, `tests/test_spec.py` compares the SDC files and writers, derates,
Liberty limits and RC pairs in use with it.

**Runs repeat exactly.** No run or verdict has a wall-clock limit (ngspice transients end by
their step count and iteration limits, OpenROAD's detailed route by its iteration count);
every draw has a committed seed (`tests/cases/mc_plan.txt`, `tests/cases/resim_points.txt`, the
slice tests' tables); the Monte Carlo splits `mc.samples` into sessions of
`mc.samples_per_session`, so every machine draws the same samples whatever its core count;
every ngspice session runs one thread (`spice/run.py`); pytest workers write `build/` only
through locked or per-cell writers. `tests/test_repeatable.py` checks all of this.

**No release is cut while `reports/unmet.md` holds a row.** It is the one list of what the
specification states and the library does not yet meet or has not built (figure, target,
measured, corner): every figure not met, and every cell, corner, feature and fault not built.
Every row is judged by a test that fails when the figure is met or the item exists (the row
must go) and when a figure falls short without a row (`tests/test_unmet_judged.py`, and the
checks it names). Nothing else is skipped, xfailed or waived. Project files cite the reference
papers by title and section, and name no kit but sky130 (`tests/test_words.py`).

Python packages (requirements.txt): numpy, scipy, pytest, pytest-xdist, jinja2,
liberty-parser, klayout, gdstk, matplotlib (the study's PNG) — all from PyPI, installed into `.venv`.

## The template

![crs_buf_x1](docs/crs_buf_x1.png)

*crs_buf_x1, rendered from build/gds by KLayout (`docs/render.py`): load islands
at both ends, the input pair below, the tail above, VBP/VBN met2 tracks across.*

- **Site** `crs_dh`: 0.46 x 5.44 um, two sky130_fd_sc_hd rows (`unithd` pair whose
  rails read VGND-VPWR-VGND); placed with `initialize_floorplan -additional_sites`.
  Cell widths are whole sites.
- **Rails**: met1, 0.48 um, centred on y = 0 (VGND), 2.72 (VPWR), 5.44 (VGND), full
  width; li1 strips under the VGND rails as hd draws them (so hd neighbours' merge).
- **Bias tracks**: met2, full width, on the kit's met2 pitch (0.46 / 0.23):
  VBN (tail bias) at y = 4.83, VBP (load bias) at y = 3.45; cells join them by abutment.
- **Pins**: signal pins are li1 shapes covering a point of the kit's li1 grid
  (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j) whose met1 access pad clears the rails.
- **Wells**: each MCML output's pfet loads sit in an n-well of their own with the
  bulk tied to the drain (the load style that holds at 0.5 V, measured pre-layout: a load with its
  gate at 0 V and its bulk on VPWR runs below threshold, saturates by V_SD ~0.1 V and acts as a
  current source, swing 16-23 mV at tt; gate at the replica's VBP with the bulk on VPWR passes
  the nominal corners at a gain of 1.6-1.8 but leaves 13-20 % of tt_mm mismatch samples at 1 uA
  under 100 mV of margin, some with the wrong output; with the bulk on its drain the gain is
  2.0-3.5, the swing 0.199 V at tt, ss and ff, and 30 of 30 samples pass at 1 uA, worst margin 136 mV),
  kept nwell.2a + 0.19 um from the cell ends because hd neighbours' VPWR n-well
  overhangs the boundary by 0.19 um. `crs_tapdh` and the fillers carry an
  hd-compatible VPWR n-well band; implants either reach a cell edge or keep their
  spacing rule from it, so cells abut each other (N, FN, rows stacked both ways)
  and hd cells.
- **Marker**: areaid.sc and prBoundary on every cell.

## Flow and folders

spec -> rules -> sizer -> netlist (CDL) -> layout -> verify (DRC, LVS, extracted benches, row) -> views (LEF, Liberty, Verilog, datasheets) -> tiler (substitution slice macro)

Imports run one way: spec, rules, sizer, spice, netlist, layout, cells, testbench, verify, views, tiler, flow (`tests/test_imports.py` checks the folder order and that no module imports another's underscore names).

| folder | what |
|---|---|
| `spec/crtail.toml` | the specification: every stated limit with its reason (`spec.value()`), read by every check |
| `rules/sky130A.csv` | rule table: name, layers, value, kit deck file and line (`tests/test_rules.py` re-reads each cited line) |
| `sizer/` | `cells.csv`, `devices.csv`: the only source of device sizes; README says how they were chosen |
| `spice/` | ngspice runner (one thread per session), the kit's model library, SPICE netlist reading, machine-wide memory slots for the large (slice) sessions (`slots.py`): the bottom of the flow |
| `netlist/` | CDL writer (jinja2) from the sizer tables alone; assembly of the cells' Verilog models (`verilog_models.py`) |
| `layout/` | klayout.db builder, device/contact/tap primitives, template, MCML blocks; every rule value via `R()` |
| `cells/<cell>/` | per cell: `layout.py` (and `bench.py`, the function, for logic cells) |
| `testbench/` | what verify/ and views/ both put in a deck: `bias.py` (the library's own bias: extracted crs_bias, one ideal I_REF, the block's load on VBN/VBP), `deck.py` (DUT line, inputs, run/parse) |
| `verify/` | Magic DRC and extraction, KLayout DRC, netgen LVS (with the failure's cause), extracted ngspice benches, kit XOR, harnesses, per-cell sign-off checks (`signoff.py`), the abutted row (`row.py`, `row_bench.py`), the library's bias netlists (`library.py`) |
| `views/` | LEF, characterisation and Liberty, Verilog with specify, datasheets, pin access as a router sees the LEF (`pin_access.py`) |
| `tiler/` | the substitution slice: truth table (`table.py`), netlist and CDL from the table (`netlist.py`), floorplan and GDS (`layout.py`), met3/met4 grid router (`route.py`), extracted bench (`bench.py`), macro LEF/Liberty and the OpenROAD/OpenSTA checks (`views.py`), `make slice` (`signoff.py`, `__main__.py`) |
| `study/` | the current-signature study (`make study`): signature sessions, metrics, the mux delay model (eq. 26 of Low-Voltage MOS Current Mode Logic Multiplexer), kit comparison, per-event supply charge (`event_charge.py`) |
| `block/` | the routed block (`make block`): block netlist, OpenROAD flow (`flow.tcl`), power/overlap check, merge, LVS schematic, STA, sign-off |
| `flow/` | what `make` runs: every cell's sign-off in parallel with progress, then the views and reports |
| `tests/` | pytest; `tests/cases/` inputs we write, `tests/fixtures/` taken from elsewhere |
| `reports/` | short committed reports of measured figures, rewritten by `make`: `signoff.md`, `mux_comparison.md` (triple-tail vs series-gated vs the kit's mux2_1), `kit_mux2_1.md` |
| `lib/datasheet/` | one-page datasheet per cell, generated from the bench results (`views/datasheet.py`) |

## Cells

| cell | what |
|---|---|
| crs_tapdh, crs_fill_1/2, crs_decap | physical: taps, fillers, VPWR-VGND decoupling |
| crs_buf_x1 | MCML buffer, I_SS 0.3 uA |
| crs_mux2tt_x1/x2 | triple-tail 2:1 mux (Low-Voltage MOS Current Mode Logic Multiplexer, Fig. 2), tails I_SS/2, select devices N = 16 x pair (the off pair's eq. 5a residual, 1/(1+N), moves the output high level with the data: 6-7 mV at N = 16) |
| crs_mux2t_x1/x2 | series-gated 2:1 mux (the same paper's Fig. 1), one tail; select and pair devices at the reference pair's width (nf 4 / 8) so the 3-high stack draws its current from the shared VBN |
| crs_buf_x2, crs_and2_x1/x2 | MCML buffer x2; MCML AND, balanced: B steers the tail to the A pair (Y = A) or to a second A pair whose drains both go to Y, so both branches are the same 3-high stack and the supply current does not follow B |
| crs_xor2_x1 | MCML XOR (series-gated: B steers the tail to one of two A pairs of opposite polarity; the second gate pad of A and of A_N joined on met2) |
| crs_latch_x1 | triple-tail MCML D latch, transparent while CK = 1: track pair on TA, cross-coupled hold pair on TB, CK_N select devices N = 32, CK N = 16 (static current within 1 % in every state) |
| crs_dmux2tt | precharged triple-tail mux: clock devices (gate CK_N, N = 8) steer both tails' current to VPWR while CK = 0, a pfet equaliser (gate CK) joins Y and Y_N; the supply current flows in both phases. CK/CK_N are a CMOS clock (0 / VDD) |
| crs_bias | VBN from an external reference current into VBN, VBP from a replica half-circuit held at VREF (about VDD - 0.22 V) by a 5-transistor OTA; stated for 32 crs_buf_x1 gates |
| crs_c2d, crs_d2c | CMOS single-rail A to MCML: a static CMOS inverter makes AB, A and AB (full swing) steer one crs_buf_x1 tail, so the current is the same for A = 0 and 1; MCML differential to a full-swing CMOS Y: a pair into a pfet mirror, plus its twin with the inputs swapped (internal output), so the two stages together draw the same current in both states |
| crs_wddl_and2/or2 | the CMOS rival: WDDL dual-rail AND/OR, precharge to 0, static CMOS on the crs_dh template at 0.5 V |

## Views

- `lib/crtail.v` is assembled by `views/verilog.py` from every cell's behavioural model
  (`cells/<cell>/model.v`; an x2 cell may say `` `CRS_SAME_AS(<x1 cell>) ``) with a
  specify block per characterised cell (`views/timing.py`). The extracted benches take
  every expected output from the same assembly (Icarus Verilog, `verify/vmodel.py`);
  `tests/test_views_verilog.py` checks the committed file equals it.
- `lib/crtail__tt_025C_0v50.lib`, `lib/crtail__ss_025C_0v50.lib`: NLDM 5 x 5 tables from
  ngspice on the Magic-extracted netlists (`views/characterise.py`, latch: `views/char_seq.py`),
  written by `views/liberty.py` from the committed cache `lib/crtail_char.json`. Conventions
  (differential pins: each rail its own pin, arcs from both input rails to both output
  rails, `complementary_pin` on the true input; delay at the differential crossing; static
  power = VDD x the cell's own DC current per state) are in each file's header.
  `make` re-characterises only cells whose extracted netlist changed (a full run:
  77 min on 2 cores, 24 min on 8; reports/characterisation.md). Tests: OpenSTA reads both
  files and times tests/cases/sta/*.v at tt and ss; one arc per cell, at a point drawn with a fixed seed
  (committed in tests/cases/resim_points.txt), is re-simulated (within 10 %; a halved delay is caught); an Icarus gate-level run follows the specify delays.
`lib/crtail.lef` (SITE crs_dh and every cell, read from the GDS by `views/lef.py`)
places in OpenROAD with `initialize_floorplan -site unithd -additional_sites crs_dh`
(`tests/test_openroad_place.py`).

For a block (`tests/test_views_block.py`): pin directions and uses come from one table
(`sizer/cells.csv`, column `directions`, read by `sizer.table.pin_table`) for the LEF, both
Liberty files and the Verilog, and the three agree. The LEF carries ANTENNAGATEAREA (W x L of
the gates on the pin) and ANTENNADIFFAREA (source/drain area on the pin) from each cell's Magic
extraction. `lib/crtail.v` has a module for every cell, the physical ones included. Each corner's
Liberty sets its limits from its own tables: max_transition = the slew index's top (200 ns;
crs_c2d's single-rail A: the slew its output still follows within 200 ns up to 100 fF, 125.9 ns
tt / 67 ns ss), max_capacitance = the load up to which every transition table of the output stays
within max_transition (changed: crs_latch_x1 43.3 / 32.1 fF, crs_mux2tt_x1 72.2 / 48.6 fF,
crs_dmux2tt 42 / 32 fF, crs_d2c 45.8 / 28.8 fF, WDDL 16 / 2.3 fF, tt / ss; OpenSTA at those
limits reports no violation).

**Bias and I_REF in a block.** crs_bias makes VBN and VBP for the MCML cells on its tracks (stated
for 32 crs_buf_x1-sized gates; a block uses ceil(tail units / 32) of them on one VBN/VBP net). Its
VBN is a diode-connected tail copy where the block's reference current enters, so crs_bias's VBN is
`inout` (LEF INOUT, USE ANALOG) and its VBP `output` (OUTPUT, ANALOG) in all three views; every other
cell's VBN and VBP are bias inputs (INPUT, ANALOG). A block brings I_REF in as a top-level pin
(INOUT, analog, no timing) on the VBN net of its crs_bias cells and feeds 300 nA per crs_bias
(the slice: 5 x 300 nA = 1.5 uA, its macro pin I_REF likewise inout). Nothing else drives VBN or VBP.

All MCML cells share one VBN and one VBP track, so the sizer keeps tail width per
ampere and load width per ampere of output current equal in every cell
(`tests/test_sizer_table.py`). The mux sizes come from `sizer/mux_model.py`
(Low-Voltage MOS Current Mode Logic Multiplexer, eqs. 3, 4, 8, 9, 10, 14, 15, 16, with parameters fitted from
ngspice by `sizer/fit_devices.py`; the weak-inversion G_m of Design of a CMOS Multiplexer with Ultra Low
Power using Current Mode Logic Technology, Sec. II);
`sizer/mux_report.md` gives model vs simulation.

## Sign-off (every cell, `make` and `make test`)

- Every cell abuts every cell (`tests/test_abutment_pairs.py`, `verify/harness.py`): side by side,
  every ordered pair in every orientation (N/FN/S/FS; 6,400 combinations, drawn as one pair per pair
  of edge classes — cells whose 2 um edge windows are identical show a neighbour the same thing:
  30 x 30 pairs); stacked in rows sharing a VGND rail, every ordered pair with each cell in N and S
  (1,600 stacks); and every cell between rows of hd cells above and below. Magic drc(full) and the
  kit's KLayout deck: zero errors. What makes stacking work: every cell draws hd-style nsdm and lvtn
  bands across both VGND edges, full width, 0.19 um each side (`layout/template.py`); without them
  the stacked array shows lvtn.2 and nsdm.1 (measured: 22 errors). The fillers carry a tapped n-well
  band (`layout/common.py: tap_column`, as crs_tapdh), so a filler between two MCML cells never
  leaves a floating n-well (Magic nwell.4). Not covered: three-cell interactions through a filler
  narrower than the 2 um window (crs_fill_1/2, crs_tapdh: their content is taps and bands only).

- Magic `drc(full)` and the kit's KLayout deck (feol, beol, offgrid): zero errors on
  the cell between two `crs_tapdh`, and on an abutment array (cell beside itself in
  N and FN, three rows stacked in both orientations, beside hd `tapvpwrvgnd_1` and
  `inv_1` in both hd rows it spans).
- netgen LVS of the Magic-extracted cell against the sizer's CDL: "Circuits match
  uniquely", no property errors, pins match. (Cells without devices: no extracted
  device and the same pin set; netgen does not compare empty cells.)
- **Every extracted bench runs on the library's own bias** (`testbench/bias.py`): the
  Magic-extracted crs_bias fed by one ideal I_REF (300 nA), its VBN/VBP loaded by the
  other 31 gates it is stated for (one extracted crs_buf_x1 whose pin currents F sources
  multiply), nothing else ideal on VBN/VBP (`tests/test_bench_bias.py` reads every
  bench's deck). The old ideal replica survives only as a comparison in `verify/mux_sim.py`.
- ngspice on the extracted netlist with parasitic C at tt and ss, 0.5 V, every input
  row: output sign right, swing at least the stated swing (spec `cells.<cell>.swing_min_v`), the
  cell's own static VPWR current in every state with spread (max-min)/mean at most
  `checks.i_spread_max_rel` (1 %, MCML cells) or the cell's `i_supply_spread_max_rel` (crs_c2d 1 %,
  crs_d2c 5 %), and its mean inside `checks.i_window_rel` of nominal or the cell's
  `i_supply_window_a` (a dead or doubled tail fails).
- The abutted row `crs_tapdh | crs_bias | crs_c2d | crs_buf_x1 | crs_mux2tt_x1 | crs_and2_x1 |
  crs_xor2_x1 | crs_d2c | crs_tapdh` (`verify/row.py`, `tests/test_row.py`, `reports/row.md`):
  Magic and KLayout DRC in N, FN and stacked rows, netgen LVS against a CDL composed of the
  cells' CDL, 32 input states at DC and one transient on the row's own crs_bias (only
  I_REF ideal) at tt and ss: logic, swings, per-cell currents and their spread, and each
  cell's Liberty static power against the row's measurement (within 5 %).
- KLayout XOR (diff, poly, li1, met1) of the cell, and of each single-row half in N
  and FN (whole and in sliding windows), against every hd cell of matching width:
  no copy; the number of comparisons is reported and must be > 0.
- MCML cells also run extracted benches (`verify/mcml_bench.py`, chosen in
  `cells/<cell>/bench.py`): delay and energy into 5 and 50 fF at tt and ss, the
  triple-tail's off-pair residual against eq. 5a of Low-Voltage MOS Current Mode Logic
  Multiplexer (within 10 %), minimum supply (simulated, beside that paper's eqs. 1 and 2;
  must be at most the cell's `vdd_min_v` in spec/crtail.toml), `mc.samples` (30) Monte Carlo
  samples at tt_mm (bias cell mismatched too, every draw distinct); every delay at most the
  cell's `delay_max_s` (spec/crtail.toml) and the 50 fF delay above the 5 fF one on every arc.
- Clocked and non-MCML cells bring their own extracted bench (`pex_sim` in `cells/<cell>/bench.py`):
  the latch (`verify/latch_bench.py`: transparent and hold phases, D/CK -> Q, setup time, a
  held value kept 1.8 us with D toggling, tt and ss), the precharged mux
  (`verify/dmux_bench.py`: 16 precharge/evaluate cycles over every S, A, B row; precharge
  level and rail match, evaluation against the model, charge per cycle and its spread over
  the data), the interface and bias cells (`verify/xbench.py`), WDDL (`verify/wddl_bench.py`).
- Damage tests per family: `tests/test_damage_seq.py` (latch: CK/D swapped, cross-coupling
  cut; dmux: CK/CK_N swapped), `tests/test_damage_interface.py`, `tests/test_damage_wddl.py`, and
  (`tests/test_damage.py`, `tests/test_damage_mux.py`: select devices at
  N = 1 caught by the swing check, S and A swapped caught by LVS and the bench, a
  tail's drain cut caught by LVS and the bench), and a spacing below rule (DRC), the only
  contact of a gate removed (LVS), A and A_N swapped (LVS and bench), the tail
  drain's wire cut (LVS and bench). Every LVS damage test asserts the cause netgen
  names (`verify/netgen.py`: pins, swapped, connections, nets open/short, devices, properties; pinned
  by real netgen runs on tests/cases/lvs/) and first runs a no-op edit through the same
  path, which must pass; label edits rename on every label layer and count the texts.

## Substitution slice (`make slice`, tiler/)

    make slice TABLE=tests/cases/slice/present.tbl            # or TABLE=C56B90AD3EF84712 [NAME=present]

A 4-bit lookup (an S-box) whose supply current does not follow the data: four 16:1 trees of
crs_mux2tt_x1, one per output bit, as one macro per truth table. The table is 16 hex digits
(output for input 0 .. 15; a file may hold `#` comments and whitespace). Bad input (wrong count,
a non-hex digit, an empty or missing file, a bad NAME) gets one line and exit 2, before anything
is written; a run that stops on a tool error removes its staging folder, so `build/slice/<name>/`
is either the whole output or absent.

- **Structure, the same for every table** (`tiler/netlist.py`, `tests/test_slice_netlist.py`):
  level l mux k of tree b selects with X_l; level-0 legs are tied to the table's bits (A = 1:
  A on VPWR, A_N on VGND): no leg is pruned or merged, so every table has the same cells, tails
  and paths. All muxes are x1 (each drives one mux input, ~10 fF, or the output buffer).
- **Selects**: X_l (CMOS) through crs_c2d, then a crs_buf_x1 tree sized from the tt Liberty:
  a driver's pin load at most 75 % of its max_capacitance (the rest is wire). A mux's S pin is
  ~96 fF of the buffers' 100 fF, so every mux has a leaf buffer beside it; each quad row's row
  buffer drives its 4 leaves; X0's 8 row buffers hang on 2 upper buffers. Cost: 81 crs_buf_x1
  (60 leaves, 15 row, 2 upper, 4 output) = 7,900 um2 (23 % of the macro) and 2-3 buffer stages
  before the muxes (X0 -> Y is the slowest path, X3 -> Y the fastest).
- **Outputs**: Y0..Y3 and Y0_N..Y3_N from one crs_buf_x1 per tree: inside the tree a mux's inputs
  swing only 0.15-0.17 V (the off pairs' residual, Low-Voltage MOS Current Mode Logic Multiplexer
  eq. 5a, moves the high level with the data a mux does not select), and the buffer restores
  crs_buf_x1's stated 0.18 V. No single-rail Yc outputs are offered: crs_d2c's own current is
  constant (twin stage), but a CMOS output's switching current follows the data; a user who needs
  one adds crs_d2c outside the macro.
- **Bias**: ceil(145 tail units / 32) = 5 crs_bias cells on one VBN/VBP; the macro's I_REF pin is
  the VBN net and takes 5 x 300 nA = 1.5 uA.
- **Layout** (`tiler/layout.py`): 16 rows of the crs_dh template, all R0 (neighbours share a
  VGND rail). 15 quad rows (one tree node each: the four trees' muxes with their leaf buffers and
  the row buffer), so each tree sits at the same x in every row; rows in the trees' in-order; the
  control row (c2d, upper and output buffers, bias cells) above the root muxes' row. A
  crs_tapdh between every two cells (Magic's LU.2/LU.3 pass on the macro). No crs_decap: every
  gate in the macro draws a constant current, so there is no switching charge for a capacitor to
  supply; what does vary (the select buffers' tail current dips for ~1 us at a select edge, the
  current-signature study below) is current not drawn, which a capacitor cannot put back. The
  padding of the shorter rows (17.5 um each) holds fillers; crs_decap abuts every cell, so a
  user who wants on-macro decoupling can swap them (3 crs_decap a row).
- **Wiring**: each routed li1 pin gets mcon + via + a met2 jog (lower hd row, where these cells
  have no met2) + via2 onto a met3 track; a grid router (`tiler/route.py`, A*) runs met3 along x
  (0.68 um pitch, 8 tracks a row) and met4 along y (0.92 um pitch), so distinct nodes never break
  a spacing rule; every pad and pitch comes from the rule table. VGND/VPWR: met1 rails by
  abutment, met3 straps at both ends (the power pins); VBN (I_REF) and VBP: the met2 tracks, one
  met3 strap each at the left end joined to every row ("tile straps"). X pins on met4 at the
  bottom edge, Y pins on met4 at the top edge.
- **Sign-off** (`tiler/signoff.py`): Magic drc(full) and the KLayout deck, zero errors; netgen LVS
  of the Magic extraction against the table's CDL (written from the table and the leaf CDLs);
  ngspice on the Magic-extracted macro (parasitic C; parallel fingers merged into m-fold lines,
  exact) on its own crs_bias, only I_REF ideal, at tt and ss: all 16 inputs in one transient
  (Gray order, 1.5 us a window), every output bit right with at least 0.18 V of swing and settled
  in time (`tiler/bench.py`); macro LEF (pins from the GDS, checked on their shapes), Liberty per
  corner (X -> Y arcs from that transient), OpenROAD placement with `-additional_sites crs_dh`,
  OpenSTA timing through the macro. Outputs in `build/slice/<name>/`: GDS, CDL, LEF, two
  Liberty files, report.md, report.json and two pictures: `<name>.png`, the floorplan with every
  cell coloured by kind, each row named by its tree node, the met3/met4 wiring and the pins
  (`tiler/picture.py`), and `<name>_layout.png`, every layer (KLayout). `python -m tiler report
  NAME ...` writes `reports/slice.md` (one row per built slice) and `reports/slice.png` (the first).

![slice present](reports/slice.png)
- **Tables in tests/cases/slice**: PRESENT, GIFT, PRINCE S-boxes, the identity, a constant
  (0xA everywhere), an affine permutation (7x + 3 mod 16). `tests/test_slice.py` builds and signs
  off each; `tests/test_slice_damage.py`, each caught by LVS (netgen's cause and the nets it
  names) and by the bench: a lifted VBN tile strap (LVS: "open", one net more, I_REF named; the
  bench: outputs or swing wrong), a leg tied to the wrong constant (LVS: "connections", the
  VPWR and VGND ties named; the bench gets that one input wrong), X2's select rails swapped at
  its c2d (LVS: "connections", exactly x2_d and x2_d_N named; the bench reads x ^ 4).
  "connections" is netgen's NET-mismatch table with equal net and device counts
  (`verify/netgen.py`, pinned by a crossed pair between two buffers in tests/cases/lvs/).

## Routed block (`make block`, block/) — without the slice macro yet

    make block        # build/block/: routed DEF/ODB, merged GDS, report.json, report.md, block.png; copies to reports/block.md

`block/netlist.py` writes a block that instantiates every crtail leaf cell at least once (crs_c2d
inputs, buffers, both muxes and their x2, and2, xor2, latch, precharged mux, crs_d2c outputs, WDDL
and2/or2 with hd inverters and a conb_1 tie, the physical cells) on one crs_bias (the tiler's
gates-per-bias rule), I_REF a block pin on the VBN net. `block/flow.tcl` (OpenROAD):
`initialize_floorplan -site unithd -additional_sites crs_dh`, core height a multiple of 5.44 um;
the crs_dh rows removed around pdngen and put back (with double-height rows present, pdngen draws
the met1 rails as if they were single rows, VPWR followpins across VGND pins, and detailed_route
still reports no violation), met1 followpins, met4/met5 straps; placement with one free site beside
hd and physical cells; hd taps by a post-placement pass (an hd tap beside every run of n-well cells
that has none within 14 um; again after fill);
global and detailed routing; fill. Sign-off (`block/signoff.py`, figures in `build/block/report.json`):
detailed-route violations, `check_power_grid` on VPWR and VGND, a geometric check that no VPWR
shape overlaps a VGND pin or shape and vice versa (`block/pgcheck.py`; damage: without the rows
fix it finds the followpins on MCML VGND pins), the merged GDS (routed DEF + kit hd GDS + crtail
GDS; met3/met4 pieces the router leaves below minimum area patched, `block/minarea.py`) in Magic
drc(full) and the kit's KLayout deck, netgen LVS of the Magic extraction against OpenROAD's
powered Verilog as SPICE with the kit's and crtail's CDL (`block/spice.py`; a physical cell's bias
tracks take the nets they touch by abutment, `block/abut.py`), OpenSTA on the routed block with
OpenROAD's parasitics. The hd cells in the 0.5 V domain have no Liberty at 0.5 V: `wns_ns` times
crtail at 0.5 V with the hd arcs disabled (the inverters make static CMOS control rails, conb_1 is a
constant); a second figure times them with the 1.8 V Liberty, flagged optimistic.
`tests/test_block.py` runs the flow in `make test` (detailed routing capped at 10 iterations; it
still requires zero violations) and asserts every figure. Measured: `reports/block.md`.

What it took in the library: the input pins of crs_and2_x1/x2, crs_xor2_x1, crs_d2c
and crs_dmux2tt could not be reached from above (a met2 join ran over them on the pin row, or a
bias track sat over the via stack); the router left across the VGND rail (4 met1 shorts). The joins
now run on bridges above the met1 tracks (below the VPWR rail band, where pdngen drops its via
stacks: a bridge under VPWR was shorted by them), and their met1/met2 is part of the pin
(`views/pin_access.py`, `tests/test_pin_access.py`: every signal pin has a clear li1 -> met3 via
stack point; MCML cells on the track grid). The bias pins in the LEF are a 3-track segment of each
full-width track, the rest met2 OBS (full-width pins made pin access run > 22 min; now seconds):
vertical met2 cannot cross an MCML cell (two full-width bias tracks), so the router crosses rows
on met4 and uses met2 between cells; the block routes clean in ~16 s. Not yet: the slice macro in
the block (reports/unmet.md).

## Current-signature study (`make study`, study/) — in progress

    make study [TABLE=tests/cases/slice/present.tbl] [NAME=present]   # build/study/<name>/study.json, reports/study.md + .png

The same four 16:1 trees as three circuits (`study/circuits.py`): the crtail slice (its
Magic-extracted macro with parasitic C on its own crs_bias, inputs through its crs_c2d stage;
built by the tiler if missing), sky130_fd_sc_hd__mux2_1 trees (the kit's transistor netlist; one
buf_4 per 8 select loads, as a max-fanout-8 synthesis would) at 0.5 V and 1.8 V, and WDDL trees
of crs_wddl_and2/or2 (extracted cells; a mux is (S & A) | (S_N & B) in dual rail, precharged every
cycle; constant legs and EVAL precharge too). One ngspice session per circuit and corner walks
all 256 ordered input pairs (a de Bruijn sequence, `study/sequence.py`) at the circuit's own
operating period, about twice its worst delay, and checks every output every cycle and the
period rule (`study/bench.py`). Figures (`study/metrics.py`): energy per transition over one
cycle, NED, NSD, the part above the static floor, and a fixed-vs-random Welch t-test (TVLA) on
noisy copies of the sampled current. `make study` also runs the mismatch Monte Carlo (30 draws at
tt_mm over the 16-transition Gray walk), the fit of the delay model of Low-Voltage MOS Current Mode
Logic Multiplexer, Sec. 3, eq. 26 (`study/eq26.py`, `tests/test_study_eq26.py`) and the kit
comparison (yosys/abc into sky130_fd_sc_hd, `study/kit.py`, `tests/test_study_kit.py`). Measured
figures: `reports/study.md`.

Not done: the acceptance — crtail's NED and NSD below every other circuit's — is met against the
mux2_1 trees (22-88x lower) but not against WDDL (1.5-1.8x higher: crtail's per-cycle energy
varies 2.6-3.8 % with the number of select nets that switch — the supply current dips by up to
7 uA at a select edge and takes ~1 us to return; ideal VBN/VBP remove only ~20 % of it — against
WDDL's balanced precharge, 1.7-2.4 %), and the WDDL sessions (27-35 min each) do not fit CI;
`make test` runs the study's unit tests, eq. 26 and the kit comparison only (reports/unmet.md).

## Run times

Measured on this project's machines (`taskset -c 0,1` pins a run to 2 cores):

| what | 2 cores | 8 cores |
|---|---|---|
| `bash .ci/run` (apt packages, tool check, `make test`: 464 tests, fresh clone, with the venv install, `HOME` an empty folder) | 72.8 min (464 passed; `taskset -c 0,1`; 143 min of CPU. Earlier states: 89.0 min with 403 tests, 51.3 min with 400) | 22.5 min (464 passed; 131 min of CPU) |
| `make slice TABLE=<one table>` (build, DRC, LVS, extraction, tt and ss benches, views, both pictures) | 3.6 min (GIFT, idle machine, `taskset -c 0,1`; extraction 60 s, the two corners' benches 136 s) | 3.5 min (three slices at once on 6 cores) |
| `make study` (PRESENT: 8 signature sessions, 30 MC draws, eq. 26, kit) | - | 56 min on 6 cores (WDDL sessions 27 and 35 min, MC 21 min) |
| `make block` (every leaf cell: place, route, fill, pgcheck, merge, Magic + KLayout DRC, extraction, LVS, STA) | 1.0 min (`taskset -c 6,7`; detailed routing 16 s) | - |
| `make` (sign-off of 20 cells, row, views; characterisation only where stale) | - | 5.2 min (8.4 min with 3 cells re-characterised) |
| full characterisation (`python -m views.characterise --force`, 20 cells) | 77 min (before the cells ran on crs_bias) | 22 min (6 cores) |

The specification's CI limit is under 60 minutes on 2 cores (`ci.minutes_max_2_cores`): not met, 72.8 min measured on a fresh clone (464 tests; reports/ci.md, reports/unmet.md; 89.0 min with 403 tests and 51.3 min with 400 in earlier states). The largest parts: the six slice sign-offs and three slice damage builds (~31 min of CPU), the every-pair abutment arrays (~7 min; Magic on the stacked array alone 4.5 min), the block (~2 min). `make test` never runs the full characterisation nor `make study`.

Memory: one ngspice session of an extracted slice holds ~1.4 GB. On 8 workers the suite could start
15 of them at once (six slice sign-offs at two corners, three damage runs at one): ~21 GB of a 24 GB
machine (with a second run beside it, the kernel's out-of-memory killer ended sessions
mid-transient). Each slice session
now takes one of floor(0.6 x MemTotal / 1.6 GB) machine-wide slots first (9 on 24 GB; `spice/slots.py`,
file locks, so a dead process frees its slot); a killed ngspice says so in its log and in the
bench's one-line error. The benches' ngspice sessions have no wall-clock limit (`spice/run.py`): a
batch run ends by itself, and the latch damage test, 826 s in an 8-worker suite, hit the old 900 s
limit when a second suite shared the machine.
