"""The DC row check of an MCML cell on its extracted netlist (parasitic C), tt and ss, on the library's own bias.

A cell has a bench when cells/<cell>/bench.py defines
    INPUTS  = [("A", "A_N"), ...]        differential input pairs (true, complement)
    OUTPUTS = [("Y", "Y_N"), ...]
and the expected outputs of every row come from the cell's Verilog model in
lib/crtail.v (verify/vmodel.py), the same model the library ships.

Bias: testbench.bias.LibraryBias — the Magic-extracted crs_bias fed by one ideal I_REF,
VBN/VBP loaded by the rest of its GATES_PER_BIAS gates (the cell under test stands for
testbench.deck.dut_gates(cell) of them). No other element touches VBN or VBP.
Inputs at VDD (high) and VDD - 0.2 V (low). Every input row is solved at DC (.op) in one
ngspice session per corner. The cell's VPWR is a source of its own (VDUT).

Pass, at tt and ss (every limit from the specification, spec/crtail.toml):
  - every row: each output pair has the model's sign and at least the stated swing
    (cells.<cell>.swing_min_v, read as sizer.table CellSpec.swing_v);
  - constant current: the cell's static VPWR current over all rows, spread = (max - min) / mean,
    at most spread_limit(cell): cells.<cell>.i_supply_spread_max_rel, else checks.i_spread_max_rel
    for every MCML logic cell;
  - the mean VPWR current within supply_window(cell): cells.<cell>.i_supply_window_a, else
    +-checks.i_window_rel of the cell's nominal current (iss_a of crs_buf_x1 per crs_buf_x1 tail
    width, testbench.deck.tail_units) — a dead tail or a doubled current fails.

The ideal replica bias (replica_bias_lines, replica_deck, replica_run) stays here only
for sizer/mux_model.py's model-vs-simulation comparison; it is never a sign-off condition.
"""
from __future__ import annotations

import importlib
import itertools
import time
from pathlib import Path

import numpy as np

from sizer import table
from spec import cell as spec_cell
from spec import value as spec_value
from spice import kit_lib, parse_echo, subckt_ports
from testbench.bias import INPUT_LOW_DROP_V, LOAD_CELL, LibraryBias, deck_head
from testbench.deck import dut_gates, dut_line, dut_netlist, input_alters, input_sources, pmap, run_deck, tail_units

CORNERS = ("tt", "ss")
SWING_TARGET_V = INPUT_LOW_DROP_V  # MCML input low level is VDD - this; the replica's set point


def has_bench(cell: str) -> bool:
    return (Path(__file__).parent.parent / "cells" / cell / "bench.py").exists()


def bench(cell: str):
    """cells/<cell>/bench.py (INPUTS, OUTPUTS, BENCHES, REPLICA, pex_sim ...); its limits are in spec/crtail.toml."""
    return importlib.import_module(f"cells.{cell}.bench")


def rows(cell: str) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=len(bench(cell).INPUTS)))


def expected(cell: str, row: tuple[int, ...]) -> tuple[int, ...]:
    """The Verilog model's output bits for one input row."""
    from verify.vmodel import truth_table

    b = bench(cell)
    return truth_table(cell, tuple(map(tuple, b.INPUTS)), tuple(map(tuple, b.OUTPUTS)))[tuple(row)]


# ----------------------------------------------------------------------------- current bounds
def is_mcml_logic(cell: str) -> bool:
    return table.cell(cell).kind == "mcml"


def spread_limit(cell: str) -> float | None:
    """Bound on (max - min) / mean of the static VPWR current: the specification's
    cells.<cell>.i_supply_spread_max_rel, else checks.i_spread_max_rel for an MCML logic cell, else none."""
    own = spec_cell(cell).get("i_supply_spread_max_rel")
    if own is not None:
        return float(own)
    return float(spec_value("checks.i_spread_max_rel")) if is_mcml_logic(cell) else None


def nominal_current_a(cell: str) -> float:
    """The cell's nominal VPWR current: crs_buf_x1's I_SS per unit of its tail width x the cell's tail width."""
    return tail_units(cell) * table.cell(LOAD_CELL).iss_a


def supply_window(cell: str) -> tuple[float, float, str]:
    """(low, high, how stated) for the cell's mean static VPWR current: the specification's
    cells.<cell>.i_supply_window_a, else +-checks.i_window_rel of the nominal current."""
    own = spec_cell(cell).get("i_supply_window_a")
    if own is not None:
        lo, hi = own
        return float(lo), float(hi), f"spec/crtail.toml cells.{cell}.i_supply_window_a"
    i0 = nominal_current_a(cell)
    rel = float(spec_value("checks.i_window_rel"))
    return ((1 - rel) * i0, (1 + rel) * i0,
            f"+-{rel:.0%} of {i0 * 1e9:.0f} nA ({tail_units(cell):g} x crs_buf_x1 tail width x its I_SS; "
            "spec/crtail.toml checks.i_window_rel)")


def spread(currents) -> float:
    c = np.asarray(list(currents), dtype=float)
    return float((c.max() - c.min()) / c.mean())


def current_checks(cell: str, currents: list[float]) -> dict:
    """Spread and mean-window checks of one corner's static VPWR currents (one per input state)."""
    lim = spread_limit(cell)
    lo, hi, how = supply_window(cell)
    s, m = spread(currents), float(np.mean(currents))
    return {"i_supply_min_a": float(min(currents)), "i_supply_max_a": float(max(currents)), "i_supply_mean_a": m,
            "i_supply_spread_rel": s, "i_supply_spread_max": lim, "spread_ok": lim is None or s <= lim,
            "i_supply_window_a": [lo, hi], "i_supply_window_source": how, "mean_ok": lo <= m <= hi}


# ----------------------------------------------------------------------------- the DC row check
def deck(cell: str, pex: Path, corner: str, rows_: list[tuple[int, ...]], bias: LibraryBias,
         i_ref_a: float | None = None) -> str:
    """One session: every row at .op; echoes @@ROW k <outputs> v(VBN) v(VBP) i(VDUT) i(VBIAS)."""
    spec = table.cell(cell)
    b = bench(cell)
    vdd = spec.vdd_v
    L = deck_head(f"{cell} extracted DC bench on crs_bias, {corner}", corner, [pex], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell), i_ref_a=i_ref_a)
    L += input_sources(b.INPUTS, rows_[0] if rows_ else (0,) * len(b.INPUTS), vdd)
    L += [f"VDUT VPWR_DUT 0 {vdd}", dut_line(cell, pex)]
    outs = [n for o in b.OUTPUTS for n in o]
    ctl = [".control", "set noaskquit", "option numdgt=9"]
    for k, row in enumerate(rows_):
        ctl += input_alters(b.INPUTS, row, vdd) + ["op"]
        ctl.append(f"echo @@ROW {k} " + " ".join(f"$&v({n})" for n in outs) + " $&v(VBN) $&v(VBP) $&i(VDUT) $&i(VBIAS)")
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def run(cell: str, pex: Path, work: Path, bias: LibraryBias, i_ref_a: float | None = None,
        corners=CORNERS) -> dict:
    """The sign-off's DC check (see the module docstring); i_ref_a overrides I_REF (damage tests)."""
    b = bench(cell)
    spec = table.cell(cell)
    rs = rows(cell)
    nout = len(b.OUTPUTS)
    work = Path(work)
    pex = dut_netlist(cell, pex, bias, work)

    def one(corner):
        out, rt = run_deck(deck(cell, pex, corner, rs, bias, i_ref_a), work / corner, f"{cell}_{corner}")
        got = {int(t[0]): [float(x) for x in t[1:]] for t in parse_echo(out, "@@ROW")}
        if len(got) != len(rs):
            raise RuntimeError(f"ngspice {corner}: got {len(got)} of {len(rs)} operating points; "
                               f"see {work / corner}/{cell}_{corner}.log")
        return corner, got, rt

    t0 = time.time()
    report = {"cell": cell, "stated_swing_v": spec.swing_v, "vdd_v": spec.vdd_v, "iss_a": spec.iss_a,
              "bias": f"extracted crs_bias, I_REF {(i_ref_a or bias.i_ref_a) * 1e9:.0f} nA, {bias.gates} gates per bias, "
                      f"the cell standing for {dut_gates(cell)}",
              "i_ref_a": i_ref_a or bias.i_ref_a, "input_levels": f"VDD / VDD-{SWING_TARGET_V} V",
              "corners": {}, "passed": True}
    for corner, got, rt in pmap(one, corners):
        cr, worst, cur = [], None, []
        swing_ok = True
        for k, row in enumerate(rs):
            v = got[k]
            want = expected(cell, row)
            outs = []
            for j in range(nout):
                vt, vc = v[2 * j], v[2 * j + 1]
                diff = vt - vc
                margin = diff if want[j] else -diff
                ok = margin >= spec.swing_v
                worst = margin if worst is None else min(worst, margin)
                outs.append({"out": b.OUTPUTS[j][0], "want": want[j], "v_true": round(vt, 4),
                             "v_comp": round(vc, 4), "diff_v": round(diff, 4), "swing_v": round(margin, 4), "ok": ok})
                swing_ok &= ok
            vbn, vbp, idut, ibias = v[2 * nout:2 * nout + 4]
            cur.append(-idut)
            cr.append({"inputs": row, "outputs": outs, "swing_v": round(min(o["swing_v"] for o in outs), 4),
                       "vbn": round(vbn, 4), "vbp": round(vbp, 4), "i_supply_a": -idut, "i_bias_cell_a": -ibias})
        cc = current_checks(cell, cur)
        ok = swing_ok and cc["spread_ok"] and cc["mean_ok"]
        report["passed"] &= ok
        report["corners"][corner] = {"rows": cr, "worst_swing_v": round(worst, 4), "swing_ok": swing_ok, **cc,
                                     "passed": ok, "runtime_s": rt}
    report["runtime_s"] = round(time.time() - t0, 1)
    return report


# ----------------------------------------------------------------------------- the ideal replica (comparison only)
def replica_devices(cell: str):
    """The cell's tail, load and the chain of 'on' devices between them (replica half-circuit).

    bench.REPLICA names that chain from the output down (default: the device driven
    by the first input); the number of tails splits the reference current."""
    devs = table.devices(cell)
    b = bench(cell)
    tails = [d for d in devs if d.g == "VBN"]
    load = next(d for d in devs if d.g == "VBP")
    names = getattr(b, "REPLICA", None)
    chain = ([next(d for d in devs if d.name == n) for n in names] if names
             else [next(d for d in devs if d.g == b.INPUTS[0][0])])
    return tails, load, chain


def replica_bias_lines(cell: str, vdd: float) -> list[str]:
    """The old ideal bias (comparison only): VBN from I_SS per tail into a tail diode, VBP from a
    replica half-circuit held at VDD - 0.2 V by an ideal amplifier (gain 1e4). VPWR/VGND included."""
    spec = table.cell(cell)
    tails, load, chain = replica_devices(cell)
    tail = tails[0]
    iss = spec.iss_a / len(tails)

    def x(name, nodes, d):
        return f"{name} {nodes} {d.model} W={d.w:g} L={d.l:g} m={d.nf * d.m}"

    L = [f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"Iref VPWR VBN {iss:g}", x("Xbn", "VBN VBN VGND VGND", tail),
         x("Xrl", "REP VBP VPWR REP", load)]
    for k, d in enumerate(chain):
        top = "REP" if k == 0 else f"RC{k}"
        bot = f"RC{k + 1}" if k + 1 < len(chain) else "RT"
        L.append(x(f"Xrp{k}", f"{top} VPWR {bot} VGND", d))
    L += [x("Xrt", "RT VBN VGND VGND", tail), "Etgt TGT 0 VPWR 0 1", f"Vset TGT TGTS {SWING_TARGET_V}",
          "Ebp VBP 0 REP TGTS 1e4"]
    return L


def replica_deck(cell: str, pex: Path, corner: str, rows_: list[tuple[int, ...]], out: Path) -> str:
    """The DC deck on the ideal replica bias (sizer/mux_model.py compares its model with it)."""
    spec = table.cell(cell)
    b = bench(cell)
    vdd = spec.vdd_v
    ports = subckt_ports(pex, cell)
    L = [f"* {cell} DC bench on the ideal replica bias, {corner}", f".lib {kit_lib()} {corner}",
         f".include {Path(pex).resolve()}"] + replica_bias_lines(cell, vdd)
    L += input_sources(b.INPUTS, (1,) * len(b.INPUTS), vdd)
    L += [f"VDUT VPWR_DUT 0 {vdd}", f"Xdut {' '.join('VPWR_DUT' if p == 'VPWR' else p for p in ports)} {cell}"]
    meas = [n for o in b.OUTPUTS for n in o]
    ctl = [".control", "set noaskquit"]
    for k, row in enumerate(rows_):
        ctl += input_alters(b.INPUTS, row, vdd) + ["op"]
        ctl.append(f"echo @@ROW {k} " + " ".join(f"$&v({n})" for n in meas) + " $&v(VBN) $&v(VBP) $&i(VDUT)")
    ctl += ["quit", ".endc", ".end"]
    text = "\n".join(L + ctl) + "\n"
    Path(out).write_text(text)
    return text


def replica_run(cell: str, pex: Path, work: Path) -> dict:
    """Every row on the ideal replica bias, tt and ss: swing per row (comparison only, never a pass condition
    of the sign-off; "passed" says whether the stated swing is reached on that ideal bias)."""
    spec = table.cell(cell)
    b = bench(cell)
    rs = rows(cell)
    nout = len(b.OUTPUTS)
    work = Path(work).resolve()

    def one(corner):
        w = work / corner
        w.mkdir(parents=True, exist_ok=True)
        out, rt = run_deck(replica_deck(cell, pex, corner, rs, w / f"{cell}_{corner}.sp"), w, f"{cell}_{corner}")
        got = {int(t[0]): [float(x) for x in t[1:]] for t in parse_echo(out, "@@ROW")}
        if len(got) != len(rs):
            raise RuntimeError(f"ngspice {corner}: got {len(got)} of {len(rs)} operating points; see {w}")
        return corner, got, rt

    rep = {"cell": cell, "bias": "ideal replica (comparison only)", "stated_swing_v": spec.swing_v,
           "corners": {}, "passed": True}
    for corner, got, rt in pmap(one, CORNERS):
        cr, worst = [], None
        for k, row in enumerate(rs):
            v = got[k]
            want = expected(cell, row)
            m = min((v[2 * j] - v[2 * j + 1]) * (1 if want[j] else -1) for j in range(nout))
            worst = m if worst is None else min(worst, m)
            cr.append({"inputs": row, "swing_v": round(m, 4), "vbn": v[2 * nout], "vbp": v[2 * nout + 1],
                       "i_supply_a": -v[2 * nout + 2]})
        rep["passed"] &= worst >= spec.swing_v
        rep["corners"][corner] = {"rows": cr, "worst_swing_v": round(worst, 4), "runtime_s": rt}
    return rep

