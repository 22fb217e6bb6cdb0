"""Transient bench of a substitution slice (schematic CDL or Magic-extracted netlist): logic, swing,
static supply current over all 16 inputs, and the select-to-output delays, in ONE ngspice session
per corner.

Deck (one per corner; `.lib <kit> tt|ss`, `.temp` testbench.bias.TEMP_C):
  - supplies: VPWR (ideal, vdd) on node VDD; the macro's VPWR port behind a 0 V source VMAC, so
    i(VMAC) is the macro's own supply current; the reference current Iref (i_ref_a, for a slice
    tiler.netlist.i_ref_total_a = n_bias x 300 nA) flows from VDD INTO the I_REF port (the
    internal VBN net, which the macro's crs_bias cells turn into VBN and VBP). i(VPWR) is therefore
    the total (macro + I_REF), i(VMAC) the part without I_REF. Nothing else ideal touches I_REF
    or any internal bias net. VGND ideal at 0.
  - the macro by port name (spice.subckt_ports; a port Magic adds, e.g. VSUBS, through
    testbench.bias.ALIASES: VSUBS/VNB -> VGND, VPB -> VPWR); any other port is an error.
  - loads: load_ff from every Y rail (Y<b>, Y<b>_N) to VGND.
  - inputs X0..X3: CMOS (0 / vdd) PWL sources, linear edges of EDGE_NS.

Stimulus (one transient, from the operating point at input 0):
  window 0, SETTLE_NS long: input 0 held (not measured: the bias loop and the trees settle);
  then 16 windows of HOLD_NS each, with the inputs in the Gray order GRAY[1:] + (0,)
  = 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8, 0: every window starts with exactly one
  X bit flipping (X0 eight times, X1 four, X2 and X3 twice each: 4 -> 12 and 8 -> 0), and every
  input 0..15 is measured once.

Measurements (from a wrdata file under `work`; nothing of it belongs in git):
  - per window, over its last MEASURE_FRAC (the measurement part): the mean of Y_b - Y_b_N
    (sign -> bit b of the output nibble), the smallest |Y_b - Y_b_N| sampled there (swing), the
    mean supply current, total (i(VPWR)) and without I_REF (i(VMAC));
  - outputs: 16 hex digits, input 0 first (as tiler.table.table_hex writes a table);
  - supply_spread = (max - min) / mean of the window means over the 16 inputs (total current;
    the part without I_REF is reported beside it as supply_core_*);
  - delays: for every window whose flipped bit X_i changed some Y_b (measured sign differs from
    the previous window's), from X_i's 50 % VDD crossing to the LAST zero crossing of
    Y_b - Y_b_N before the measurement part (a glitching output counts at its final crossing);
  - settled: for every window and bit, the differential must have entered, and stayed within,
    SETTLE_REL (spec/crtail.toml checks.slice_settle_rel) of its final value (the measurement
    part's mean) before the measurement part begins; settle_ns_max is the longest such time
    from the window's X edge (50 %) over all windows and bits. A wrong-signed sample after that time is impossible (|final| >> band).

pass = outputs == expected (the table) and min_swing_v >= the stated swing of crs_buf_x1 (the
output buffer that drives every Y pair, tiler/netlist.py; spec/crtail.toml cells.crs_buf_x1.swing_min_v,
read as sizer.table CellSpec.swing_v) and settled.

Time step: ngspice runs at the largest step it is allowed (TSTEP_MAX_NS) through most of the run,
so the run time goes with (SETTLE_NS + 16 HOLD_NS) / TSTEP_MAX_NS; the sparse solver is KLU.
Measured on the Magic-extracted PRESENT slice (tests/cases/slice/present.tbl; fingers merged,
tiler/signoff.py), tt: 20 ns steps give delays within 1.3 % of 5 ns steps (575 vs 568 ns worst)
and the same outputs, swings and currents to 4 digits, in 138 s instead of 442 s; KLU is 22 %
faster than the default solver with identical results. Extracted settling (5 % band) is at most
0.65 us (tt) / 0.84 us (ss); the supply current takes ~1.1 us to return to its static value after
a select edge (the charge the pfet loads return to switched nodes): with 1.2 us windows the
measured spread doubled (0.22 / 0.43 % against 0.06 / 0.15 %), so HOLD_NS stays 1.5 us.

simulate_slice runs one corner; run_corners runs several in parallel (testbench.deck.pmap,
one ngspice thread per session). Every failure raises BenchError with one line.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import numpy as np

from sizer import table as sizer_table
from spec import value as spec_value
from spice import NetlistError, abort_line, kit_lib, parse_echo, subckt_ports
from spice.slots import memory_slot
from testbench.bias import ALIASES, TEMP_C
from testbench.deck import cross, pmap, run_deck
from tiler.table import BITS, ENTRIES, table_hex

OUT_CELL = "crs_buf_x1"          # drives the Y pins: its stated swing is the slice's
IREF_PORT = "I_REF"
PORTS = ([f"X{i}" for i in range(BITS)] + [f"Y{b}{s}" for b in range(BITS) for s in ("", "_N")]
         + [IREF_PORT, "VPWR", "VGND"])
GRAY = (0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8)
SEQUENCE = GRAY[1:] + (0,)     # the measured windows' inputs (window 0, the settling window, holds 0)
EDGE_NS = 10.0                 # X edge time (0 -> 100 %), linear
SETTLE_NS = 1000.0             # the first window (input 0), not measured: the transient starts from the op
HOLD_NS = 1500.0               # every measured window: outputs settle in <= 0.84 us (ss), the supply current in ~1.1 us
MEASURE_FRAC = 0.25            # measured: the last quarter of a window
SETTLE_REL = spec_value("checks.slice_settle_rel")  # settled: within this fraction of the final differential
TSTEP_MAX_NS = 20.0            # largest step (see the module doc: delays within 1.3 % of 5 ns steps)
SOLVER = "klu"                 # ngspice's sparse solver option
METHOD = "gear"
SESSION_BYTES = 1_600_000_000  # resident memory of one session: 1.37-1.41 GB measured (PRESENT, tt), with margin
DONE_TAG = "@@SLICE_DONE"


class BenchError(RuntimeError):
    """The slice bench could not run or measure (one line: what and where)."""


# ------------------------------------------------------------------ stimulus

def window_bounds(k: int, settle_ns: float = SETTLE_NS, hold_ns: float = HOLD_NS) -> tuple[float, float]:
    """(start, end) in ns of measured window k (0..15); the settling window is [0, settle_ns]."""
    t0 = settle_ns + k * hold_ns
    return t0, t0 + hold_ns


def flipped_bit(prev: int, cur: int) -> int:
    d = prev ^ cur
    if d == 0 or d & (d - 1):
        raise ValueError(f"{prev} -> {cur} does not flip exactly one bit")
    return d.bit_length() - 1


def pwl(bit: int, vdd: float, seq=SEQUENCE, first: int = 0, settle_ns: float = SETTLE_NS,
        hold_ns: float = HOLD_NS, edge_ns: float = EDGE_NS) -> str:
    """PWL points (ns) of input X<bit>: `first` during the settling window, then seq, one per window."""
    level = (first >> bit) & 1
    pts = [(0.0, level)]
    for k, x in enumerate(seq):
        v = (x >> bit) & 1
        if v != level:
            t0 = window_bounds(k, settle_ns, hold_ns)[0]
            pts += [(t0, level), (t0 + edge_ns, v)]
            level = v
    return " ".join(f"{t:.6g}n {vdd * v:.6g}" for t, v in pts)


# ------------------------------------------------------------------ deck

def port_nodes(netlist: Path, top: str) -> list[str]:
    """The top's ports as bench nodes (VPWR -> VPWR_M behind VMAC), connected by name."""
    try:
        ports = subckt_ports(netlist, top)
    except NetlistError as e:
        raise BenchError(str(e)) from None
    named = [ALIASES.get(p, p) for p in ports]
    missing = [p for p in PORTS if p not in named]
    if missing:
        raise BenchError(f"{netlist}: .subckt {top} lacks port(s) {' '.join(missing)}")
    extra = [p for p in named if p not in PORTS]
    if extra:
        raise BenchError(f"{netlist}: .subckt {top} has unknown port(s) {' '.join(extra)} (bench knows {' '.join(PORTS)})")
    return ["VPWR_M" if q == "VPWR" else q for q in named]


def deck_text(netlist: Path, top: str, corner: str, wrfile: Path, *, i_ref_a: float, vdd: float,
              load_ff: float, settle_ns: float = SETTLE_NS, hold_ns: float = HOLD_NS,
              edge_ns: float = EDGE_NS, tstep_max_ns: float = TSTEP_MAX_NS, method: str | None = METHOD) -> str:
    nodes = port_nodes(netlist, top)
    t_stop = settle_ns + len(SEQUENCE) * hold_ns
    L = [f"* crtail slice bench: {top}, {corner}, {vdd:g} V (tiler/bench.py)",
         f".lib {kit_lib()} {corner}", f".temp {TEMP_C:g}", f".include {Path(netlist).resolve()}"]
    if method:
        L.append(f".option method={method}")
    if SOLVER:
        L.append(f".option {SOLVER}")
    L += [f"VPWR VDD 0 {vdd:g}", "VMAC VDD VPWR_M 0", "VGND VGND 0 0", f"Iref VDD {IREF_PORT} {i_ref_a:g}"]
    for i in range(BITS):
        L.append(f"VX{i} X{i} 0 pwl({pwl(i, vdd, settle_ns=settle_ns, hold_ns=hold_ns, edge_ns=edge_ns)})")
    for b in range(BITS):
        for s in ("", "_N"):
            L.append(f"CL_Y{b}{s} Y{b}{s} VGND {load_ff:g}f")
    L.append(f"Xslice {' '.join(nodes)} {top}")
    vecs = [f"v(X{i})" for i in range(BITS)] + [f"v(Y{b}{s})" for b in range(BITS) for s in ("", "_N")]
    vecs += ["i(VPWR)", "i(VMAC)"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "save " + " ".join(vecs),
          f"tran {min(1.0, tstep_max_ns):g}n {t_stop:g}n 0 {tstep_max_ns:g}n",
          f"wrdata {wrfile} " + " ".join(vecs), f"echo {DONE_TAG} ok", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ measurement (pure numpy)

def window_mean(t, y, a: float, b: float) -> float:
    """Time average of y over [a, b] (trapezoid; end points interpolated)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    m = (t > a) & (t < b)
    tw = np.concatenate(([a], t[m], [b]))
    yw = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yw, tw) / (b - a))


def last_cross(t, y, a: float, b: float) -> float | None:
    """Last time in [a, b] at which y crosses 0 (either way; linear interpolation)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    k = np.nonzero((t >= a) & (t <= b))[0]
    if len(k) < 2:
        return None
    s = y[k] >= 0                      # a sample exactly at 0 counts as positive
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if not len(idx):
        return None
    i = k[idx[-1]]
    return float(t[i] + (t[i + 1] - t[i]) * (0.0 - y[i]) / (y[i + 1] - y[i]))


def settle_time(t, y, a: float, b: float, final: float, rel: float = SETTLE_REL) -> float:
    """Time after a at which y enters, and stays until b within, rel x |final| of final (a if always)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    k = np.nonzero((t >= a) & (t <= b))[0]
    out = np.abs(y[k] - final) > rel * abs(final)
    if not out.any():
        return a
    j = k[np.nonzero(out)[0][-1]]
    return float(t[min(j + 1, len(t) - 1)])


def spread(values) -> float:
    a = np.asarray(values, float)
    return float((a.max() - a.min()) / a.mean())


def decode(diffs_by_bit) -> int:
    """Output nibble from the four differentials Y_b - Y_b_N (b = 0 the LSB)."""
    return sum((1 << b) for b, d in enumerate(diffs_by_bit) if d > 0)


def measure(t, x, y, yn, i_tot, i_core, *, vdd: float, seq=SEQUENCE, first: int = 0,
            settle_ns: float = SETTLE_NS, hold_ns: float = HOLD_NS, frac: float = MEASURE_FRAC) -> dict:
    """Measured windows from arrays (t in s; x, y, yn: [bit][sample]; currents as flowing into the
    bench (positive = drawn from the supply)). Returns per-window figures, the decoded outputs
    per input, delays and settling."""
    t = np.asarray(t, float)
    ns = 1e-9
    windows, delays, prev, prev_signs = [], {}, first, None
    settle_max = 0.0
    settled = True
    # the settling window's final signs (the reference for the first measured window's changes)
    a0 = (1 - frac) * settle_ns * ns
    prev_signs = [window_mean(t, y[b] - yn[b], a0, settle_ns * ns) > 0 for b in range(BITS)]
    for k, xin in enumerate(seq):
        w0, w1 = (v * ns for v in window_bounds(k, settle_ns, hold_ns))
        m0 = w1 - frac * (w1 - w0)
        bit = flipped_bit(prev, xin)
        rising = bool((xin >> bit) & 1)
        te = cross(t, x[bit], w0 - 1e-12, rising, 0.5 * vdd)
        if te is None or te > m0:
            raise BenchError(f"window {k} (input {xin}): X{bit} does not cross VDD/2 in its window")
        diffs, swings, settle = [], [], []
        for b in range(BITS):
            d = np.asarray(y[b], float) - np.asarray(yn[b], float)
            dm = window_mean(t, d, m0, w1)
            sel = (t >= m0) & (t <= w1)
            sw = float(np.min(np.abs(d[sel]))) if sel.any() else abs(dm)
            ts = settle_time(t, d, te, w1, dm)
            settle_max = max(settle_max, ts - te)
            if ts > m0:
                settled = False
            diffs.append(dm)
            swings.append(sw)
            settle.append((ts - te) / ns)
            sign = dm > 0
            if sign != prev_signs[b]:
                tc = last_cross(t, d, te, m0)
                delays.setdefault(f"X{bit}", {}).setdefault(f"Y{b}", []).append(
                    None if tc is None else round((tc - te) / ns, 3))
            prev_signs[b] = sign
        windows.append({"input": xin, "flipped": f"X{bit}", "output": decode(diffs),
                        "diff_v": [round(v, 5) for v in diffs], "swing_v": [round(v, 5) for v in swings],
                        "settle_ns": [round(v, 2) for v in settle],
                        "i_total_a": window_mean(t, i_tot, m0, w1), "i_core_a": window_mean(t, i_core, m0, w1)})
        prev = xin
    by_input = {w["input"]: w for w in windows}
    if sorted(by_input) != list(range(ENTRIES)):
        raise BenchError(f"the stimulus measures inputs {sorted(by_input)}, not all {ENTRIES}")
    outs = tuple(by_input[x]["output"] for x in range(ENTRIES))
    i_tot = [by_input[x]["i_total_a"] for x in range(ENTRIES)]
    i_core = [by_input[x]["i_core_a"] for x in range(ENTRIES)]
    flat = [v for d in delays.values() for vs in d.values() for v in vs]
    return {"windows": windows, "outputs": table_hex(outs),
            "min_swing_v": min(min(w["swing_v"]) for w in windows),
            "supply_mean_a": float(np.mean(i_tot)), "supply_spread": spread(i_tot), "supply_per_input_a": i_tot,
            "supply_core_mean_a": float(np.mean(i_core)), "supply_core_spread": spread(i_core),
            "supply_core_per_input_a": i_core,
            "delays_ns": delays, "worst_delay_ns": (None if not flat or None in flat else max(flat)),
            "settled": settled, "settle_ns_max": round(settle_max / ns, 2)}


# ------------------------------------------------------------------ run

def simulate_slice(netlist: Path, top: str, tbl: tuple[int, ...], corner: str, work: Path, *, i_ref_a: float,
                   vdd: float = 0.5, load_ff: float = 5.0) -> dict:
    """One ngspice session at `corner` on the slice `top` of `netlist` (CDL or extracted): see the module doc."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    if len(tbl) != ENTRIES:
        raise BenchError(f"a table has {ENTRIES} entries, got {len(tbl)}")
    if not (i_ref_a > 0 and math.isfinite(i_ref_a)):
        raise BenchError(f"i_ref_a must be a positive current, got {i_ref_a!r}")
    work = Path(work).resolve() / corner
    work.mkdir(parents=True, exist_ok=True)
    wr = work / "slice_tran.txt"
    if wr.exists():
        wr.unlink()
    try:
        text = deck_text(netlist, top, corner, wr, i_ref_a=i_ref_a, vdd=vdd, load_ff=load_ff)
    except NetlistError as e:
        raise BenchError(str(e)) from None
    try:
        # a slice session holds ~1.4 GB: take a machine-wide memory slot first (spice/slots.py)
        with memory_slot("slice", SESSION_BYTES):
            t0 = time.time()
            out, _ = run_deck(text, work, "slice")
    except OSError as e:
        raise BenchError(f"ngspice {corner}: cannot run ({e})") from None
    runtime = round(time.time() - t0, 1)
    log = work / "slice.log"
    why = abort_line(log.read_text())
    if why or not parse_echo(out, DONE_TAG) or not wr.is_file():
        if wr.exists():
            wr.unlink()     # the trace of an aborted transient (ngspice writes the part simulated) is no result
        first = why or next((l.strip() for l in log.read_text().splitlines() if "error" in l.lower()), "no error line")
        raise BenchError(f"ngspice {corner}: the transient did not finish ({first}); see {log}")
    data = np.loadtxt(wr, skiprows=1, ndmin=2)
    ncol = 1 + 3 * BITS + 2        # time, X0..X3, Y0 Y0_N .. Y3 Y3_N, i(VPWR), i(VMAC)
    if data.shape[1] != ncol or len(data) < 2:
        raise BenchError(f"{wr}: {data.shape[1]} columns x {len(data)} rows, expected {ncol} columns")
    t = data[:, 0]
    x = [data[:, 1 + i] for i in range(BITS)]
    y = [data[:, 1 + BITS + 2 * b] for b in range(BITS)]
    yn = [data[:, 2 + BITS + 2 * b] for b in range(BITS)]
    # ngspice's branch current flows from + through the source to -: VPWR (+ on VDD) delivers
    # -i(VPWR); VMAC (VDD -> VPWR_M) carries the macro's current as +i(VMAC)
    res = measure(t, x, y, yn, -data[:, ncol - 2], data[:, ncol - 1], vdd=vdd)
    stated = sizer_table.cell(OUT_CELL).swing_v
    expected = table_hex(tuple(tbl))
    res.update({"corner": corner, "expected": expected, "stated_swing_v": stated, "i_ref_a": i_ref_a,
                "runtime_s": runtime, "hold_ns": HOLD_NS, "settle_window_ns": SETTLE_NS, "edge_ns": EDGE_NS,
                "measure_frac": MEASURE_FRAC, "load_ff": load_ff, "vdd_v": vdd, "tstep_max_ns": TSTEP_MAX_NS, "solver": SOLVER,
                "supply_includes_i_ref": True,
                "sequence": list(SEQUENCE)})
    res["pass"] = bool(res["outputs"] == expected and res["min_swing_v"] >= stated and res["settled"])
    order = ["corner", "pass", "outputs", "expected", "min_swing_v", "stated_swing_v", "settled", "settle_ns_max",
             "supply_mean_a", "supply_includes_i_ref", "supply_spread", "supply_per_input_a", "supply_core_mean_a", "supply_core_spread",
             "supply_core_per_input_a", "i_ref_a", "delays_ns", "worst_delay_ns", "runtime_s", "hold_ns",
             "settle_window_ns", "edge_ns", "measure_frac", "load_ff", "vdd_v", "tstep_max_ns", "solver", "sequence", "windows"]
    return {k: res[k] for k in order}


def run_corners(netlist: Path, top: str, tbl: tuple[int, ...], work: Path, *, i_ref_a: float,
                corners=("tt", "ss"), **kw) -> dict[str, dict]:
    """simulate_slice at every corner, in parallel (one ngspice thread per session)."""
    res = pmap(lambda c: simulate_slice(netlist, top, tbl, c, work, i_ref_a=i_ref_a, **kw), corners)
    return dict(zip(corners, res))
