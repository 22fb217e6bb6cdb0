"""Extracted benches of the interface cells (crs_c2d, crs_d2c): DC levels and transient delay.

The cells are biased as a library user biases any crtail cell: testbench.bias.LibraryBias
(the Magic-extracted crs_bias fed by one ideal I_REF, its tracks loaded by the rest of its
gates; the cell stands for testbench.deck.dut_gates of them). No other element on VBN/VBP.
Pins are grouped as in cells/<cell>/bench.py: INPUTS and OUTPUTS are lists of
differential pairs (true, complement) or single rails (name,). A differential input is
driven at MCML levels (VDD and VDD - 0.2 V), a single-rail input at CMOS levels (VGND,
VDD). Expected outputs of every row come from the cell's Verilog model
(verify/vmodel.level_table on the assembled lib/crtail.v), never from a second table.
Limits are the cell's table in the specification, spec/crtail.toml [cells.<cell>] (stated_limits:
also in its datasheet): a differential output at least swing_min_v with the model's sign, a
single-rail output at most vol_max_v low and at least VDD - voh_drop_max_v high, the supply
current at most i_static_max_a in every row, every delay within delay_max_s. The DC check also
bounds the static VPWR current over the input rows: spread (max - min) / mean and mean within
verify.pexsim.spread_limit / supply_window (i_supply_spread_max_rel, i_supply_window_a).
One ngspice session per corner (tt, ss), run in parallel threads.
"""
from __future__ import annotations

import itertools
import time
from pathlib import Path

import numpy as np

from sizer import table
from spec import SpecError
from spec import value as spec_value
from spice import parse_echo
from testbench.bias import LibraryBias, deck_head
from testbench.deck import cross, dut_gates, dut_line, dut_netlist, mean, pmap, run_deck
from verify import pexsim
from verify.pexsim import SWING_TARGET_V, bench

CORNERS = ("tt", "ss")


def _bias(bias: LibraryBias | None) -> LibraryBias:
    """The bias given, else the default build tree's (a cell's bench.py that does not pass one on)."""
    if bias is not None:
        return bias
    from verify.library import library_bias

    return library_bias()


def expected(cell: str) -> dict[tuple[int, ...], tuple[int, ...]]:
    from verify.vmodel import level_table

    b = bench(cell)
    return level_table(cell, tuple(map(tuple, b.INPUTS)), tuple(map(tuple, b.OUTPUTS)))


def rows(cell: str) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=len(bench(cell).INPUTS)))


def levels(group: tuple[str, ...], bit: int, vdd: float) -> list[tuple[str, float]]:
    """Source values for one input group at one logic value."""
    if len(group) == 1:
        return [(group[0], vdd if bit else 0.0)]
    lo = max(0.0, vdd - SWING_TARGET_V)
    return [(group[0], vdd if bit else lo), (group[1], lo if bit else vdd)]


def output_vectors(cell: str, prefix: str = "") -> list[str]:
    return [f"v({prefix}{n})" for g in bench(cell).OUTPUTS for n in g]


def limit(cell: str, key: str):
    """One stated limit of the cell: spec/crtail.toml cells.<cell>.<key> (spec.SpecError, one line, if not stated)."""
    return spec_value(f"cells.{cell}.{key}")


def judge(cell: str, values: list[float], want: tuple[int, ...], vdd: float) -> tuple[bool, list[dict], float]:
    """Check one row's output voltages against the model and the stated limits.
    Returns (ok, per-output records, worst margin in V)."""
    b = bench(cell)
    it = iter(values)
    recs, ok, worst = [], True, None
    for g, bit in zip(b.OUTPUTS, want):
        if len(g) == 2:
            vt, vc = next(it), next(it)
            diff = vt - vc
            margin = (diff if bit else -diff) - limit(cell, "swing_min_v")
            recs.append({"out": g[0], "want": bit, "v_true": round(vt, 4), "v_comp": round(vc, 4),
                         "diff_v": round(diff, 4), "ok": margin >= 0})
        else:
            v = next(it)
            margin = (v - (vdd - limit(cell, "voh_drop_max_v"))) if bit else (limit(cell, "vol_max_v") - v)
            recs.append({"out": g[0], "want": bit, "v": round(v, 4), "ok": margin >= 0})
        ok &= margin >= 0
        worst = margin if worst is None else min(worst, margin)
    return ok, recs, worst


def dc_deck(cell: str, pex: Path, corner: str, bias: LibraryBias, vdds: tuple[float, ...]) -> str:
    spec = table.cell(cell)
    b = bench(cell)
    rs = rows(cell)
    names = [n for g in b.INPUTS for n in g]
    L = deck_head(f"{cell} extracted DC bench on crs_bias, {corner}", corner, [pex], bias)
    L += bias.lines(spec.vdd_v, dut_gates=dut_gates(cell))
    L += [f"V{n} {n} 0 0" for n in names]
    L += [f"VDUT VPWR_DUT 0 {spec.vdd_v}", dut_line(cell, pex)]
    L += [f"C{n} {n} 0 1f" for g in b.OUTPUTS for n in g]
    ctl = [".control", "set noaskquit", "option numdgt=9"]
    for vdd in vdds:
        ctl += bias.alter_vdd(vdd) + [f"alter VDUT dc = {vdd}"]
        for k, row in enumerate(rs):
            for g, bit in zip(b.INPUTS, row):
                ctl += [f"alter V{n} dc = {v:.6g}" for n, v in levels(g, bit, vdd)]
            ctl += ["op", "echo @@ROW " + f"{vdd} {k} " + " ".join(f"$&{v}" for v in output_vectors(cell))
                    + " $&i(VDUT) $&v(VBN) $&v(VBP)"]
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


def dc(cell: str, pex: Path, work: Path, vdds: tuple[float, ...] | None = None, *,
       bias: LibraryBias | None = None) -> dict:
    """Every input row at DC (.op), tt and ss: output levels vs the model and the limits,
    the cell's own supply current (its VPWR on a source of its own) per row, its spread and mean."""
    bias = _bias(bias)
    pex = dut_netlist(cell, pex, bias, work)
    spec = table.cell(cell)
    b = bench(cell)
    vdds = vdds or (spec.vdd_v,)
    rs = rows(cell)
    want = expected(cell)

    def one(corner):
        out, rt = run_deck(dc_deck(cell, pex, corner, bias, vdds), work / corner, f"{cell}_dc")
        got = {(float(t[0]), int(t[1])): [float(x) for x in t[2:]] for t in parse_echo(out, "@@ROW")}
        if len(got) != len(rs) * len(vdds):
            raise RuntimeError(f"ngspice DC {corner}: {len(got)} of {len(rs) * len(vdds)} points; see {work / corner}")
        return corner, got, rt

    t0 = time.time()
    res = pmap(one, CORNERS)
    nout = sum(len(g) for g in b.OUTPUTS)
    rep = {"cell": cell, "vdd_v": spec.vdd_v, "limits": stated_limits(cell), "input_levels":
           "differential inputs at VDD / VDD-0.2 V, single-rail inputs at 0 / VDD",
           "bias": f"extracted crs_bias, I_REF {bias.i_ref_a * 1e9:.0f} nA, the cell standing for "
                   f"{dut_gates(cell)} of its {bias.gates} gates",
           "corners": {}, "passed": True}
    for corner, got, rt in res:
        cr = {"runtime_s": rt, "vdd": {}}
        for vdd in vdds:
            out_rows, worst, imax, cur = [], None, 0.0, []
            for k, row in enumerate(rs):
                v = got[(vdd, k)]
                ok, recs, m = judge(cell, v[:nout], want[row], vdd)
                i = -v[nout]
                imax = max(imax, abs(i))
                cur.append(i)
                out_rows.append({"inputs": row, "outputs": recs, "i_supply_a": i, "vbn": round(v[nout + 1], 4),
                                 "vbp": round(v[nout + 2], 4), "ok": ok})
                worst = m if worst is None else min(worst, m)
                rep["passed"] &= ok
            i_ok = imax <= limit(cell, "i_static_max_a")
            rep["passed"] &= i_ok
            entry = {"rows": out_rows, "worst_margin_v": round(worst, 4), "i_static_max_a": imax, "i_static_ok": i_ok}
            if abs(vdd - spec.vdd_v) < 1e-9:  # the current bounds hold at the cell's own supply
                cc = pexsim.current_checks(cell, cur)
                rep["passed"] &= cc["spread_ok"] and cc["mean_ok"]
                entry.update(cc)
            cr["vdd"][f"{vdd:g}"] = entry
        rep["corners"][corner] = cr
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep


# a key of spec/crtail.toml under the name the cell's reports and datasheet give it
REPORT_NAMES = {"i_supply_spread_max_rel": "i_supply_spread_max"}


def stated_limits(cell: str) -> dict:
    """The cell's stated limits as its reports and datasheet list them, in the specification's order:
    the high-level bound at the cell's VDD (voh_min_v = VDD - voh_drop_max_v), the spread as
    i_supply_spread_max. A cell with no [cells.<cell>] table, or without i_static_max_a (every
    interface cell states it), raises spec.SpecError."""
    lim = spec_value(f"cells.{cell}")
    if not isinstance(lim, dict) or "i_static_max_a" not in lim:
        raise SpecError(f"spec/crtail.toml has no cells.{cell}.i_static_max_a (asked for the limits of {cell})")
    vdd = table.cell(cell).vdd_v
    out = {}
    for k, v in lim.items():
        if k == "voh_drop_max_v":
            out["voh_min_v"] = vdd - v
        else:
            out[REPORT_NAMES.get(k, k)] = tuple(v) if isinstance(v, list) else v
    return out


T_TRANS_S = 2e-9
T_EVENTS_S = (0.5e-6, 2.5e-6)
T_STOP_S = 4.5e-6


def delay_deck(cell: str, pex: Path, corner: str, bias: LibraryBias, loads_f=(5e-15, 50e-15),
               wrfile: str = "{WRFILE}") -> str:
    """One transient: a copy of the cell per load, the first input toggled 0 -> 1 -> 0, all on one crs_bias."""
    b = bench(cell)
    vdd = table.cell(cell).vdd_v
    g_in = b.INPUTS[0]
    e1, e2 = T_EVENTS_S

    def pwl(v0, v1):
        return f"PWL(0 {v0} {e1} {v0} {e1 + T_TRANS_S} {v1} {e2} {v1} {e2 + T_TRANS_S} {v0})"

    L = deck_head(f"{cell} extracted delay bench on crs_bias, {corner}", corner, [pex], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell, len(loads_f)))
    vecs = []
    for k, cl in enumerate(loads_f):
        p = f"c{k}_"
        (n0, v0), *rest = levels(g_in, 0, vdd)
        (_, v1), *rest1 = levels(g_in, 1, vdd)
        L.append(f"V{p}{n0} {p}{n0} 0 {pwl(v0, v1)}")
        for (n, a), (_, c) in zip(rest, rest1):
            L.append(f"V{p}{n} {p}{n} 0 {pwl(a, c)}")
        for g in b.INPUTS[1:]:
            L += [f"V{p}{n} {p}{n} 0 {v}" for n, v in levels(g, 0, vdd)]
        L += [f"V{p}DUT {p}VPWR 0 {vdd}", dut_line(cell, pex, f"X{p}dut", p, f"{p}VPWR")]
        L += [f"C{p}{n} {p}{n} 0 {cl:g}" for n in b.OUTPUTS[0]]
        vecs += [f"v({p}{n})" for n in g_in] + [f"v({p}{n})" for n in b.OUTPUTS[0]] + [f"i(V{p}DUT)"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 0.5n {T_STOP_S:g} 0 2n", f"wrdata {wrfile} {' '.join(vecs)}", "echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def delay(cell: str, pex: Path, work: Path, loads_f: tuple[float, ...] = (5e-15, 50e-15), *,
          bias: LibraryBias | None = None) -> dict:
    """Transient, tt and ss: the (first) input toggles 0 -> 1 -> 0 (2 ns ramps), one DUT copy
    per load (C on every output rail). Delay: from the input's 50 % point (differential
    crossing, or VDD/2) to the output's (differential crossing, or VDD/2); rise and fall."""
    bias = _bias(bias)
    pex = dut_netlist(cell, pex, bias, work)
    spec = table.cell(cell)
    b = bench(cell)
    vdd = spec.vdd_v
    g_in = b.INPUTS[0]
    e1, e2 = T_EVENTS_S
    want = expected(cell)

    def one(corner):
        wr = (work / corner).resolve() / f"{cell}_tran.dat"
        wr.unlink(missing_ok=True)
        out, rt = run_deck(delay_deck(cell, pex, corner, bias, loads_f, str(wr)), work / corner, f"{cell}_tran")
        if "@@DONE" not in out or not wr.exists():
            raise RuntimeError(f"ngspice transient {corner} failed; see {work / corner}")
        return corner, np.loadtxt(wr, skiprows=1), rt

    def sig(d, cols):
        return d[:, cols[0]] - (d[:, cols[1]] if len(cols) > 1 else vdd / 2)

    t0 = time.time()
    res = pmap(one, CORNERS)
    rises_with_input = bool(want[(1,) + (0,) * (len(b.INPUTS) - 1)][0]) != bool(want[(0,) * len(b.INPUTS)][0])
    rep = {"cell": cell, "vdd_v": vdd, "loads_f": list(loads_f), "limits": stated_limits(cell),
           "input_drive": f"ideal {T_TRANS_S * 1e9:g} ns ramps; differential at VDD / VDD-{SWING_TARGET_V} V, "
                          "single-rail 0 / VDD",
           "delay_definition": "input 50 % (differential crossing or VDD/2) to output 50 % "
                               "(differential crossing or VDD/2); worst of rise and fall",
           "corners": {}, "passed": rises_with_input}
    nin, nout = len(g_in), len(b.OUTPUTS[0])
    per = nin + nout + 1
    for corner, d, rt in res:
        t = d[:, 0]
        arcs = []
        for k, cl in enumerate(loads_f):
            base = 1 + per * k
            vin = sig(d, list(range(base, base + nin)))
            vout = sig(d, list(range(base + nin, base + nin + nout)))
            isup = -d[:, base + nin + nout]
            dl = {}
            for ev, rising in ((e1, True), (e2, False)):
                ti = cross(t, vin, ev - 1e-12, rising)
                to = cross(t, vout, ev - 1e-12, rising)  # the output follows the input (Y = A)
                dl["rise" if rising else "fall"] = None if ti is None or to is None else to - ti
            dmax = limit(cell, "delay_max_s")[corner][f"{cl * 1e15:g}fF"]
            ok = all(v is not None and 0 < v <= dmax for v in dl.values())
            ist = [mean(t, isup, e1 - 100e-9, e1 - 1e-9), mean(t, isup, e2 - 100e-9, e2 - 1e-9)]
            arcs.append({"arc": f"{g_in[0]}->{b.OUTPUTS[0][0]}", "load_f": cl, "delay_rise_s": dl["rise"],
                         "delay_fall_s": dl["fall"],
                         "delay_worst_s": max(dl.values()) if all(v is not None for v in dl.values()) else None,
                         "i_static_a": ist, "ok": ok})
            rep["passed"] &= ok
        # load ordering: the largest load slower than the smallest, rise and fall
        lo_a = next(a for a in arcs if a["load_f"] == min(loads_f))
        hi_a = next(a for a in arcs if a["load_f"] == max(loads_f))
        order_ok = len(loads_f) < 2 or all(hi_a[e] is not None and lo_a[e] is not None and hi_a[e] > lo_a[e]
                                           for e in ("delay_rise_s", "delay_fall_s"))
        rep["passed"] &= order_ok
        rep["corners"][corner] = {"arcs": arcs, "load_order_ok": order_ok, "runtime_s": rt}
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep
