"""Benches for MCML cells at 0.5 V on a netlist given as a path (sizer CDL or Magic-extracted), on the library's bias.
"The paper" below: "Low-Voltage MOS Current Mode Logic Multiplexer" (its equation numbers).

Bias: testbench.bias.LibraryBias (the Magic-extracted crs_bias fed by one ideal I_REF, its
VBN/VBP loaded by the rest of the GATES_PER_BIAS gates a crs_bias serves; the benched
copies of the cell stand for testbench.deck.dut_gates of them). No other element touches
VBN or VBP. The DUT is connected by port name (CDL and Magic's port order both work) and
has its own supply source. Inputs are differential: true at VDD, complement at VDD - 0.2 V
(and vice versa).

Functions (each returns a JSON-able dict; one ngspice session per corner, sessions in parallel threads):
  delay_energy      transient, ideal PWL inputs (2 ns 0-100 %), per input arc and load; passes when every
                    delay is at most the cell's stated delay (spec/crtail.toml cells.<cell>.delay_max_s, per
                    corner and load) and the 50 fF delay exceeds the 5 fF delay on every arc (rise and fall)
  off_pair_residual deselected-pair current of crs_mux2tt vs eq. 5a of the paper (within checks.residual_tol_rel)
  min_supply        lowest VDD (all supplies moved: LibraryBias.alter_vdd) with every row right by >= checks.vmin_margin_v;
                    passes when it is at most the cell's stated cells.<cell>.vdd_min_v; eqs. 1/2 of the paper beside
  monte_carlo       tt_mm mismatch (MC_MM_SWITCH=1) of the cell, the bias cell and the load together, mc.samples
                    samples, `reset` per sample, split over sessions by mc_plan (mc.samples_per_session, seeded by
                    `setseed`: the same draws on every machine); passes with no sample below mc.margin_v and
                    distinct_draws == samples

    PYTHONPATH=. .venv/bin/python -m verify.mcml_bench CELL NETLIST [WORK] [--what delay,residual,vmin,mc] [--build build]
"""
from __future__ import annotations

import itertools
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from sizer import table
from spec import cell as spec_cell
from spec import value as spec_value
from spice import parse_echo, subckt_lines
from testbench.bias import LibraryBias, deck_head
from testbench.deck import (DUT_SUFFIX, cross, dut_gates, dut_line, dut_netlist, input_alters, input_levels,
                            input_sources, integral, mean, pmap, run_deck, stack_levels)
from verify import pexsim
from verify.pexsim import SWING_TARGET_V, bench

T_TRANS_S = 2e-9        # input PWL transition time (0-100 %), ideal sources
T_EVENT_S = (0.3e-6, 1.3e-6)  # input toggles (0->1, then 1->0)
T_STOP_S = 2.3e-6
T_STEP_MAX_S = 1e-9
STATIC_WIN_S = 100e-9   # I_static = mean supply current over this window before an event
LOADS_F = (5e-15, 50e-15)
FITTED = Path(__file__).parent.parent / "sizer" / "fitted_params.json"


def _rows(cell: str) -> list[tuple[int, ...]]:
    return pexsim.rows(cell)


def _load_key(cl: float) -> str:
    return f"{cl * 1e15:g}fF"


def stated_vdd_min(cell: str) -> float | None:
    """The cell's stated minimum supply, spec/crtail.toml cells.<cell>.vdd_min_v (sizer.table CellSpec.vdd_min_v;
    None when the specification states none; an unknown cell raises sizer.table.UnknownCell)."""
    return table.cell(cell).vdd_min_v


def delay_limits(cell: str) -> dict | None:
    """The cell's stated delay limits, spec/crtail.toml cells.<cell>.delay_max_s = {corner: {"5fF": s, "50fF": s}}
    (None when the specification states none)."""
    return spec_cell(cell).get("delay_max_s")


# ----------------------------------------------------------------------------- netlist helpers
def mos_instances(netlist: Path, cell: str) -> list[dict]:
    """X lines of the cell: name, d, g, s, b, model, m (multiplier), w, l."""
    out = []
    text = Path(netlist).read_text()
    if re.search(rf"(?im)^\.subckt\s+{re.escape(cell + DUT_SUFFIX)}\s", text):
        cell = cell + DUT_SUFFIX  # a testbench.deck.dut_netlist copy
    for line in subckt_lines(netlist, cell):
        t = line.split()
        if not t[0][0] in "xX" or len(t) < 6 or "fet" not in t[5]:
            continue
        params = {k.lower(): v for k, v in (p.split("=", 1) for p in t[6:] if "=" in p)}
        out.append({"name": t[0], "d": t[1], "g": t[2], "s": t[3], "b": t[4], "model": t[5],
                    "m": int(float(params.get("m", params.get("mult", 1)))),
                    "w": float(params.get("w", "nan")), "l": float(params.get("l", "nan"))})
    return out


def _id_vec(inst: str, model: str, path: str = "xdut") -> str:
    """ngspice vector of a kit MOSFET's drain current (the kit models are subckts holding M<model>)."""
    return f"@m.{path}.{inst.lower()}.m{model.lower()}[id]"


def expand_multipliers(netlist: Path, cell: str, out: Path) -> Path:
    """Copy of the netlist with every X ... m=k line split into k X lines (m=1).

    The kit's mismatch term is AGAUSS/sqrt(l*w*mult) with the model's own `mult`
    parameter; ngspice's instance m does not set it, so an m=k line would draw ONE
    mismatch value for all k copies with the sigma of one copy. Separate lines give
    each finger its own draw, like the layout (and like an extracted netlist)."""
    lines = Path(netlist).read_text().splitlines()
    res, inside = [], False
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = True
        elif t and t[0].lower() == ".ends":
            inside = False
        m = re.search(r"\s[mM]=(\d+)\b", line)
        if inside and t and t[0][0] in "xX" and m and int(m.group(1)) > 1:
            k = int(m.group(1))
            base = line[:m.start()] + " m=1" + line[m.end():]
            res += [re.sub(r"^(\S+)", rf"\1_f{j}", base) for j in range(k)]
        else:
            res.append(line)
    out.write_text("\n".join(res) + "\n")
    return out


# ----------------------------------------------------------------------------- 1. delay / energy
def _arcs(cell: str) -> list[dict]:
    """For each input: a setting of the other inputs for which the outputs follow it."""
    b = bench(cell)
    arcs = []
    for i, (t, _) in enumerate(b.INPUTS):
        for row in itertools.product((0, 1), repeat=len(b.INPUTS)):
            if row[i]:
                continue
            hi = row[:i] + (1,) + row[i + 1:]
            f0, f1 = pexsim.expected(cell, row), pexsim.expected(cell, hi)
            if f0[0] != f1[0]:
                arcs.append({"input": t, "index": i, "others": {b.INPUTS[j][0]: row[j] for j in range(len(row)) if j != i},
                             "row_low": row, "out_rises_with_input": bool(f1[0])})
                break
    return arcs


def delay_deck(cell: str, netlist: Path, corner: str, bias: LibraryBias, arcs=None, loads=LOADS_F,
               wrfile: str = "{WRFILE}") -> tuple[str, list]:
    """One transient: a copy of the cell per (arc, load), all on one crs_bias; returns (deck, copies)."""
    spec = table.cell(cell)
    b = bench(cell)
    arcs = _arcs(cell) if arcs is None else arcs
    vdd, lo = input_levels(spec.vdd_v)
    ncopies = len(arcs) * len(loads)
    L = deck_head(f"{cell} delay/energy on crs_bias, {corner}", corner, [netlist], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell, ncopies))
    copies, vecs = [], []
    e1, e2 = T_EVENT_S
    tr = T_TRANS_S
    for a in arcs:
        for cl in loads:
            k = len(copies)
            p = f"c{k}_"
            copies.append((a, cl, p))
            for j, (t, c) in enumerate(b.INPUTS):
                if j == a["index"]:
                    L.append(f"V{p}{t} {p}{t} 0 PWL(0 {lo} {e1} {lo} {e1 + tr} {vdd} {e2} {vdd} {e2 + tr} {lo})")
                    L.append(f"V{p}{c} {p}{c} 0 PWL(0 {vdd} {e1} {vdd} {e1 + tr} {lo} {e2} {lo} {e2 + tr} {vdd})")
                else:
                    bit = a["row_low"][j]
                    L += [f"V{p}{t} {p}{t} 0 {vdd if bit else lo}", f"V{p}{c} {p}{c} 0 {lo if bit else vdd}"]
            L.append(f"V{p}DUT {p}VPWR 0 {vdd}")
            L.append(dut_line(cell, netlist, f"X{p}dut", p, f"{p}VPWR"))
            for t, c in b.OUTPUTS:
                L += [f"C{p}{t} {p}{t} 0 {cl:g}", f"C{p}{c} {p}{c} 0 {cl:g}"]
            yt, yc = b.OUTPUTS[0]
            it, ic = b.INPUTS[a["index"]]
            vecs += [f"v({p}{it})", f"v({p}{ic})", f"v({p}{yt})", f"v({p}{yc})", f"i(V{p}DUT)"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 0.2n {T_STOP_S:g} 0 {T_STEP_MAX_S:g}",
          f"wrdata {wrfile} {' '.join(vecs)} v(VBN) v(VBP)", "echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", copies


def delay_energy(cell: str, netlist, work, *, bias: LibraryBias, corners=("tt", "ss"), loads_f=LOADS_F) -> dict:
    """Transient delay and energy per input arc, load and corner.

    Inputs: ideal differential PWL, VDD <-> VDD-0.2 V, 2 ns 0-100 % transition (not buffer-driven).
    Delay: 50 % differential crossing, from v(in)-v(in_N)=0 to v(Y)-v(Y_N)=0; rise and fall, worst reported.
    Load: C to ground on each output rail. Supply: the DUT's own source.
    I_static: mean DUT supply current over 100 ns before each event (both input states).
    PDP: VDD * I_static(mean of the two states) * worst delay.
    Q_event: integral of (i_supply - I_static,before) over [event, next event) (1 us),
    i.e. the extra charge the cell draws from VPWR per switching event (signed).
    Pass: every delay found, positive, at most delay_max_s[corner][load] of the cell in spec/crtail.toml
    (none stated: fails), and on every arc the 50 fF rise and fall delays exceed the 5 fF ones."""
    netlist, work = Path(netlist), Path(work)
    netlist = dut_netlist(cell, netlist, bias, work)
    spec = table.cell(cell)
    arcs = _arcs(cell)
    limits = delay_limits(cell)

    def one(corner):
        deck, copies = delay_deck(cell, netlist, corner, bias, arcs, loads_f)
        wr = (work / corner).resolve() / f"{cell}_tran.dat"
        wr.unlink(missing_ok=True)
        out, rt = run_deck(deck.replace("{WRFILE}", str(wr)), work / corner, f"{cell}_tran")
        if "@@DONE" not in out or not wr.exists():
            raise RuntimeError(f"ngspice transient {corner} failed; see {work / corner}/{cell}_tran.log")
        d = np.loadtxt(wr, skiprows=1)
        return corner, copies, d, rt

    t0 = time.time()
    res = pmap(one, corners)
    rep = {"cell": cell, "netlist": str(netlist), "vdd_v": spec.vdd_v, "iss_a": spec.iss_a,
           "bias": f"extracted crs_bias, I_REF {bias.i_ref_a * 1e9:.0f} nA; the {len(arcs) * len(loads_f)} copies "
                   f"stand for {dut_gates(cell, len(arcs) * len(loads_f))} of its {bias.gates} gates",
           "input_drive": f"ideal differential PWL, {T_TRANS_S * 1e9:g} ns 0-100 % transition, "
                          f"levels VDD and VDD-{SWING_TARGET_V} V",
           "delay_definition": "50 % differential crossing (v(in)-v(in_N)=0 to v(Y)-v(Y_N)=0); worst of rise/fall",
           "energy_definition": "pdp_j = VDD*I_static*t_pd(worst); q_event_c = integral(i_supply - I_static_before) "
                                 "over the 1 us after the event; e_event_j = VDD*q_event_c",
           "delay_max_s": limits, "delay_max_source": f"spec/crtail.toml cells.{cell}.delay_max_s" if limits else
           f"none: spec/crtail.toml states no cells.{cell}.delay_max_s (the check fails)",
           "loads_f": list(loads_f), "corners": {}}
    passed = limits is not None
    for corner, copies, d, rt in res:
        t = d[:, 0]
        arcs_out = []
        vbn, vbp = d[:, -2], d[:, -1]
        lim = (limits or {}).get(corner, {})
        for k, (a, cl, p) in enumerate(copies):
            vi, vin, vy, vyn, idut = (d[:, 1 + 5 * k + j] for j in range(5))
            isup = -idut
            din, dout = vi - vin, vy - vyn
            e1, e2 = T_EVENT_S
            r = {"arc": f"{a['input']}->{bench(cell).OUTPUTS[0][0]}", "others": a["others"], "load_f": cl}
            delays = {}
            for ev, rising_in in ((e1, True), (e2, False)):
                tin = cross(t, din, ev - 1e-12, rising_in)
                out_rising = rising_in == a["out_rises_with_input"]
                tout = cross(t, dout, ev - 1e-12, out_rising)
                delays["rise" if out_rising else "fall"] = None if (tin is None or tout is None) else tout - tin
            ib1 = mean(t, isup, e1 - STATIC_WIN_S, e1 - 1e-9)
            ib2 = mean(t, isup, e2 - STATIC_WIN_S, e2 - 1e-9)
            q1 = integral(t, isup - ib1, e1, e2 - 1e-9)
            q2 = integral(t, isup - ib2, e2, t[-1])
            found = all(v is not None and v > 0 for v in delays.values())
            worst = max(delays.values()) if found else None
            dmax = lim.get(_load_key(cl))
            within = found and dmax is not None and worst <= dmax
            istat = (ib1 + ib2) / 2
            r.update({"delay_rise_s": delays.get("rise"), "delay_fall_s": delays.get("fall"), "delay_worst_s": worst,
                      "delay_max_s": dmax, "within_limit": within,
                      "i_static_a": [ib1, ib2], "i_static_row_diff_rel": abs(ib1 - ib2) / istat,
                      "swing_final_v": [float(dout[np.searchsorted(t, e2) - 1]), float(dout[-1])],
                      "pdp_j": spec.vdd_v * istat * worst if found else None,
                      "q_event_c": [q1, q2], "e_event_j": [spec.vdd_v * q1, spec.vdd_v * q2], "ok": within})
            arcs_out.append(r)
            passed &= within
        # load ordering: on every arc the larger load is slower, rise and fall
        order = {}
        if len(loads_f) > 1:
            small, big = min(loads_f), max(loads_f)
            for arc in dict.fromkeys(x["arc"] for x in arcs_out):
                ds = {x["load_f"]: x for x in arcs_out if x["arc"] == arc}
                ok = all(ds[big][e] is not None and ds[small][e] is not None and ds[big][e] > ds[small][e]
                         for e in ("delay_rise_s", "delay_fall_s"))
                order[arc] = ok
                passed &= ok
        rep["corners"][corner] = {"arcs": arcs_out, "load_order_ok": order, "runtime_s": rt,
                                  "vbn_v": [float(vbn.min()), float(vbn.max())],
                                  "vbp_v": [float(vbp.min()), float(vbp.max())],
                                  "worst_delay_s": {f"{cl:g}": max((x["delay_worst_s"] or math.inf) for x in arcs_out
                                                                   if x["load_f"] == cl) for cl in loads_f}}
    rep["runtime_s"] = round(time.time() - t0, 1)
    rep["passed"] = bool(passed)
    return rep


# ----------------------------------------------------------------------------- 2. off-pair residual
def _residual_groups(cell: str, netlist: Path):
    devs = table.devices(cell)
    sel = [d for d in devs if d.g in ("S", "S_N")]
    pair = [d for d in devs if d.g == "A"]
    if not sel or not pair or sel[0].d != "VPWR":
        raise ValueError(f"{cell} is not a triple-tail mux (select devices with drain on VPWR)")
    n_ratio = sel[0].total_w / pair[0].total_w
    inst = mos_instances(netlist, cell)
    outs = {n for o in bench(cell).OUTPUTS for n in o}

    def group(gates):
        g = [x for x in inst if x["g"] in gates]
        cs = {n for x in g for n in (x["d"], x["s"]) if n not in outs}
        tail = [x for x in inst if x["g"] == "VBN" and (x["d"] in cs or x["s"] in cs)]
        return g, tail

    return n_ratio, {1: group({"B", "B_N"}), 0: group({"A", "A_N"})}  # S value -> deselected pair, its tail


def residual_deck(cell: str, netlist: Path, corner: str, bias: LibraryBias) -> str:
    _, groups = _residual_groups(cell, netlist)
    b = bench(cell)
    vdd = table.cell(cell).vdd_v
    rows = _rows(cell)
    L = deck_head(f"{cell} off-pair residual on crs_bias, {corner}", corner, [netlist], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell))
    L += input_sources(b.INPUTS, rows[0], vdd)
    L += [f"VDUT VPWR_DUT 0 {vdd}", dut_line(cell, netlist), ".control", "set noaskquit", "option numdgt=9"]
    for k, row in enumerate(rows):
        g, tail = groups[row[0]]
        L += input_alters(b.INPUTS, row, vdd) + ["op"]
        L.append(f"echo @@R {k} " + " ".join(f"$&{_id_vec(x['name'], x['model'])}" for x in g)
                 + " @T " + " ".join(f"$&{_id_vec(x['name'], x['model'])}" for x in tail) + " @V $&v(VBN) $&v(VBP)")
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def off_pair_residual(cell: str, netlist, work, *, bias: LibraryBias, corners=("tt", "ss")) -> dict:
    """Current in the deselected pair of a triple-tail mux vs eq. 5a: i = I_tail / (1 + N), every row
    within checks.residual_tol_rel (spec/crtail.toml) of it.

    Deselected pair = devices whose gate is B/B_N when S=1 (A selected) and A/A_N when S=0.
    I_tail = measured current of the tail feeding that pair (sum |id| of the VBN-gated devices
    on the pair's common-source net); N = select W / pair W (sizer/devices.csv).
    Also reported against the nominal I_tail = I_SS / (number of tails)."""
    netlist, work = Path(netlist), Path(work)
    netlist = dut_netlist(cell, netlist, bias, work)
    n_ratio, groups = _residual_groups(cell, netlist)
    tol = float(spec_value("checks.residual_tol_rel"))
    spec = table.cell(cell)
    ntails = len([d for d in table.devices(cell) if d.g == "VBN"])
    rows = _rows(cell)

    def one(corner):
        out, rt = run_deck(residual_deck(cell, netlist, corner, bias), work / corner, f"{cell}_residual")
        got = parse_echo(out, "@@R")
        if len(got) != len(rows):
            raise RuntimeError(f"residual {corner}: {len(got)} of {len(rows)} rows; see {work / corner}")
        return corner, got, rt

    t0 = time.time()
    rep = {"cell": cell, "netlist": str(netlist), "N": n_ratio, "eq5a_fraction": 1 / (1 + n_ratio),
           "i_tail_nominal_a": spec.iss_a / ntails, "tolerance": tol,
           "bias": f"extracted crs_bias, I_REF {bias.i_ref_a * 1e9:.0f} nA",
           "devices": {("S=1 (B pair off)" if s else "S=0 (A pair off)"): {"pair": [x["name"] for x in g], "tail": [x["name"] for x in tl]}
                       for s, (g, tl) in groups.items()},
           "corners": {}}
    passed = True
    for corner, got, rt in pmap(one, corners):
        cr = []
        for k, vals in enumerate(got):
            i = vals.index("@T")
            j = vals.index("@V")
            ipair = sum(abs(float(v)) for v in vals[1:i])
            itail = sum(abs(float(v)) for v in vals[i + 1:j])
            exp = itail / (1 + n_ratio)
            ratio = ipair / exp
            ok = abs(ratio - 1) <= tol
            passed &= ok
            cr.append({"inputs": rows[k], "i_off_pair_a": ipair, "i_tail_a": itail, "expected_a": exp,
                       "measured_over_expected": round(ratio, 4),
                       "measured_over_expected_nominal_tail": round(ipair / (rep["i_tail_nominal_a"] / (1 + n_ratio)), 4),
                       "vbn": float(vals[j + 1]), "vbp": float(vals[j + 2]), "ok": ok})
        rep["corners"][corner] = {"rows": cr, "runtime_s": rt,
                                  "ratio_range": [min(r["measured_over_expected"] for r in cr),
                                                  max(r["measured_over_expected"] for r in cr)]}
    rep["passed"] = passed
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep


# ----------------------------------------------------------------------------- 3. minimum supply
def _vt_lines(tag, d, vds=0.05):
    return [f"Vd{tag} d{tag} 0 {vds}", f"Vg{tag} g{tag} 0 0",
            f"Xvt{tag} d{tag} g{tag} 0 0 {d.model} W={d.w:g} L={d.l:g}"]


def _vt_maxgm(vg, i, vds=0.05):
    """Max-g_m tangent (as sizer/fit_devices.py): V_T = V_G(max gm) - I/gm - V_DS/2."""
    gm = np.gradient(i, vg)
    k = int(np.argmax(gm))
    return float(vg[k] - i[k] / gm[k] - vds / 2)


def _fitted_vt(corner):
    if not FITTED.exists():
        return None
    try:
        n = json.loads(FITTED.read_text())["corners"][corner]["nfet"]
        return {"tail": float(n["n_tail"]["vt"]), "pair": float(n["n_pair"]["vt"]),
                "source": f"{FITTED.name} (max-gm tangent, |V_DS|=0.05 V)"}
    except (KeyError, ValueError, TypeError):
        return None


def _vdd_points(vdd: float, vdd_min: float, step_v: float) -> list[float]:
    return [round(vdd - k * step_v, 4) for k in range(int(round((vdd - vdd_min) / step_v)) + 1)]


def vmin_deck(cell: str, netlist: Path, corner: str, bias: LibraryBias, vdds: list[float], wdir: str = "{W}") -> str:
    """Every row at every supply of vdds (all supplies moved together), then the V_T sweeps of tail and pair."""
    spec = table.cell(cell)
    b = bench(cell)
    rows = _rows(cell)
    tail = next(d for d in table.devices(cell) if d.g == "VBN")
    pairdev = next(d for d in table.devices(cell) if d.g == b.INPUTS[-1][0])
    L = deck_head(f"{cell} min supply on crs_bias, {corner}", corner, [netlist], bias)
    L += bias.lines(spec.vdd_v, dut_gates=dut_gates(cell))
    L += input_sources(b.INPUTS, rows[0], spec.vdd_v)
    L += [f"VDUT VPWR_DUT 0 {spec.vdd_v}", dut_line(cell, netlist)]
    L += _vt_lines("t", tail) + _vt_lines("p", pairdev)
    outs = " ".join(f"$&v({n})" for o in b.OUTPUTS for n in o)
    L += [".control", "set noaskquit", "set wr_singlescale", "option numdgt=9"]
    for v in vdds:
        L += bias.alter_vdd(v) + [f"alter VDUT dc = {v:.6g}"]
        for k, row in enumerate(rows):
            L += input_alters(b.INPUTS, row, v) + ["op", f"echo @@V {v} {k} {outs} $&v(VBN) $&v(VBP) $&i(VDUT)"]
    for tag in "tp":
        L += [f"dc Vg{tag} 0 1.2 0.005", f"wrdata {wdir}/vt_{tag}.dat i(Vd{tag})"]
    L += ["echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def min_supply(cell: str, netlist, work, *, bias: LibraryBias, corner="tt", vdd_min=0.15,
               step_v=0.01, i_hold_frac=0.8) -> dict:
    """Lowest VDD (10 mV steps down from the cell's VDD, to vdd_min) with every input row right by
    >= checks.vmin_margin_v (spec/crtail.toml).

    Every supply of the bench moves together (the cell's, crs_bias's and the load's: LibraryBias.alter_vdd);
    I_REF fixed; inputs at VDD / VDD-0.2 V. Passes when that VDD is at most the cell's stated
    cells.<cell>.vdd_min_v (spec/crtail.toml; none stated: fails). Also eq. 1 (series-gated, 3 levels) / eq. 2
    (triple-tail, 2 levels) of the paper in the general form k*V_BIAS - k*V_T1 + V_T
    (k = nfet levels from an output to VGND), with V_BIAS = simulated VBN at the cell's VDD.
    vdd_min_current_mode_v: the same, but the DUT supply current must also stay >=
    i_hold_frac of its value at the cell's VDD."""
    netlist, work = Path(netlist), Path(work)
    netlist = dut_netlist(cell, netlist, bias, work)
    margin_v = float(spec_value("checks.vmin_margin_v"))
    spec = table.cell(cell)
    b = bench(cell)
    rows = _rows(cell)
    vdds = _vdd_points(spec.vdd_v, vdd_min, step_v)
    w = (work / corner).resolve()
    w.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    out, rt = run_deck(vmin_deck(cell, netlist, corner, bias, vdds, str(w)), w, f"{cell}_vmin")
    got = parse_echo(out, "@@V")
    if len(got) != len(vdds) * len(rows) or "@@DONE" not in out:
        raise RuntimeError(f"min_supply: {len(got)} of {len(vdds) * len(rows)} points; see {w}/{cell}_vmin.log")
    per = {}
    for vals in got:
        v, k = float(vals[0]), int(vals[1])
        x = [float(s) for s in vals[2:]]
        want = pexsim.expected(cell, rows[k])
        margins = [(x[2 * j] - x[2 * j + 1]) * (1 if want[j] else -1) for j in range(len(b.OUTPUTS))]
        e = per.setdefault(v, {"vdd_v": v, "worst_margin_v": math.inf, "vbn": x[-3], "vbp": x[-2],
                               "i_supply_a": [], "all_ok": True})
        e["worst_margin_v"] = min(e["worst_margin_v"], min(margins))
        e["i_supply_a"].append(-x[-1])
        e["all_ok"] &= min(margins) >= margin_v
    vmin = None
    for v in vdds:  # from the top down: stop at the first failure
        if not per[v]["all_ok"]:
            break
        vmin = v
    i0 = float(np.mean(per[spec.vdd_v]["i_supply_a"]))
    vmin_i = None
    for v in vdds:  # also holding >= i_hold_frac of the supply current at the cell's VDD
        if not (per[v]["all_ok"] and np.mean(per[v]["i_supply_a"]) >= i_hold_frac * i0):
            break
        vmin_i = v
    own = {}
    for tag, key in (("t", "tail"), ("p", "pair")):
        dd = np.loadtxt(w / f"vt_{tag}.dat")
        own[key] = _vt_maxgm(dd[:, 0], -dd[:, 1])
    fitted = _fitted_vt(corner)
    vt = fitted or {**own, "source": "own max-gm tangent fit in this deck (|V_DS|=0.05 V, W/L of tail and pair); "
                                     "sizer/fitted_params.json absent"}
    k = stack_levels(cell, b.OUTPUTS)
    vbias = per[spec.vdd_v]["vbn"]
    eq = k * vbias - k * vt["tail"] + vt["pair"]
    stated = stated_vdd_min(cell)
    rep = {"cell": cell, "netlist": str(netlist), "corner": corner, "margin_v": margin_v, "step_v": step_v,
           "bias": f"extracted crs_bias, I_REF {bias.i_ref_a * 1e9:.0f} nA; every supply swept together",
           "vdd_min_v": vmin, "vdd_min_stated_v": stated,
           "vdd_min_stated_source": f"spec/crtail.toml cells.{cell}.vdd_min_v" if stated is not None else
           f"none: spec/crtail.toml states no cells.{cell}.vdd_min_v (the check fails)",
           "levels": k, "vdd_min_current_mode_v": vmin_i, "i_hold_frac": i_hold_frac,
           "input_levels": "VDD and max(0, VDD-0.2 V) (ideal sources)",
           "paper_equation": {2: "eq. 2 (triple-tail/one pair level): 2 V_BIAS - 2 V_T1 + V_T",
                              3: "eq. 1 (series-gated): 3 V_BIAS - 3 V_T1 + V_T"}.get(k, f"{k} V_BIAS - {k} V_T1 + V_T"),
           "v_bias_v": vbias, "vt_tail_v": vt["tail"], "vt_pair_v": vt["pair"], "vt_source": vt["source"],
           "vt_own_fit": own, "vdd_min_paper_v": eq,
           "sweep": [{**per[v], "worst_margin_v": round(per[v]["worst_margin_v"], 4),
                      "i_supply_spread_rel": (max(per[v]["i_supply_a"]) - min(per[v]["i_supply_a"])) / max(1e-30, abs(np.mean(per[v]["i_supply_a"]))),
                      "i_supply_a": float(np.mean(per[v]["i_supply_a"])),
                      "i_supply_rel": float(np.mean(per[v]["i_supply_a"])) / i0} for v in vdds],
           "runtime_s": rt, "passed": vmin is not None and stated is not None and vmin <= stated + 1e-9}
    rep["total_runtime_s"] = round(time.time() - t0, 1)
    return rep


# ----------------------------------------------------------------------------- 4. Monte Carlo
def mc_deck(cell: str, expanded: Path, corner: str, bias: LibraryBias, n: int, seed: int, tag: str = "") -> str:
    """n samples: `reset` re-draws the mismatch of every device (cell, crs_bias, load), then every row at .op."""
    b = bench(cell)
    vdd = table.cell(cell).vdd_v
    rows = _rows(cell)
    outs = " ".join(f"$&v({n_})" for o in b.OUTPUTS for n_ in o)
    L = deck_head(f"{cell} Monte Carlo on crs_bias, {corner} {tag}", corner, [expanded], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell))
    L += input_sources(b.INPUTS, rows[0], vdd)
    L += [f"VDUT VPWR_DUT 0 {vdd}", dut_line(cell, expanded), ".control", "set noaskquit", "option numdgt=9",
          f"setseed {seed}", "let k = 0", f"while k < {n}", "reset"]
    for r, row in enumerate(rows):
        L += input_alters(b.INPUTS, row, vdd) + ["op", f"echo @@MC $&k {r} {outs} $&v(VBN) $&v(VBP) $&i(VDUT)"]
    L += ["let k = k + 1", "end", "echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


MC_SEED = 1   # session s of a Monte Carlo draws with ngspice's `setseed MC_SEED * 1000 + s` (mc_plan)


def mc_plan(samples: int, seed: int = MC_SEED) -> list[tuple[int, int]]:
    """(seed, samples) of each ngspice session of a Monte Carlo of `samples` samples: ceil(samples /
    mc.samples_per_session) sessions (spec/crtail.toml), the samples dealt evenly (the first sessions one
    more when they do not divide), session s seeded seed * 1000 + s. A function of the sample count
    alone, so every machine draws the same samples; the sessions then run in parallel (pmap)."""
    if samples < 1:
        raise ValueError(f"a Monte Carlo needs at least one sample, got {samples}")
    nsess = math.ceil(samples / spec_value("mc.samples_per_session"))
    return [(seed * 1000 + s, samples // nsess + (1 if s < samples % nsess else 0)) for s in range(nsess)]


def monte_carlo(cell: str, netlist, work, *, bias: LibraryBias, samples: int | None = None, seed: int = MC_SEED,
                corner="tt_mm", margin_v: float | None = None) -> dict:
    """Mismatch Monte Carlo: the combined lib's tt_mm section sets MC_MM_SWITCH=1, so each
    kit MOSFET gets delvto += sw_mm_vth0 * AGAUSS(0,1,1)/sqrt(l*w*mult) (and similar). The
    draw is made when ngspice expands the netlist: one draw per instance, and `reset`
    re-expands the circuit with new draws without reloading the models (~0 s per sample).
    The bias cell and the load gate are part of the mismatched circuit (their extracted
    netlists have one X line per finger); the cell's multipliers are expanded to separate
    instances (expand_multipliers). `setseed` makes the sequence reproducible; samples are
    split over parallel sessions by mc_plan (seeds seed*1000+s), never by the core count.
    samples, margin_v: the specification's mc.samples and mc.margin_v unless given.
    A row is correct when the output difference has the right sign and >= margin_v.
    Pass: no failing sample, all samples simulated, and every sample a distinct draw."""
    netlist, work = Path(netlist), Path(work).resolve()
    b = bench(cell)
    rows = _rows(cell)
    work.mkdir(parents=True, exist_ok=True)
    exp = dut_netlist(cell, expand_multipliers(netlist, cell, work / f"{cell}_mc_netlist.spice"), bias, work)
    samples = spec_value("mc.samples") if samples is None else samples
    margin_v = spec_value("mc.margin_v") if margin_v is None else margin_v
    plan = mc_plan(samples, seed)
    nsess = len(plan)

    def one(s):
        sd, n = plan[s]
        out, rt = run_deck(mc_deck(cell, exp, corner, bias, n, sd, f"session {s}"), work, f"{cell}_mc{s}")
        got = parse_echo(out, "@@MC")
        if len(got) != n * len(rows):
            raise RuntimeError(f"monte_carlo session {s}: {len(got)} of {n * len(rows)} points; see {work}")
        return s, got, rt

    t0 = time.time()
    res = pmap(one, range(nsess))
    samp = []
    for s, got, rt in res:
        by = {}
        for vals in got:
            by.setdefault(int(float(vals[0])), []).append(vals[1:])
        for k in sorted(by):
            worst, wrong, isup, vbn, vbp = math.inf, 0, [], None, None
            for vals in by[k]:
                r = int(vals[0])
                x = [float(v) for v in vals[1:]]
                want = pexsim.expected(cell, rows[r])
                for j in range(len(b.OUTPUTS)):
                    m = (x[2 * j] - x[2 * j + 1]) * (1 if want[j] else -1)
                    worst = min(worst, m)
                    wrong += m <= 0
                vbn, vbp = x[-3], x[-2]
                isup.append(-x[-1])
            samp.append({"session": s, "k": k, "worst_margin_v": round(worst, 4), "wrong_sign_rows": wrong,
                         "vbn": vbn, "vbp": vbp, "i_supply_mean_a": float(np.mean(isup)),
                         "i_supply_row_spread_rel": float((max(isup) - min(isup)) / np.mean(isup)),
                         "ok": worst >= margin_v})
    margins = [x["worst_margin_v"] for x in samp]
    rep = {"cell": cell, "netlist": str(netlist), "corner": corner, "samples": len(samp), "samples_asked": samples,
           "seed": seed, "sessions": nsess, "session_seeds": [sd for sd, _ in plan],
           "session_samples": [n for _, n in plan], "margin_v": margin_v,
           "bias": "extracted crs_bias and load gate, mismatched with the cell", "worst_margin_v": min(margins),
           "mean_margin_v": float(np.mean(margins)), "std_margin_v": float(np.std(margins)),
           "samples_failing": sum(not x["ok"] for x in samp),
           "samples_wrong_sign": sum(x["wrong_sign_rows"] > 0 for x in samp),
           "max_i_supply_row_spread_rel": max(x["i_supply_row_spread_rel"] for x in samp),
           "distinct_draws": len({round(x["i_supply_mean_a"], 15) for x in samp}),
           "per_sample": samp, "session_runtimes_s": [r[2] for r in res]}
    rep["passed"] = (rep["samples_failing"] == 0 and rep["samples"] == samples
                     and rep["distinct_draws"] == samples)
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep


def main(argv=None) -> int:
    import argparse
    from verify.library import library_bias

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("work", nargs="?", default=None)
    ap.add_argument("--what", default="delay,vmin,mc")
    ap.add_argument("--samples", type=int, default=None, help="default: the specification's mc.samples")
    ap.add_argument("--build", type=Path, default=Path("build"), help="build tree of the library bias netlists")
    a = ap.parse_args(argv)
    bias = library_bias(a.build)
    work = Path(a.work or f"build/work/{a.cell}/mcml_bench")
    out = {}
    for w in a.what.split(","):
        if w == "delay":
            out[w] = delay_energy(a.cell, a.netlist, work / "delay", bias=bias)
        elif w == "residual":
            out[w] = off_pair_residual(a.cell, a.netlist, work / "residual", bias=bias)
        elif w == "vmin":
            out[w] = min_supply(a.cell, a.netlist, work / "vmin", bias=bias)
        elif w == "mc":
            out[w] = monte_carlo(a.cell, a.netlist, work / "mc", samples=a.samples, bias=bias)
        else:
            print(f"error: unknown bench {w!r} (delay, residual, vmin, mc)", file=sys.stderr)
            return 2
    print(json.dumps(out, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
