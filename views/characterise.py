"""Liberty characterisation of the library's logic cells by ngspice on the Magic-extracted
netlists (C parasitics), tt and ss, 0.5 V, 25 C. Results go to lib/crtail_char.json, from
which views/liberty.py (lib/*.lib), views/timing.py (specify blocks in lib/crtail.v) and
verify/datasheet.py are generated.

Which cells: every cell whose cells/<cell>/bench.py declares INPUTS/OUTPUTS (differential pairs
or single rails) and whose Verilog model is a combinational function is characterised here
with no extra code (MCML gates, the interface cells crs_c2d/crs_d2c, the WDDL dual-rail CMOS
gates). A cell whose bench.py defines
    characterise(cell, netlist, corner, work, settings) -> dict   (the corner record, see assemble)
is characterised by that hook instead. A latch is characterised by views/char_seq.py (bench.py
CHAR_SEQ, or char_seq.SEQ until the bench declares it). A precharged gate (crs_dmux2tt) is a
combinational function of its rails once its outputs are split into single rails (CHAR_PINS
below, or CHAR_PINS in its bench.py: rails_out, cmos_pairs, window_ns). A logic cell that none
of these covers, or whose Verilog model does not run or is not a function of its inputs, stops
the characterisation with an error naming the cell (no cell is silently left out).
Cells without logic (taps, fillers, decap, crs_bias) get their static current only.

Bias: every deck biases the cells under test from the library's own bias (testbench.bias.
LibraryBias, made by verify.library.library_bias: the Magic-extracted crs_bias fed by one ideal
I_REF, its VBN/VBP loaded by the rest of a block's GATES_PER_BIAS gates); the DUT copies of a
session count as that many of those gates (testbench.deck.dut_gates). The bias method and the
bias/load netlists enter every cell's fingerprint, so a cache made on another bias is stale.

Conventions (also written into the Liberty header):
- Inputs: ideal differential linear ramps, true rail VDD-0.2 V -> VDD and complement
  VDD -> VDD-0.2 V (and back), with 20-80 % time of the differential signal v(P)-v(N) equal
  to the table's input transition (the full ramp lasts transition/0.6).
- Delay: from the input's differential crossing v(A)-v(A_N)=0 to the output's differential
  crossing v(Y)-v(Y_N)=0 (50 % of the differential swing).
- Output transition: 20-80 % of the output's differential swing (levels measured before
  the event and at the end of the window).
- Load: the table's capacitance on EACH rail of the output (Y and Y_N), to ground.
- Single-rail pins (interface cells' CMOS side, WDDL rails): 0 <-> VDD ramps / outputs, delay
  at VDD/2, transition 20-80 % of the rail-to-rail swing. WDDL (sizer kind cmos): every rail is
  its own pin; rails that do not feed an affected output stay at 0 (precharge).
- Internal energy: VDD x (charge drawn from the cell's VPWR beyond its static current),
  integrated over the window after the event; the static current steps from its value before
  to its value after at the output crossing. The charge that moves the load capacitors is
  included (MCML steers the tail current: what one rail gains the other loses), so it is
  small and may be negative. Rail-to-rail (CMOS) outputs: the load's C x VDD x dV on a rising
  output is subtracted (switching power, counted by the tools).
- Static power: MCML draws a constant tail current: per input state, VDD x DC current of
  the cell's own VPWR on the library bias (a DC operating point), reported as leakage_power
  per state and cell_leakage_power as their mean. crs_bias: VDD x its supply current with
  I_REF drawn from that same supply (LibraryBias's i(VBIAS)), i.e. I_REF is in its power.
- Pin capacitance: charge into the rail during an input event / 0.2 V (large-signal, Miller
  included), mean over all table points: rise_ / fall_capacitance per rail; VBN / VBP:
  small-signal (AC at 100 kHz) at the first input state.

    python -m views.characterise [CELL ...] [--jobs N] [--force] [--check]
"""
from __future__ import annotations

import argparse
import hashlib
import importlib
import itertools
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizer import table
from spec import value as spec_value
from spice import subckt_lines
from testbench.bias import TEMP_C as BENCH_TEMP_C, LibraryBias, deck_head
from testbench.deck import cross, dut_gates, dut_line, integral, mean, run_deck

ROOT_BUILD = Path(__file__).resolve().parent.parent / "build"

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "lib" / "crtail_char.json"
VERSION = 2
# how the cells under test are biased: part of every fingerprint (with the bias netlists' bodies)
BIAS_METHOD = "LibraryBias: extracted crs_bias, ideal I_REF, GATES_PER_BIAS-gate block load"
CORNERS = {"tt": "tt_025C_0v50", "ss": "ss_025C_0v50"}
SWING_V = 0.2                                  # input levels VDD and VDD - SWING_V
SLEWS_NS = (2.0, 10.0, 30.0, 80.0, 200.0)      # index_1: input transition, 20-80 % of the differential input
LOADS_FF = (1.0, 3.0, 10.0, 30.0, 100.0)       # index_2: capacitance on each output rail
SLEW_LO, SLEW_HI = 0.2, 0.8
TEMP_C = BENCH_TEMP_C  # the corners are named tt_025C / ss_025C; deck_head sets .temp
T0_NS = 100.0          # first event (input rises); second event (input falls) at T0 + WINDOW
WINDOW_NS = 1000.0     # time from an event to the next: output settled, energy integrated
# CMOS-level outputs are slow at 0.5 V (a 0.3 uA mirror in crs_d2c; subthreshold static CMOS in the
# WDDL cells: about 5 us into 100 fF at ss), so their windows are longer and their steps coarser
WINDOW_BY_KIND_NS = {"interface": 4000.0, "cmos": 20000.0}
TSTEP_BY_KIND_NS = {"cmos": 4.0}
# integration method per kind: the WDDL cells' slow 0.5 V CMOS edges, on the library bias's
# controlled-source load copy, stop trapezoidal integration ("timestep too small" on vlbp#branch
# at the second input edge, every session); gear integrates them
METHOD_BY_KIND = {"cmos": "gear"}
TSTEP_MAX_NS = 2.0
BASE_NS = 50.0         # static-current baseline before an event / at the end of a window
SETTLE_REL = spec_value("checks.char_settle_rel")  # output settled to this fraction of its swing at the end of the window
AC_HZ = 1e5
DIGITS = 4             # significant digits kept in the cache (and the Liberty tables)
ARCS_PER_SESSION = 2


def settings() -> dict:
    return {"version": VERSION, "swing_v": SWING_V, "slews_ns": list(SLEWS_NS), "loads_ff": list(LOADS_FF),
            "slew_thresholds": [SLEW_LO, SLEW_HI], "temp_c": TEMP_C, "t0_ns": T0_NS, "window_ns": WINDOW_NS,
            "tstep_max_ns": TSTEP_MAX_NS, "base_ns": BASE_NS, "ac_hz": AC_HZ, "digits": DIGITS, "bias": BIAS_METHOD}


def rnd(x: float, digits: int = DIGITS) -> float:
    if x == 0 or not np.isfinite(x):
        return float(x)
    return float(f"{x:.{digits}g}")


# ----------------------------------------------------------------------------- which cells, which arcs
def bench(cell: str):
    try:
        return importlib.import_module(f"cells.{cell}.bench")
    except ModuleNotFoundError:
        return None


COMBINATIONAL_KINDS = ("mcml", "interface", "cmos")  # sizer kinds characterised by the generic code
RAIL_KINDS = ("cmos",)       # dual-rail CMOS (WDDL): every rail is a single-rail pin of its own


class CharacterisationError(RuntimeError):
    """A cell cannot be characterised as declared (its model fails, no way to drive it)."""


# Per-cell pin declarations a bench.py may give as CHAR_PINS (used here until it does):
#   rails_out: output pairs are two single-rail outputs (a precharged gate: both rails high in
#              precharge); cmos_pairs: differential inputs driven 0 / VDD (a CMOS clock).
#   window_ns: time between events (slow-settling cells; default WINDOW_NS or WINDOW_BY_KIND_NS).
CHAR_PINS = {"crs_dmux2tt": {"rails_out": True, "cmos_pairs": ["CK"], "window_ns": 1500.0},
             "crs_latch_x1": {"window_ns": 1500.0}}


def _decl(cell: str) -> dict:
    b = bench(cell)
    return (getattr(b, "CHAR_PINS", None) if b is not None else None) or CHAR_PINS.get(cell, {})


class Pins:
    """A cell's pin groups as characterised: INPUTS / OUTPUTS of (true, complement) pairs or
    single rails (name,). For RAIL_KINDS (WDDL: each rail a static CMOS gate, precharged to
    0) the bench's pairs are split into single rails; CHAR_PINS may split the outputs only."""

    def __init__(self, cell: str):
        b = bench(cell)
        decl = _decl(cell)
        self.rails = table.cell(cell).kind in RAIL_KINDS
        self.rails_out = self.rails or bool(decl.get("rails_out"))
        self.cmos_pairs = set(decl.get("cmos_pairs", ()))
        self.INPUTS = [(n,) for g in b.INPUTS for n in g] if self.rails else [tuple(g) for g in b.INPUTS]
        self.OUTPUTS = [(n,) for g in b.OUTPUTS for n in g] if self.rails_out else [tuple(g) for g in b.OUTPUTS]
        self.pairs_in = [tuple(g) for g in b.INPUTS]
        self.pairs_out = [tuple(g) for g in b.OUTPUTS]

    def levels(self, g: tuple[str, ...], vdd: float) -> tuple[float, float]:
        return (0.0, vdd) if g[0] in self.cmos_pairs else levels(g, vdd)


def pins(cell: str) -> Pins:
    return Pins(cell)


def kind(cell: str) -> str:
    """'logic' (generic characterisation), 'hook' (the bench's own characterise), 'seq' (a latch:
    views/char_seq.py), 'physical' (no logic: static power only). Raises CharacterisationError
    for a logic cell none of these covers or whose Verilog model fails."""
    b = bench(cell)
    spec = table.cell(cell)
    if b is None or spec.kind == "bias" or not hasattr(b, "INPUTS"):
        return "physical"
    if hasattr(b, "characterise"):
        return "hook"
    from views import char_seq

    if char_seq.spec(cell):
        return "seq"
    if spec.kind not in COMBINATIONAL_KINDS:
        raise CharacterisationError(
            f"{cell}: sizer kind {spec.kind!r} is not characterised generically: declare CHAR_SEQ or CHAR_PINS, "
            f"or define characterise() in cells/{cell}/bench.py")
    truth(cell)
    return "logic"


_TRUTH: dict = {}


def truth(cell: str) -> dict:
    """{input bits (one per group of pins(cell).INPUTS): output bits (one per OUTPUTS group)},
    from the cell's Verilog model; CharacterisationError if the model does not run or is not a
    function of the inputs (x, or equal rails of a pair)."""
    from verify.vmodel import ModelError

    if cell not in _TRUTH:
        try:
            _TRUTH[cell] = _model_table(cell)
        except ModelError as e:
            raise CharacterisationError(f"{cell}: its Verilog model (cells/{cell}/model.v) cannot be characterised: {e}") from e
    return _TRUTH[cell]


def _model_table(cell: str) -> dict:
    from verify.vmodel import level_table, rail_table

    p = pins(cell)
    if p.rails_out and not p.rails:  # pairs in, each output rail on its own
        rows = list(itertools.product((0, 1), repeat=len(p.INPUTS)))
        settings_ = tuple(tuple((v, 1 - v) for v in r) for r in rows)
        raw = rail_table(cell, tuple(p.pairs_in), tuple(p.pairs_out), settings_)
        t = {r: tuple(v for pair in raw[st] for v in pair) for r, st in zip(rows, settings_)}
    elif not p.rails:
        t = level_table(cell, tuple(p.INPUTS), tuple(p.OUTPUTS))
    else:
        n = len(p.INPUTS)
        settings_ = tuple(tuple(zip(r[0::2], r[1::2])) for r in itertools.product((0, 1), repeat=n))
        raw = rail_table(cell, tuple(p.pairs_in), tuple(p.pairs_out), settings_)
        t = {tuple(v for pair in k for v in pair): tuple(v for pair in o for v in pair) for k, o in raw.items()}
    return t


def expected(cell: str, row) -> tuple[int, ...]:
    """The model's output bits for one row of input bits."""
    return truth(cell)[tuple(row)]


def levels(group: tuple[str, ...], vdd: float) -> tuple[float, float]:
    """(low, high) of a pin group's true rail: MCML pair VDD-0.2 / VDD, single rail 0 / VDD."""
    return (vdd - SWING_V, vdd) if len(group) == 2 else (0.0, vdd)


def arcs(cell: str) -> list[dict]:
    """Every (input, setting of the other inputs) for which some output follows the input.

    Only inputs an affected output depends on enter the setting (`when`); the others stay at 0
    (for WDDL rails: the precharge value). outputs: {output true-rail name: 'positive_unate' |
    'negative_unate'}; input_n is None for a single-rail input."""
    b = pins(cell)
    n, no = len(b.INPUTS), len(b.OUTPUTS)
    rows = list(itertools.product((0, 1), repeat=n))

    def flips(i, r):
        hi = r[:i] + (1,) + r[i + 1:]
        lo = r[:i] + (0,) + r[i + 1:]
        f0, f1 = expected(cell, lo), expected(cell, hi)
        return {j for j in range(no) if f0[j] != f1[j]}

    support = [{i for i in range(n) for r in rows if j in flips(i, r)} for j in range(no)]
    out = []
    for i, g in enumerate(b.INPUTS):
        affected = {j for r in rows for j in flips(i, r)}
        side = sorted(set().union(*(support[j] for j in affected)) - {i}) if affected else []
        for vals in itertools.product((0, 1), repeat=len(side)):
            row = [0] * n
            for k, v in zip(side, vals):
                row[k] = v
            row = tuple(row)
            hi = row[:i] + (1,) + row[i + 1:]
            f0, f1 = expected(cell, row), expected(cell, hi)
            outs = {b.OUTPUTS[j][0]: ("positive_unate" if f1[j] else "negative_unate")
                    for j in range(no) if f0[j] != f1[j]}
            if outs:
                when = {b.INPUTS[k][0]: row[k] for k in side}
                out.append({"input": g[0], "input_n": g[1] if len(g) == 2 else None, "index": i, "row": list(row),
                            "when": when, "outputs": outs})
    return out


def arc_key(a: dict) -> str:
    return a["input"] + ("|" + ",".join(f"{k}={v}" for k, v in a["when"].items()) if a["when"] else "")


# ----------------------------------------------------------------------------- netlists
_BUILD_LOCK = threading.Lock()


def netlist_path(cell: str, build: Path) -> Path:
    """The extracted (C) netlist of the cell's CURRENT layout: GDS written from the layout code
    (cells/<cell>/layout.py) and extracted by Magic here (build/char/<cell>/), a few seconds."""
    import cells
    from layout.gds import write_gds
    from verify import magic_extract

    w = Path(build) / "char" / cell
    with _BUILD_LOCK:  # layout code in one thread at a time; Magic runs in parallel
        gds = write_gds(cells.builder(cell), w / "gds" / f"{cell}.gds")
    return magic_extract(gds, cell, w / "ext_pex", "pex")


def library_bias(build: Path) -> LibraryBias:
    """The library's bias netlists (extracted crs_bias and load gate) of this build tree."""
    from verify.library import library_bias as make

    return make(Path(build))


def canonical_body(netlist: Path, cell: str) -> str:
    """The subckt body independent of Magic's element order and numbering (its parasitic C
    lines come out in a different order from run to run): element names dropped, the two
    nodes of a capacitor sorted, lines sorted."""
    out = []
    for line in subckt_lines(netlist, cell):
        t = line.split()
        if t[0][0] in "cC" and len(t) >= 4:
            out.append("C " + " ".join(sorted(t[1:3])) + " " + " ".join(t[3:]))
        else:
            out.append(t[0][0].upper() + " " + " ".join(t[1:]))
    return "\n".join(sorted(out))


def bias_fingerprint(bias: LibraryBias) -> str:
    """Hash of the bias every deck uses: the method, the gates per bias, the bias cell's and the
    load gate's extracted bodies."""
    from testbench.bias import BIAS_CELL, LOAD_CELL

    h = hashlib.sha256()
    h.update(f"{BIAS_METHOD} {bias.gates} {bias.i_ref_a:g}".encode())
    h.update("\n".join(bias.lines(0.5)).encode())  # any change of the bias deck re-characterises
    h.update(canonical_body(bias.bias_netlist, BIAS_CELL).encode())
    h.update(canonical_body(bias.load_netlist, LOAD_CELL).encode())
    return h.hexdigest()[:16]


def fingerprint(cell: str, netlist: Path, bias: LibraryBias) -> str:
    """Hash of what the characterisation depends on: the extracted netlist (its subckt body),
    the bias (bias_fingerprint), the settings, the cell's sizer row (I_SS, VDD) and its bench
    declarations."""
    h = hashlib.sha256()
    h.update(json.dumps(settings(), sort_keys=True).encode())
    h.update(bias_fingerprint(bias).encode())
    s = table.cell(cell)
    h.update(f"{s.vdd_v} {s.iss_a} {s.pins}".encode())
    if window_ns(cell) != WINDOW_NS:
        h.update(f"window {window_ns(cell)}".encode())
    if tstep_ns(cell) != TSTEP_MAX_NS:
        h.update(f"tstep {tstep_ns(cell)}".encode())
    if method(cell):
        h.update(f"method {method(cell)}".encode())
    if _decl(cell):
        h.update(json.dumps(_decl(cell), sort_keys=True).encode())
    if kind(cell) == "seq":
        from views import char_seq

        h.update(json.dumps([char_seq.spec(cell), char_seq.settings()], sort_keys=True).encode())
    b = bench(cell)
    if b is not None:
        h.update(repr((getattr(b, "INPUTS", None), getattr(b, "OUTPUTS", None))).encode())
    if table.devices(cell):
        h.update(canonical_body(netlist, cell).encode())
    return h.hexdigest()[:16]


# ----------------------------------------------------------------------------- decks
def bias_gates(cell: str, copies: int) -> int:
    """Gates of the block's bias that `copies` instances of the cell take (0 without a VBN tail)."""
    if not any(d.g == "VBN" and "nfet" in d.model for d in table.devices(cell)):
        return 0
    return dut_gates(cell, copies)


def head(cell: str, what: str, corner: str, netlist: Path | None, bias: LibraryBias, copies: int) -> list[str]:
    """Title, models, temperature, includes, supplies and the library bias for `copies` DUT copies."""
    L = deck_head(f"{cell} {what} {corner}", corner, [netlist] if netlist else [], bias)
    if method(cell):
        L.append(f".option method={method(cell)}")
    return L + bias.lines(table.cell(cell).vdd_v, dut_gates=bias_gates(cell, copies) if netlist else 0)


def dut(cell: str, netlist: Path, prefix: str, rename: dict[str, str] | None = None) -> str:
    """DUT copy X<prefix>dut: pins <prefix><pin>, VPWR on <prefix>VPWR (its own source), VBN/VBP/VGND shared."""
    return dut_line(cell, netlist, f"X{prefix}dut", prefix=prefix, vpwr=f"{prefix}VPWR", rename=rename)


def method(cell: str) -> str | None:
    """ngspice integration method for the cell's decks (None: ngspice's default, trapezoidal)."""
    return METHOD_BY_KIND.get(table.cell(cell).kind)


def window_ns(cell: str) -> float:
    return float(_decl(cell).get("window_ns", WINDOW_BY_KIND_NS.get(table.cell(cell).kind, WINDOW_NS)))


def tstep_ns(cell: str) -> float:
    return TSTEP_BY_KIND_NS.get(table.cell(cell).kind, TSTEP_MAX_NS)


def _pwl(lo: float, hi: float, slew_ns: float, w: float = WINDOW_NS) -> str:
    t_full = slew_ns / (SLEW_HI - SLEW_LO)
    e1, e2 = T0_NS, T0_NS + w
    return f"PWL(0 {lo} {e1}n {lo} {e1 + t_full:.6g}n {hi} {e2}n {hi} {e2 + t_full:.6g}n {lo})"


def _pwl_vec(lo: float, hi: float, slew_ns: float, w: float = WINDOW_NS) -> str:
    t_full = slew_ns / (SLEW_HI - SLEW_LO)
    e1, e2 = T0_NS, T0_NS + w
    return f"[ 0 {lo} {e1}n {lo} {e1 + t_full:.6g}n {hi} {e2}n {hi} {e2 + t_full:.6g}n {lo} ]"


def _sources(p: str, g: tuple[str, ...], bit: int, vdd: float, cell: str | None = None) -> list[str]:
    lo, hi = pins(cell).levels(g, vdd) if cell else levels(g, vdd)
    L = [f"V{p}{g[0]} {p}{g[0]} 0 {hi if bit else lo}"]
    if len(g) == 2:
        L.append(f"V{p}{g[1]} {p}{g[1]} 0 {lo if bit else hi}")
    return L


def _alters(p: str, g: tuple[str, ...], bit: int, vdd: float, cell: str | None = None) -> list[str]:
    return [f"alter {x.split()[0]} dc = {x.split()[-1]}" for x in _sources(p, g, bit, vdd, cell)]


def out_columns(cell: str) -> list[int]:
    """Columns per copy: output rails, then i(VDUT), then the switching input's rail currents."""
    return [len(g) for g in pins(cell).OUTPUTS]


def combos(arcs_: list[dict], loads_ff, slews_ns) -> list[tuple[dict, float, float]]:
    """The transients of a session, in the order it runs them: (arc, load, slew)."""
    return [(a, cl, s) for a in arcs_ for cl in loads_ff for s in slews_ns]


def session_deck(cell: str, netlist: Path, corner: str, arcs_: list[dict], loads_ff, slews_ns,
                 static: bool, wrbase: str, bias: LibraryBias) -> str:
    """One ngspice session on the library bias with ONE switching DUT copy (copies switching
    together would kick the shared bias nets): a transient per (arc, load, slew) of combos(),
    the side inputs, load capacitors and input ramps altered between them (the arcs of a session
    switch the same input); optionally a static copy, idle during the transients, for the DC
    current of every input state and the AC admittance of its VBN / VBP pins."""
    b = pins(cell)
    vdd = table.cell(cell).vdd_v
    w = window_ns(cell)
    runs = combos(arcs_, loads_ff, slews_ns)
    idx = {a["index"] for a in arcs_}
    if len(idx) != 1:
        raise ValueError(f"{cell}: one session switches one input, got inputs {sorted(idx)}")
    i_sw = idx.pop()
    a0, cl0, s0 = runs[0]
    L = head(cell, "characterisation", corner, netlist, bias, 2 if static else 1)
    p = "k0_"
    switching = []
    for j, g in enumerate(b.INPUTS):
        if j == i_sw:
            lo, hi = b.levels(g, vdd)
            L.append(f"V{p}{g[0]} {p}{g[0]} 0 {_pwl(lo, hi, s0, w)}")
            switching.append((f"V{p}{g[0]}", lo, hi))
            if len(g) == 2:
                L.append(f"V{p}{g[1]} {p}{g[1]} 0 {_pwl(hi, lo, s0, w)}")
                switching.append((f"V{p}{g[1]}", hi, lo))
        else:
            L += _sources(p, g, a0["row"][j], vdd, cell)
    loads = [f"C{p}{n}" for g in b.OUTPUTS for n in g]
    L += [f"{c} {c[1:]} 0 {cl0}f" for c in loads]
    L += [f"V{p}DUT {p}VPWR 0 {vdd}", dut(cell, netlist, p)]
    g = b.INPUTS[i_sw]
    vecs = [f"v({p}{o})" for oc in b.OUTPUTS for o in oc] + [f"i(V{p}DUT)"] + [f"i(V{p}{n})" for n in g]
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    if static:
        q = "s_"
        for g in b.INPUTS:
            L += _sources(q, g, 1, vdd, cell)
        L += [f"V{q}DUT {q}VPWR 0 {vdd}", f"V{q}BN {q}VBN VBN dc 0 ac 1", f"V{q}BP {q}VBP VBP dc 0 ac 0",
              dut(cell, netlist, q, rename={"VBN": f"{q}VBN", "VBP": f"{q}VBP"})]
        for r, row in enumerate(itertools.product((0, 1), repeat=len(b.INPUTS))):
            for g, bit in zip(b.INPUTS, row):
                ctl += _alters(q, g, bit, vdd, cell)
            ctl += ["op", f"echo @@S {r} $&i(V{q}DUT)"]
        # the pin's admittance: its current over the AC voltage AT the pin (the bias nets are not ideal)
        ctl += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cac = imag(i(V{q}BN) / v({q}VBN))", "echo @@AC VBN $&cac",
                f"alter @V{q}BN[acmag] = 0", f"alter @V{q}BP[acmag] = 1",
                f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cac = imag(i(V{q}BP) / v({q}VBP))", "echo @@AC VBP $&cac"]
    prev = (None, None, None)
    for n, (a, cl, sl) in enumerate(runs):
        if a is not prev[0]:
            for j, g in enumerate(b.INPUTS):
                if j != i_sw:
                    ctl += _alters(p, g, a["row"][j], vdd, cell)
        if cl != prev[1]:
            ctl += [f"alter {c} = {cl:g}e-15" for c in loads]
        if sl != prev[2]:
            ctl += [f"alter @{name}[pwl] = {_pwl_vec(lo, hi, sl, w)}" for name, lo, hi in switching]
        prev = (a, cl, sl)
        ctl += [f"tran 0.5n {T0_NS + 2 * w}n 0 {tstep_ns(cell)}n",
                f"wrdata {wrbase}_{n}.dat {' '.join(vecs)}", f"echo @@T {n}", "destroy all"]
    ctl += ["echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


# ----------------------------------------------------------------------------- measurement
def measure(cell: str, d: np.ndarray, k: int, a: dict, slew_ns: float, vdd: float, load_ff: float = 0.0) -> dict:
    """Delays, transitions, energy and input charge of copy k in one transient (columns of d).

    A differential output is read as v(Y)-v(Y_N) (crossing at 0), a single-rail output as
    v(Y) (crossing at the middle of its levels before and after: VDD/2 for a CMOS output)."""
    b = pins(cell)
    widths = out_columns(cell)
    g_in = b.INPUTS[a["index"]]
    ncol = sum(widths) + 1 + len(g_in)
    base = 1 + k * ncol
    t = d[:, 0] * 1e9  # ns

    def col(j):
        return d[:, base + j]

    off, outs = 0, {}
    for g, w in zip(b.OUTPUTS, widths):
        outs[g[0]] = (col(off) - col(off + 1)) if w == 2 else col(off)
        off += w
    isup = -col(off)
    iin = {n: col(off + 1 + m) for m, n in enumerate(g_in)}
    lo, hi = b.levels(g_in, vdd)
    t_full = slew_ns / (SLEW_HI - SLEW_LO)
    res = {}
    first = next(iter(a["outputs"]))
    min_swing = 0.5 * SWING_V
    w = window_ns(cell)
    for ev, in_rising in ((T0_NS, True), (T0_NS + w, False)):
        t_in = ev + t_full / 2
        end = ev + w - 1.0
        for yt, dy in outs.items():
            if yt not in a["outputs"]:
                continue
            l0 = mean(t, dy, ev - BASE_NS, ev - 0.5)
            l1 = mean(t, dy, end - 20.0, end)
            rising = l1 > l0
            want = in_rising == (a["outputs"][yt] == "positive_unate")
            if rising != want or abs(l1 - l0) < min_swing:
                raise RuntimeError(f"{cell} {arc_key(a)} slew {slew_ns}: {yt} did not switch as expected "
                                   f"({l0:.3f} -> {l1:.3f} V)")
            tail = dy[(t >= end - 100.0) & (t <= end)]
            if np.ptp(tail) > SETTLE_REL * abs(l1 - l0):
                raise RuntimeError(f"{cell} {arc_key(a)} slew {slew_ns}: {yt} not settled at the end of the window "
                                   f"({np.ptp(tail) * 1e3:.2f} mV in the last 100 ns)")
            mid = 0.0 if len(b.OUTPUTS[[g[0] for g in b.OUTPUTS].index(yt)]) == 2 else (l0 + l1) / 2
            tx = cross(t, dy, ev, rising, mid)
            t20 = cross(t, dy, ev, rising, l0 + SLEW_LO * (l1 - l0))
            t80 = cross(t, dy, ev, rising, l0 + SLEW_HI * (l1 - l0))
            if None in (tx, t20, t80):
                raise RuntimeError(f"{cell} {arc_key(a)}: no crossing of {yt}")
            edge = "rise" if rising else "fall"
            res[f"{yt}:delay_{edge}"] = tx - t_in
            res[f"{yt}:trans_{edge}"] = t80 - t20
            if yt == first:
                i0 = mean(t, isup, ev - BASE_NS, ev - 0.5)
                i1 = mean(t, isup, end - BASE_NS, end)
                q = integral(t, isup, ev, end) * 1e-9 - (i0 * (tx - ev) + i1 * (end - tx)) * 1e-9
                e = vdd * q * 1e15  # fJ
                if len(b.OUTPUTS[[g[0] for g in b.OUTPUTS].index(yt)]) == 1 and rising and abs(l1 - l0) > vdd / 2:
                    e -= load_ff * vdd * (l1 - l0)  # CMOS-level output: the load's C*VDD*dV is switching power
                res[f"energy_{edge}"] = e
        # input charge per rail: charge delivered into the pin / its voltage step
        for m, name in enumerate(g_in):
            rail_rising = in_rising if m == 0 else not in_rising
            i0 = mean(t, iin[name], ev - BASE_NS, ev - 0.5)
            q = -integral(t, iin[name] - i0, ev, end) * 1e-9
            res[f"{name}:cap_{'rise' if rail_rising else 'fall'}"] = q / (hi - lo) * 1e15 * (1 if rail_rising else -1)
    return res


def run_checked(deck: str, work: Path, name: str) -> str:
    """Run a deck that ends with `echo @@DONE`; its stdout, or RuntimeError naming the log."""
    work = Path(work).resolve()
    out, _ = run_deck(deck, work, name)
    if "@@DONE" not in out:
        raise RuntimeError(f"ngspice session {work / name}.sp failed; see {work / name}.log")
    return out


def run_session(cell: str, netlist: Path, corner: str, arcs_: list[dict], loads_ff, slews_ns, static: bool,
                work: Path, name: str, bias: LibraryBias) -> dict:
    """Simulate arcs_ x loads x slews in one session (one DUT copy); return raw per-point results."""
    work = Path(work).resolve()
    wrbase = str(work / name)
    t0 = time.time()
    out = run_checked(session_deck(cell, netlist, corner, arcs_, loads_ff, slews_ns, static, wrbase, bias), work, name)
    vdd = table.cell(cell).vdd_v
    pts = []
    for n, (a, cl, sl) in enumerate(combos(arcs_, loads_ff, slews_ns)):
        d = np.loadtxt(f"{wrbase}_{n}.dat", skiprows=1)
        pts.append({"arc": arc_key(a), "slew_ns": sl, "load_ff": cl, **measure(cell, d, 0, a, sl, vdd, cl)})
    rec = {"points": pts, "runtime_s": round(time.time() - t0, 1)}
    if static:
        st, ac = {}, {}
        for line in out.splitlines():
            tok = line.split()
            if tok[:1] == ["@@S"]:
                st[int(tok[1])] = -float(tok[2])
            elif tok[:1] == ["@@AC"]:
                ac[tok[1]] = abs(float(tok[2])) / (2 * np.pi * AC_HZ) * 1e15
        rec["static_a"] = [st[r] for r in sorted(st)]
        rec["bias_cap_ff"] = ac
    return rec


# ----------------------------------------------------------------------------- per-cell assembly
def plan(cell: str) -> list[dict]:
    """Sessions of one logic cell and corner: one per input (its sensitising settings x loads)."""
    by_in: dict[int, list[dict]] = {}
    for a in arcs(cell):
        by_in.setdefault(a["index"], []).append(a)
    out = []
    for i, v in sorted(by_in.items()):  # at most ARCS_PER_SESSION arcs (x loads) per session
        for k in range(0, len(v), ARCS_PER_SESSION):
            out.append({"arcs": v[k:k + ARCS_PER_SESSION], "static": not out,
                        "name": f"in{i}" + (f"_{k // ARCS_PER_SESSION}" if len(v) > ARCS_PER_SESSION else "")})
    return out


def assemble(cell: str, corner: str, sessions: list[dict]) -> dict:
    """Corner record: per arc the tables (slew x load), per pin capacitance, statics."""
    return assemble_from(cell, arcs(cell), sessions)


def assemble_from(cell: str, arcs_: list[dict], sessions: list[dict]) -> dict:
    b = pins(cell)
    vdd = table.cell(cell).vdd_v
    pts = [p for s in sessions for p in s["points"]]
    rec = {"arcs": [], "pins": {}, "static_w": [], "runtime_s": round(sum(s["runtime_s"] for s in sessions), 1)}
    for a in arcs_:
        key = arc_key(a)
        grid = {(p["slew_ns"], p["load_ff"]): p for p in pts if p["arc"] == key}
        tab = lambda f: [[rnd(grid[(s, c)][f]) for c in LOADS_FF] for s in SLEWS_NS]  # noqa: E731
        entry = {"key": key, "input": a["input"], "input_n": a["input_n"], "when": a["when"], "outputs": {}}
        for yt, sense in a["outputs"].items():
            entry["outputs"][yt] = {"sense": sense, "cell_rise": tab(f"{yt}:delay_rise"), "cell_fall": tab(f"{yt}:delay_fall"),
                                    "rise_transition": tab(f"{yt}:trans_rise"), "fall_transition": tab(f"{yt}:trans_fall")}
        entry["energy_rise"], entry["energy_fall"] = tab("energy_rise"), tab("energy_fall")
        rec["arcs"].append(entry)
    for g in b.INPUTS:
        for pin in g:
            r = [p[f"{pin}:cap_rise"] for p in pts if f"{pin}:cap_rise" in p]
            f = [p[f"{pin}:cap_fall"] for p in pts if f"{pin}:cap_fall" in p]
            if not r:
                continue
            rec["pins"][pin] = {"rise_capacitance": rnd(float(np.mean(r))), "fall_capacitance": rnd(float(np.mean(f)))}
    st = next(s for s in sessions if "static_a" in s)
    rec["static_w"] = [rnd(vdd * i) for i in st["static_a"]]
    for pin, v in st["bias_cap_ff"].items():
        rec["pins"][pin] = {"capacitance": rnd(v)}
    return rec


def static_only(cell: str, netlist: Path | None, corner: str, work: Path, bias: LibraryBias) -> dict:
    """A cell without logic: DC supply current of its own VPWR (0 without devices) on the
    library bias. The bias cell (sizer kind 'bias') is the library bias's own crs_bias: its
    supply current with I_REF drawn from that supply (i(VBIAS)), its tracks loaded by a whole
    block (GATES_PER_BIAS gates)."""
    if netlist is None or not table.devices(cell):
        return {"static_w": [0.0], "pins": {}, "runtime_s": 0.0}
    vdd = table.cell(cell).vdd_v
    t0 = time.time()
    ctl = [".control", "set noaskquit", "op"]
    if table.cell(cell).kind == "bias":
        from testbench.bias import BIAS_CELL

        if cell != BIAS_CELL:
            raise CharacterisationError(f"{cell}: a bias cell other than the library's {BIAS_CELL} has no bench")
        L = head(cell, "static", corner, None, bias, 0)
        ctl.append("echo @@S 0 $&i(VBIAS)")
    else:
        L = head(cell, "static", corner, netlist, bias, 1) + [f"VDUT VPWR_DUT 0 {vdd}",
                                                             dut_line(cell, netlist, "Xdut", vpwr="VPWR_DUT")]
        ctl.append("echo @@S 0 $&i(VDUT)")
    out = run_checked("\n".join(L + ctl + ["echo @@DONE", "quit", ".endc", ".end"]) + "\n", Path(work), f"{cell}_static")
    i = next(-float(l.split()[2]) for l in out.splitlines() if l.startswith("@@S"))
    return {"static_w": [rnd(vdd * i)], "pins": {}, "runtime_s": round(time.time() - t0, 1)}


# ----------------------------------------------------------------------------- re-simulation (checks)
def check_arcs(cell: str) -> list[dict]:
    """The arcs a re-simulation may pick: every arc of a combinational cell; a latch's D -> Q."""
    if kind(cell) == "seq":
        from views import char_seq

        return char_seq.latch_arcs(cell)
    return arcs(cell)


def pick(cell: str, rng) -> dict:
    """One random table point of a cell: corner, arc, output, slew and load index."""
    a = rng.choice(check_arcs(cell))
    return {"corner": rng.choice(sorted(CORNERS)), "arc": a, "output": rng.choice(sorted(a["outputs"])),
            "si": rng.randrange(len(SLEWS_NS)), "li": rng.randrange(len(LOADS_FF))}


def resimulate(cell: str, netlist: Path, p: dict, work: Path, bias: LibraryBias) -> dict:
    """Re-simulate one table point with the characterisation's own deck (one DUT copy, one slew)."""
    r = run_session(cell, netlist, p["corner"], [p["arc"]], [LOADS_FF[p["li"]]], [SLEWS_NS[p["si"]]], False,
                    work, f"resim_{p['corner']}", bias)
    return r["points"][0]


# ----------------------------------------------------------------------------- cache
def load_cache(path: Path = CACHE) -> dict:
    if path.exists():
        return json.loads(path.read_text())
    return {"settings": settings(), "cells": {}}


def _dumps(x, ind: str = "") -> str:
    """JSON with one line per table row (lists of numbers on one line): small, diff-friendly."""
    if isinstance(x, dict):
        if not x:
            return "{}"
        inner = ind + " "
        return "{\n" + ",\n".join(f"{inner}{json.dumps(k)}: {_dumps(v, inner)}" for k, v in x.items()) + "\n" + ind + "}"
    if isinstance(x, list) and x and all(isinstance(v, list) for v in x):
        inner = ind + " "
        return "[\n" + ",\n".join(inner + _dumps(v, inner) for v in x) + "\n" + ind + "]"
    if isinstance(x, list) and any(isinstance(v, dict) for v in x):
        inner = ind + " "
        return "[\n" + ",\n".join(inner + _dumps(v, inner) for v in x) + "\n" + ind + "]"
    return json.dumps(x)


def save_cache(data: dict, path: Path = CACHE) -> None:
    data["settings"] = settings()
    data["cells"] = {k: data["cells"][k] for k in sorted(data["cells"])}
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(_dumps(data) + "\n")
    os.replace(tmp, path)


def _size(netlist: Path) -> int:
    return sum(1 for l in Path(netlist).read_text().splitlines() if l[:1] in "XxCc")


def characterise(cells: list[str], build: Path, jobs: int, force: bool = False, log=print,
                 cache: Path = CACHE) -> dict:
    """Characterise the stale cells of `cells` (all sessions of all cells in one pool).

    data["failed"] lists the cells whose netlist or a session failed (their records unchanged).
    A cell that cannot be characterised as declared raises CharacterisationError first."""
    data = load_cache(cache)
    build = Path(build)
    kinds = {c: kind(c) for c in cells}  # raises on a cell no method covers / a failing model
    bias = library_bias(build)
    todo, fps, nets, failed_nets = [], {}, {}, []

    def extract(c):
        try:
            return c, (netlist_path(c, build) if table.devices(c) else None), None
        except Exception as e:  # a cell still being built by someone: say so, keep its old record, fail the run
            return c, None, e

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        extracted = {c: (n, e) for c, n, e in ex.map(extract, cells)}
    for c in cells:
        nets[c], err = extracted[c]
        if err is not None:
            log(f"  {c}: FAILED, no extracted netlist ({type(err).__name__}: {err}); its record is unchanged")
            failed_nets.append(c)
            continue
        fps[c] = fingerprint(c, nets[c] or Path("/dev/null"), bias)
        old = data["cells"].get(c)
        if not force and old and old.get("fingerprint") == fps[c]:
            continue
        todo.append(c)
    if not todo:
        log(f"characterisation: every cell current ({cache.name})")
        data["failed"] = failed_nets
        return data
    t0 = time.time()
    work = build / "char"
    tasks = []  # (weight, fn)
    results: dict = {}
    for c in todo:
        k = kinds[c]
        for corner in CORNERS:
            w = work / c / corner
            if k == "logic":
                for s in plan(c):
                    tasks.append((len(s["arcs"]) * _size(nets[c]),
                                  (c, corner, s["name"]),
                                  (lambda c=c, corner=corner, s=s, w=w: run_session(
                                      c, nets[c], corner, s["arcs"], LOADS_FF, SLEWS_NS, s["static"], w, s["name"], bias))))
            elif k == "seq":
                from views import char_seq

                for name, fn in char_seq.latch_tasks(c, nets[c], corner, w, bias).items():
                    tasks.append((30 * _size(nets[c]), (c, corner, f"seq_{name}"), fn))
            elif k == "hook":
                tasks.append((100, (c, corner, "hook"),
                              (lambda c=c, corner=corner, w=w: bench(c).characterise(c, nets[c], corner, w, settings()))))
            else:
                tasks.append((1, (c, corner, "static"), (lambda c=c, corner=corner, w=w: static_only(c, nets[c], corner, w, bias))))
    tasks.sort(key=lambda x: -x[0])
    log(f"characterising {len(todo)} cell(s): {len(tasks)} ngspice session(s), {jobs} in parallel")

    def go(task):
        _, key, fn = task
        try:
            r = fn()
        except Exception as e:  # report and go on with the other sessions
            log(f"  {key[0]} {key[1]} {key[2]}: FAILED {type(e).__name__}: {e}")
            return key, None
        log(f"  {key[0]} {key[1]} {key[2]}: {r.get('runtime_s', 0):.0f} s")
        return key, r

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for key, r in ex.map(go, tasks):
            results[key] = r
    failed = sorted({k[0] for k, r in results.items() if r is None})
    data["failed"] = sorted(set(failed) | set(failed_nets))
    for c in todo:
        if c in failed:
            continue
        k = kinds[c]
        rec = {"fingerprint": fps[c], "kind": k, "corners": {}}
        for corner in CORNERS:
            if k == "logic":
                rec["corners"][corner] = assemble(c, corner, [results[(c, corner, s["name"])] for s in plan(c)])
            elif k == "hook":
                rec["corners"][corner] = results[(c, corner, "hook")]
            elif k == "seq":
                from views import char_seq

                rec["corners"][corner] = char_seq.latch_assemble(
                    c, {n[4:]: r for (cc, co, n), r in results.items() if cc == c and co == corner and n.startswith("seq_")})
            else:
                rec["corners"][corner] = results[(c, corner, "static")]
        data["cells"][c] = rec
    wall = round(time.time() - t0, 1)
    log(f"characterisation: {len(todo)} cell(s) in {wall:.0f} s wall ({jobs} job(s))")
    data["last_run"] = {"cells": todo, "wall_s": wall, "jobs": jobs}
    return data


def stale(cells: list[str], build: Path, cache: Path = CACHE) -> list[str]:
    """Cells whose record is missing or was made from another netlist, bias or settings."""
    data = load_cache(cache)
    bias = library_bias(build)
    out = []
    for c in cells:
        kind(c)
        n = netlist_path(c, build) if table.devices(c) else None
        fp = fingerprint(c, n or Path("/dev/null"), bias)
        if data["cells"].get(c, {}).get("fingerprint") != fp:
            out.append(c)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--build", type=Path, default=ROOT / "build")
    ap.add_argument("--force", action="store_true", help="recharacterise even if current")
    ap.add_argument("--check", action="store_true", help="only report stale cells (exit 1 if any)")
    ap.add_argument("--no-views", action="store_true", help="do not rewrite lib/*.lib, lib/crtail.v")
    ap.add_argument("--cache", type=Path, default=CACHE,
                    help="characterisation cache (default lib/crtail_char.json; another file implies --no-views)")
    a = ap.parse_args(argv)
    try:
        cells = table.selected(a.cells)
    except table.UnknownCell as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    try:
        if a.check:
            s = stale(cells, a.build, a.cache)
            print("stale: " + (" ".join(s) if s else "none"))
            return 1 if s else 0
        data = characterise(cells, a.build, a.jobs, a.force, cache=a.cache)
    except CharacterisationError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    failed = data.pop("failed", [])
    data.pop("last_run", None)
    data.pop("runs", None)
    save_cache(data, a.cache)
    if not a.no_views and a.cache.resolve() == CACHE.resolve():
        from views import liberty, verilog

        for p in liberty.write_all():
            print(p)
        print(verilog.write())
    if failed:
        print(f"error: characterisation failed for {' '.join(failed)} (their records are unchanged)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
