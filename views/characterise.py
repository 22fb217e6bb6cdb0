"""Liberty characterisation of the library's logic cells by ngspice on the Magic-extracted
netlists (C parasitics), tt and ss, 0.5 V, 25 C. Results go to lib/crtail_char.json, from
which views/liberty.py (lib/*.lib), views/timing.py (specify blocks in lib/crtail.v) and
verify/datasheet.py are generated.

Which cells: every cell with cells/<cell>/bench.py (INPUTS/OUTPUTS differential pairs) is an
MCML combinational gate characterised here with no extra code. A cell whose bench.py defines
    characterise(cell, netlist, corner, work, settings) -> dict   (the corner record below)
is characterised by that hook instead (sequential / precharged cells); a cell whose bench
brings its own DC sign-off (pex_sim) but no characterise hook is reported as not covered.
Cells without a bench (physical, bias) get a static-current point only (leakage).

Conventions (also written into the Liberty header):
- Inputs: ideal differential linear ramps, true rail VDD-0.2 V -> VDD and complement
  VDD -> VDD-0.2 V (and back), with 20-80 % time of the differential signal v(P)-v(N) equal
  to the table's input transition (the full ramp lasts transition/0.6).
- Delay: from the input's differential crossing v(A)-v(A_N)=0 to the output's differential
  crossing v(Y)-v(Y_N)=0 (50 % of the differential swing).
- Output transition: 20-80 % of the output's differential swing (levels measured before
  the event and at the end of the window).
- Load: the table's capacitance on EACH rail of the output (Y and Y_N), to ground.
- Internal energy: VDD x (charge drawn from the cell's VPWR beyond its static current),
  integrated over the window after the event; the static current steps from its value before
  to its value after at the output crossing. The charge that moves the load capacitors is
  included (MCML steers the tail current: what one rail gains the other loses), so it is
  small and may be negative.
- Static power: MCML draws a constant tail current: per input state, VDD x DC current of
  the cell's own VPWR (from a separate DC operating point), reported as leakage_power per
  state and cell_leakage_power as their mean. The bias generator (reference current,
  replica) is not part of any cell.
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
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizer import table

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "lib" / "crtail_char.json"
VERSION = 1
CORNERS = {"tt": "tt_025C_0v50", "ss": "ss_025C_0v50"}
SWING_V = 0.2                                  # input levels VDD and VDD - SWING_V
SLEWS_NS = (2.0, 10.0, 30.0, 80.0, 200.0)      # index_1: input transition, 20-80 % of the differential input
LOADS_FF = (1.0, 3.0, 10.0, 30.0, 100.0)       # index_2: capacitance on each output rail
SLEW_LO, SLEW_HI = 0.2, 0.8
TEMP_C = 25
T0_NS = 100.0          # first event (input rises); second event (input falls) at T0 + WINDOW
WINDOW_NS = 1000.0
TSTEP_MAX_NS = 2.0
BASE_NS = 50.0         # static-current baseline before an event / at the end of a window
SETTLE_REL = 0.01      # output must have settled to 1 % of its swing at the end of the window
AC_HZ = 1e5
DIGITS = 4             # significant digits kept in the cache (and the Liberty tables)
TIMEOUT_S = 3600


def settings() -> dict:
    return {"version": VERSION, "swing_v": SWING_V, "slews_ns": list(SLEWS_NS), "loads_ff": list(LOADS_FF),
            "slew_thresholds": [SLEW_LO, SLEW_HI], "temp_c": TEMP_C, "t0_ns": T0_NS, "window_ns": WINDOW_NS,
            "tstep_max_ns": TSTEP_MAX_NS, "base_ns": BASE_NS, "ac_hz": AC_HZ, "digits": DIGITS}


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


def kind(cell: str) -> str:
    """'logic' (generic MCML characterisation), 'hook' (the bench's own characterise),
    'uncovered' (logic cell without a way to characterise it), 'physical' (no bench)."""
    b = bench(cell)
    if b is None:
        return "physical"
    if hasattr(b, "characterise"):
        return "hook"
    if hasattr(b, "pex_sim") or table.cell(cell).kind != "mcml":
        return "uncovered"
    return "logic"


def _expected(cell, row):
    from verify.pexsim import expected

    return expected(cell, row)


def arcs(cell: str) -> list[dict]:
    """Every (input, setting of the other inputs) for which some output follows the input.

    outputs: {output true-rail name: 'positive_unate' | 'negative_unate'}."""
    b = bench(cell)
    n = len(b.INPUTS)
    out = []
    for i, (t, c) in enumerate(b.INPUTS):
        for row in itertools.product((0, 1), repeat=n):
            if row[i]:
                continue
            hi = row[:i] + (1,) + row[i + 1:]
            f0, f1 = _expected(cell, row), _expected(cell, hi)
            outs = {b.OUTPUTS[j][0]: ("positive_unate" if f1[j] else "negative_unate")
                    for j in range(len(b.OUTPUTS)) if f0[j] != f1[j]}
            if outs:
                when = {b.INPUTS[j][0]: row[j] for j in range(n) if j != i}
                out.append({"input": t, "input_n": c, "index": i, "row": list(row), "when": when, "outputs": outs})
    return out


def arc_key(a: dict) -> str:
    return a["input"] + ("|" + ",".join(f"{k}={v}" for k, v in a["when"].items()) if a["when"] else "")


# ----------------------------------------------------------------------------- netlists
def netlist_path(cell: str, build: Path) -> Path:
    """The extracted (C) netlist: sign-off's if present, else extracted here from build/gds."""
    p = build / "work" / cell / "ext_pex" / f"{cell}_pex.spice"
    if p.exists():
        return p
    from verify import magic_extract
    from verify.signoff import build_cell

    gds = build / "gds" / f"{cell}.gds"
    if not gds.exists():
        gds, _ = build_cell(cell, build)
    return magic_extract(gds, cell, build / "char" / cell / "ext_pex", "pex")


def fingerprint(cell: str, netlist: Path) -> str:
    """Hash of what the characterisation depends on: the extracted netlist (its subckt body),
    the settings, the cell's sizer row (I_SS, VDD) and its bench declarations."""
    from verify.mcml_bench import _subckt_lines

    h = hashlib.sha256()
    h.update(json.dumps(settings(), sort_keys=True).encode())
    s = table.cell(cell)
    h.update(f"{s.vdd_v} {s.iss_a} {s.pins}".encode())
    b = bench(cell)
    if b is not None:
        h.update(repr((getattr(b, "INPUTS", None), getattr(b, "OUTPUTS", None), getattr(b, "REPLICA", None))).encode())
        if table.devices(cell):
            h.update("\n".join(_subckt_lines(netlist, cell)).encode())
    elif table.devices(cell):
        h.update("\n".join(_subckt_lines(netlist, cell)).encode())
    return h.hexdigest()[:16]


# ----------------------------------------------------------------------------- decks
def _kit() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def _dut(cell: str, netlist: Path, inst: str, nodes: dict[str, str]) -> str:
    from verify.magic import subckt_ports
    from verify.mcml_bench import ALIASES

    names = [ALIASES.get(p, p) for p in subckt_ports(netlist, cell)]
    return f"{inst} {' '.join(nodes.get(n, n) for n in names)} {cell}"


def _pwl(lo: float, hi: float, slew_ns: float) -> str:
    t_full = slew_ns / (SLEW_HI - SLEW_LO)
    e1, e2 = T0_NS, T0_NS + WINDOW_NS
    return f"PWL(0 {lo} {e1}n {lo} {e1 + t_full:.6g}n {hi} {e2}n {hi} {e2 + t_full:.6g}n {lo})"


def _pwl_vec(lo: float, hi: float, slew_ns: float) -> str:
    t_full = slew_ns / (SLEW_HI - SLEW_LO)
    e1, e2 = T0_NS, T0_NS + WINDOW_NS
    return f"[ 0 {lo} {e1}n {lo} {e1 + t_full:.6g}n {hi} {e2}n {hi} {e2 + t_full:.6g}n {lo} ]"


def session_deck(cell: str, netlist: Path, corner: str, copies: list[tuple[dict, float]],
                 slews_ns: list[float], static: bool, wrbase: str) -> str:
    """One ngspice session: a DUT copy per (arc, load), transients looping over the slews
    (alter of the PWL sources); optionally a static copy for DC states and AC bias-pin C."""
    from verify.mcml_bench import _bias_lines

    b = bench(cell)
    spec = table.cell(cell)
    vdd, lo = spec.vdd_v, spec.vdd_v - SWING_V
    L = [f"* {cell} characterisation {corner}", f".lib {_kit()} {corner}", f".temp {TEMP_C}",
         f".include {Path(netlist).resolve()}"]
    L += _bias_lines(cell, vdd, filtered=True)
    vecs, switching = [], []
    for k, (a, cl) in enumerate(copies):
        p = f"k{k}_"
        nodes = {"VPWR": f"{p}VPWR", "VGND": "VGND", "VBN": "VBN", "VBP": "VBP"}
        for j, (t, c) in enumerate(b.INPUTS):
            nodes[t], nodes[c] = p + t, p + c
            if j == a["index"]:
                L += [f"V{p}{t} {p}{t} 0 {_pwl(lo, vdd, slews_ns[0])}", f"V{p}{c} {p}{c} 0 {_pwl(vdd, lo, slews_ns[0])}"]
                switching += [(f"V{p}{t}", lo, vdd), (f"V{p}{c}", vdd, lo)]
            else:
                bit = a["row"][j]
                L += [f"V{p}{t} {p}{t} 0 {vdd if bit else lo}", f"V{p}{c} {p}{c} 0 {lo if bit else vdd}"]
        for t, c in b.OUTPUTS:
            nodes[t], nodes[c] = p + t, p + c
            L += [f"C{p}{t} {p}{t} 0 {cl}f", f"C{p}{c} {p}{c} 0 {cl}f"]
        L += [f"V{p}DUT {p}VPWR 0 {vdd}", _dut(cell, netlist, f"X{p}dut", nodes)]
        t, c = b.INPUTS[a["index"]]
        vecs += [f"v({p}{o})" for oc in b.OUTPUTS for o in oc] + [f"i(V{p}DUT)", f"i(V{p}{t})", f"i(V{p}{c})"]
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    if static:
        p = "s_"
        nodes = {"VPWR": f"{p}VPWR", "VGND": "VGND", "VBN": f"{p}VBN", "VBP": f"{p}VBP"}
        for t, c in b.INPUTS:
            nodes[t], nodes[c] = p + t, p + c
            L += [f"V{p}{t} {p}{t} 0 {vdd}", f"V{p}{c} {p}{c} 0 {lo}"]
        for t, c in b.OUTPUTS:
            nodes[t], nodes[c] = p + t, p + c
        L += [f"V{p}DUT {p}VPWR 0 {vdd}", f"V{p}BN {p}VBN VBN dc 0 ac 1", f"V{p}BP {p}VBP VBP dc 0 ac 0",
              _dut(cell, netlist, f"X{p}dut", nodes)]
        for r, row in enumerate(itertools.product((0, 1), repeat=len(b.INPUTS))):
            for (t, c), bit in zip(b.INPUTS, row):
                ctl += [f"alter V{p}{t} dc = {vdd if bit else lo}", f"alter V{p}{c} dc = {lo if bit else vdd}"]
            ctl += ["op", f"echo @@S {r} $&i(V{p}DUT)"]
        ctl += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cac = imag(i(V{p}BN))", "echo @@AC VBN $&cac",
                f"alter @V{p}BN[acmag] = 0", f"alter @V{p}BP[acmag] = 1",
                f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"let cac = imag(i(V{p}BP))", "echo @@AC VBP $&cac"]
    for si, s in enumerate(slews_ns):
        if si:
            ctl += [f"alter @{name}[pwl] = {_pwl_vec(a, bb, s)}" for name, a, bb in switching]
        ctl += [f"tran 0.5n {T0_NS + 2 * WINDOW_NS}n 0 {TSTEP_MAX_NS}n",
                f"wrdata {wrbase}_{si}.dat {' '.join(vecs)}", f"echo @@T {si}", "destroy all"]
    ctl += ["echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


# ----------------------------------------------------------------------------- measurement
def _first_cross(t, y, level, t_from, rising):
    k0 = int(np.searchsorted(t, t_from))
    s = y[k0:] - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(idx):
        return None
    k = k0 + int(idx[0])
    return float(t[k] + (t[k + 1] - t[k]) * (level - y[k]) / (y[k + 1] - y[k]))


def _mean(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def _integral(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]))


def measure(cell: str, d: np.ndarray, k: int, a: dict, slew_ns: float, vdd: float) -> dict:
    """Delays, transitions, energy and input charge of copy k in one transient (columns of d)."""
    b = bench(cell)
    no = len(b.OUTPUTS)
    ncol = 2 * no + 3
    t = d[:, 0] * 1e9  # ns
    def col(j):
        return d[:, 1 + k * ncol + j]
    isup = -col(2 * no)
    iin_t, iin_c = col(2 * no + 1), col(2 * no + 2)
    t_full = slew_ns / (SLEW_HI - SLEW_LO)
    res = {}
    first = next(iter(a["outputs"]))
    for ev, in_rising in ((T0_NS, True), (T0_NS + WINDOW_NS, False)):
        t_in = ev + t_full / 2
        end = ev + WINDOW_NS - 1.0
        for j, (yt, yc) in enumerate(b.OUTPUTS):
            if yt not in a["outputs"]:
                continue
            dy = col(2 * j) - col(2 * j + 1)
            l0 = _mean(t, dy, ev - BASE_NS, ev - 0.5)
            l1 = _mean(t, dy, end - 20.0, end)
            rising = l1 > l0
            want = in_rising == (a["outputs"][yt] == "positive_unate")
            if rising != want or abs(l1 - l0) < 0.5 * SWING_V:
                raise RuntimeError(f"{cell} {arc_key(a)} slew {slew_ns}: {yt} did not switch as expected "
                                   f"({l0:.3f} -> {l1:.3f} V)")
            tail = dy[(t >= end - 100.0) & (t <= end)]
            if np.ptp(tail) > SETTLE_REL * abs(l1 - l0):
                raise RuntimeError(f"{cell} {arc_key(a)} slew {slew_ns}: {yt} not settled at the end of the window "
                                   f"({np.ptp(tail) * 1e3:.2f} mV in the last 100 ns)")
            tx = _first_cross(t, dy, 0.0, ev, rising)
            t20 = _first_cross(t, dy, l0 + SLEW_LO * (l1 - l0), ev, rising)
            t80 = _first_cross(t, dy, l0 + SLEW_HI * (l1 - l0), ev, rising)
            if None in (tx, t20, t80):
                raise RuntimeError(f"{cell} {arc_key(a)}: no crossing of {yt}")
            edge = "rise" if rising else "fall"
            res[f"{yt}:delay_{edge}"] = tx - t_in
            res[f"{yt}:trans_{edge}"] = t80 - t20
            if yt == first:
                i0 = _mean(t, isup, ev - BASE_NS, ev - 0.5)
                i1 = _mean(t, isup, end - BASE_NS, end)
                q = _integral(t, isup, ev, end) * 1e-9 - (i0 * (tx - ev) + i1 * (end - tx)) * 1e-9
                res[f"energy_{edge}"] = vdd * q * 1e15  # fJ
        # input charge per rail: charge delivered into the pin / voltage step
        for name, i_src, rail_rising in ((a["input"], iin_t, in_rising), (a["input_n"], iin_c, not in_rising)):
            i0 = _mean(t, i_src, ev - BASE_NS, ev - 0.5)
            q = -_integral(t, i_src - i0, ev, end) * 1e-9
            res[f"{name}:cap_{'rise' if rail_rising else 'fall'}"] = q / SWING_V * 1e15 * (1 if rail_rising else -1)
    return res


def _run(deck: str, work: Path, name: str) -> str:
    from verify.spice import run_ngspice

    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{name}.sp"
    sp.write_text(deck)
    p = run_ngspice(sp, work, timeout=TIMEOUT_S)
    (work / f"{name}.log").write_text(p.stdout + p.stderr)
    if "@@DONE" not in p.stdout:
        raise RuntimeError(f"ngspice session {work / name}.sp failed; see {work / name}.log")
    return p.stdout


def run_session(cell: str, netlist: Path, corner: str, arcs_: list[dict], loads_ff, slews_ns, static: bool,
                work: Path, name: str) -> dict:
    """Simulate arcs_ x loads at every slew in one session; return raw per-point results."""
    work = Path(work).resolve()
    copies = [(a, cl) for a in arcs_ for cl in loads_ff]
    wrbase = str(work / name)
    t0 = time.time()
    out = _run(session_deck(cell, netlist, corner, copies, list(slews_ns), static, wrbase), work, name)
    vdd = table.cell(cell).vdd_v
    pts = []
    for si, s in enumerate(slews_ns):
        d = np.loadtxt(f"{wrbase}_{si}.dat", skiprows=1)
        for k, (a, cl) in enumerate(copies):
            pts.append({"arc": arc_key(a), "slew_ns": s, "load_ff": cl, **measure(cell, d, k, a, s, vdd)})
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
    return [{"arcs": v, "static": i == 0, "name": f"in{i}"} for i, v in sorted(by_in.items())]


def assemble(cell: str, corner: str, sessions: list[dict]) -> dict:
    """Corner record: per arc the tables (slew x load), per pin capacitance, statics."""
    b = bench(cell)
    vdd = table.cell(cell).vdd_v
    pts = [p for s in sessions for p in s["points"]]
    rec = {"arcs": [], "pins": {}, "static_w": [], "runtime_s": round(sum(s["runtime_s"] for s in sessions), 1)}
    for a in arcs(cell):
        key = arc_key(a)
        grid = {(p["slew_ns"], p["load_ff"]): p for p in pts if p["arc"] == key}
        tab = lambda f: [[rnd(grid[(s, c)][f]) for c in LOADS_FF] for s in SLEWS_NS]  # noqa: E731
        entry = {"key": key, "input": a["input"], "input_n": a["input_n"], "when": a["when"], "outputs": {}}
        for yt, sense in a["outputs"].items():
            entry["outputs"][yt] = {"sense": sense, "cell_rise": tab(f"{yt}:delay_rise"), "cell_fall": tab(f"{yt}:delay_fall"),
                                    "rise_transition": tab(f"{yt}:trans_rise"), "fall_transition": tab(f"{yt}:trans_fall")}
        entry["energy_rise"], entry["energy_fall"] = tab("energy_rise"), tab("energy_fall")
        rec["arcs"].append(entry)
    for t, c in b.INPUTS:
        for pin in (t, c):
            r = [p[f"{pin}:cap_rise"] for p in pts if f"{pin}:cap_rise" in p]
            f = [p[f"{pin}:cap_fall"] for p in pts if f"{pin}:cap_fall" in p]
            rec["pins"][pin] = {"rise_capacitance": rnd(float(np.mean(r))), "fall_capacitance": rnd(float(np.mean(f)))}
    st = next(s for s in sessions if "static_a" in s)
    rec["static_w"] = [rnd(vdd * i) for i in st["static_a"]]
    for pin, v in st["bias_cap_ff"].items():
        rec["pins"][pin] = {"capacitance": rnd(v)}
    return rec


def static_only(cell: str, netlist: Path | None, corner: str, work: Path) -> dict:
    """A cell without logic: DC supply current of its VPWR (0 without devices)."""
    from verify.mcml_bench import _bias_lines

    if netlist is None or not table.devices(cell):
        return {"static_w": [0.0], "pins": {}, "runtime_s": 0.0}
    vdd = table.cell(cell).vdd_v
    t0 = time.time()
    ref = next(c for c, s in table.load_cells().items() if s.kind == "mcml")  # any MCML cell's bias network
    L = [f"* {cell} static {corner}", f".lib {_kit()} {corner}", f".temp {TEMP_C}", f".include {Path(netlist).resolve()}"]
    L += _bias_lines(ref, vdd)
    L += [f"VDUT VPWR_DUT 0 {vdd}", _dut(cell, netlist, "Xdut", {"VPWR": "VPWR_DUT"}),
          ".control", "set noaskquit", "op", "echo @@S 0 $&i(VDUT)", "echo @@DONE", "quit", ".endc", ".end"]
    out = _run("\n".join(L) + "\n", Path(work).resolve(), f"{cell}_static")
    i = next(-float(l.split()[2]) for l in out.splitlines() if l.startswith("@@S"))
    return {"static_w": [rnd(vdd * i)], "pins": {}, "runtime_s": round(time.time() - t0, 1)}


# ----------------------------------------------------------------------------- re-simulation (checks)
def pick(cell: str, rng) -> dict:
    """One random table point of a cell: corner, arc, output, slew and load index."""
    a = rng.choice(arcs(cell))
    return {"corner": rng.choice(sorted(CORNERS)), "arc": a, "output": rng.choice(sorted(a["outputs"])),
            "si": rng.randrange(len(SLEWS_NS)), "li": rng.randrange(len(LOADS_FF))}


def resimulate(cell: str, netlist: Path, p: dict, work: Path) -> dict:
    """Re-simulate one table point in a deck of its own (one DUT copy, one slew)."""
    r = run_session(cell, netlist, p["corner"], [p["arc"]], [LOADS_FF[p["li"]]], [SLEWS_NS[p["si"]]], False,
                    work, f"resim_{p['corner']}")
    return r["points"][0]


# ----------------------------------------------------------------------------- cache
def load_cache(path: Path = CACHE) -> dict:
    if path.exists():
        return json.loads(path.read_text())
    return {"settings": settings(), "cells": {}}


def save_cache(data: dict, path: Path = CACHE) -> None:
    data["settings"] = settings()
    data["cells"] = {k: data["cells"][k] for k in sorted(data["cells"])}
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")
    os.replace(tmp, path)


def _size(netlist: Path) -> int:
    return sum(1 for l in Path(netlist).read_text().splitlines() if l[:1] in "XxCc")


def characterise(cells: list[str], build: Path, jobs: int, force: bool = False, log=print) -> dict:
    """Characterise the stale cells of `cells` (all sessions of all cells in one pool)."""
    data = load_cache()
    build = Path(build)
    todo, fps, nets = [], {}, {}
    for c in cells:
        k = kind(c)
        if k == "uncovered":
            log(f"  {c}: not characterised (its bench brings its own DC sign-off and no characterise hook)")
            data["cells"].pop(c, None)
            continue
        try:
            nets[c] = netlist_path(c, build) if table.devices(c) else None
        except Exception as e:  # a cell still being built by someone: say so, keep its old record
            log(f"  {c}: not characterised (no extracted netlist: {type(e).__name__}: {e})")
            continue
        fps[c] = fingerprint(c, nets[c]) if nets[c] else fingerprint(c, Path("/dev/null"))
        old = data["cells"].get(c)
        if not force and old and old.get("fingerprint") == fps[c]:
            continue
        todo.append(c)
    if not todo:
        log("characterisation: every cell current (lib/crtail_char.json)")
        return data
    t0 = time.time()
    work = build / "char"
    tasks = []  # (weight, fn)
    results: dict = {}
    for c in todo:
        k = kind(c)
        for corner in CORNERS:
            w = work / c / corner
            if k == "logic":
                for s in plan(c):
                    tasks.append((len(s["arcs"]) * _size(nets[c]),
                                  (c, corner, s["name"]),
                                  (lambda c=c, corner=corner, s=s, w=w: run_session(
                                      c, nets[c], corner, s["arcs"], LOADS_FF, SLEWS_NS, s["static"], w, s["name"]))))
            elif k == "hook":
                tasks.append((100, (c, corner, "hook"),
                              (lambda c=c, corner=corner, w=w: bench(c).characterise(c, nets[c], corner, w, settings()))))
            else:
                tasks.append((1, (c, corner, "static"), (lambda c=c, corner=corner, w=w: static_only(c, nets[c], corner, w))))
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
    data["failed"] = failed
    for c in todo:
        if c in failed:
            continue
        k = kind(c)
        rec = {"fingerprint": fps[c], "kind": k, "corners": {}}
        for corner in CORNERS:
            if k == "logic":
                rec["corners"][corner] = assemble(c, corner, [results[(c, corner, s["name"])] for s in plan(c)])
            elif k == "hook":
                rec["corners"][corner] = results[(c, corner, "hook")]
            else:
                rec["corners"][corner] = results[(c, corner, "static")]
        data["cells"][c] = rec
    wall = round(time.time() - t0, 1)
    log(f"characterisation: {len(todo)} cell(s) in {wall:.0f} s wall ({jobs} job(s))")
    data["last_run"] = {"cells": todo, "wall_s": wall, "jobs": jobs}
    return data


def stale(cells: list[str], build: Path) -> list[str]:
    data = load_cache()
    out = []
    for c in cells:
        if kind(c) == "uncovered":
            continue
        n = netlist_path(c, build) if table.devices(c) else None
        fp = fingerprint(c, n) if n else fingerprint(c, Path("/dev/null"))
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
    a = ap.parse_args(argv)
    known = table.load_cells()
    cells = a.cells or sorted(known)
    for c in cells:
        if c not in known:
            print(f"error: unknown cell {c!r}", file=sys.stderr)
            return 2
    if a.check:
        s = stale(cells, a.build)
        print("stale: " + (" ".join(s) if s else "none"))
        return 1 if s else 0
    data = characterise(cells, a.build, a.jobs, a.force)
    failed = data.pop("failed", [])
    data.pop("last_run", None)
    data.pop("runs", None)
    save_cache(data)
    if not a.no_views:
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
