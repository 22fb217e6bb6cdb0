"""Benches for MCML cells at 0.5 V on a netlist given as a path (sizer CDL or Magic-extracted).

The bias is pexsim's replica bias (verify/pexsim.py): VBN from I_SS per tail into a
diode-connected copy of the tail, VBP from a replica half-circuit whose output an
ideal amplifier (gain 1e4) holds at VDD - 0.2 V. It is part of every deck, so VBN and
VBP are regenerated per corner, per VDD and (Monte Carlo) per mismatch sample.
The DUT is connected by port name (verify.magic.subckt_ports), so CDL and extracted
netlists (Magic's port order) both work; the DUT has its own supply source VDUT.
Inputs are differential: true at VDD, complement at VDD - 0.2 V (and vice versa).

Functions (each returns a JSON-able dict; ngspice sessions run in parallel threads):
  delay_energy      transient, ideal PWL inputs (2 ns 0-100 %), per input arc and load
  off_pair_residual deselected-pair current of crs_mux2tt vs eq. 5a of the paper
  min_supply        lowest VDD with every row right by >= margin; eqs. 1/2 of the paper
  monte_carlo       tt_mm mismatch (MC_MM_SWITCH=1), `reset` per sample, seeded by `setseed`

    PYTHONPATH=. .venv/bin/python -m verify.mcml_bench CELL NETLIST [WORK] [--what delay,residual,vmin,mc]
"""
from __future__ import annotations

import itertools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice import run_ngspice

import numpy as np

from sizer import table
from verify.magic import subckt_ports
from verify import pexsim
from verify.pexsim import SWING_TARGET_V, _bench, _bias_devices

T_TRANS_S = 2e-9        # input PWL transition time (0-100 %), ideal sources
T_EVENT_S = (0.3e-6, 1.3e-6)  # input toggles (0->1, then 1->0)
T_STOP_S = 2.3e-6
T_STEP_MAX_S = 1e-9
STATIC_WIN_S = 100e-9   # I_static = mean supply current over this window before an event
NGSPICE_TIMEOUT_S = 900
FITTED = Path(__file__).parent.parent / "sizer" / "fitted_params.json"
GLOBAL_NETS = {"VBN", "VBP", "VGND"}
ALIASES = {"VSUBS": "VGND", "VNB": "VGND", "VPB": "VPWR"}  # ports Magic may add


def _kit() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def _rows(cell: str) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=len(_bench(cell).INPUTS)))


def _num(s: str) -> float:
    return float(s)


# ----------------------------------------------------------------------------- netlist helpers
def _subckt_lines(netlist: Path, cell: str) -> list[str]:
    """Body lines of .subckt cell with '+' continuations joined."""
    raw = Path(netlist).read_text().splitlines()
    joined: list[str] = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = True
            continue
        if inside and t[0].lower() == ".ends":
            break
        if inside:
            body.append(line)
    if not body:
        raise ValueError(f"no .subckt {cell} body in {netlist}")
    return body


def mos_instances(netlist: Path, cell: str) -> list[dict]:
    """X lines of the cell: name, d, g, s, b, model, m (multiplier), w, l."""
    out = []
    for line in _subckt_lines(netlist, cell):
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


# ----------------------------------------------------------------------------- deck pieces
def _bias_lines(cell: str, vdd: float, expand: bool = False, filtered: bool = False,
                clamped: bool = False) -> list[str]:
    """pexsim's replica bias (same devices, same amplifier), VPWR source included.

    filtered=True (transient): the amplifier drives VBP through 1 MOhm into 1 nF and VBN
    gets 1 nF to VGND, as a library's bias distribution would be decoupled. DC is the same;
    without it the instantaneous gain-1e4 loop rings and kicks the outputs through the
    load gates (outputs at 2.6 V in a 0.5 V cell).
    clamped=True (supply sweep): the amplifier output is limited to the rails [VGND, VPWR]
    like a real amplifier; unclamped, VBP reaches 22 V .. 1000 V once the replica cannot
    reach VDD - 0.2 V (VDD <= 0.2 V)."""
    spec = table.cell(cell)
    tails, load, chain = _bias_devices(cell)
    tail = tails[0]
    iss = spec.iss_a / len(tails)

    def x(name, nodes, d):
        k = d.nf * d.m
        if expand and k > 1:
            return [f"{name}_f{j} {nodes} {d.model} W={d.w:g} L={d.l:g}" for j in range(k)]
        return [f"{name} {nodes} {d.model} W={d.w:g} L={d.l:g} m={k}"]

    L = [f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"Iref VPWR VBN {iss:g}"]
    L += x("Xbn", "VBN VBN VGND VGND", tail)
    L += x("Xrl", "REP VBP VPWR REP", load)
    for k, d in enumerate(chain):
        top = "REP" if k == 0 else f"RC{k}"
        bot = f"RC{k + 1}" if k + 1 < len(chain) else "RT"
        L += x(f"Xrp{k}", f"{top} VPWR {bot} VGND", d)
    L += x("Xrt", "RT VBN VGND VGND", tail)
    L += ["Etgt TGT 0 VPWR 0 1", f"Vset TGT TGTS {SWING_TARGET_V}"]
    if filtered:
        L += ["Ebp VBPA 0 REP TGTS 1e4", "Rbp VBPA VBP 1e6", "Cbp VBP 0 1n", "Cbn VBN VGND 1n"]
    elif clamped:
        L += ["Bbp VBP 0 V = max(0, min(V(VPWR), 1e4*(V(REP)-V(TGTS))))"]
    else:
        L += ["Ebp VBP 0 REP TGTS 1e4"]
    return L


def _dut_line(cell: str, netlist: Path, inst: str = "Xdut", prefix: str = "", vpwr: str = "VPWR_DUT") -> str:
    nodes = []
    for p in subckt_ports(netlist, cell):
        q = ALIASES.get(p, p)
        if q == "VPWR":
            nodes.append(vpwr)
        elif q in GLOBAL_NETS:
            nodes.append(q)
        else:
            nodes.append(prefix + q)
    return f"{inst} {' '.join(nodes)} {cell}"


def _input_alters(cell: str, row, vdd: float, prefix: str = "") -> list[str]:
    """Input levels VDD and VDD - 0.2 V, the low level clipped at VGND (matters below 0.2 V)."""
    out = []
    low = max(0.0, vdd - SWING_TARGET_V)
    for (t, c), bit in zip(_bench(cell).INPUTS, row):
        hi, lo = (vdd, low) if bit else (low, vdd)
        out += [f"alter V{prefix}{t} dc = {hi:.6g}", f"alter V{prefix}{c} dc = {lo:.6g}"]
    return out


def _run(deck: str, work: Path, name: str) -> tuple[str, float]:
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{name}.sp"
    sp.write_text(deck)
    t0 = time.time()
    p = run_ngspice(sp, work, timeout=NGSPICE_TIMEOUT_S)
    (work / f"{name}.log").write_text(p.stdout + p.stderr)
    return p.stdout, round(time.time() - t0, 1)


def _parse(stdout: str, tag: str) -> list[list[str]]:
    out = []
    for line in stdout.splitlines():
        t = line.split()
        if t and t[0] == tag:
            out.append(t[1:])
    return out


def _pmap(fn, items, workers=None):
    items = list(items)
    with ThreadPoolExecutor(max_workers=workers or max(1, min(len(items), os.cpu_count() or 2))) as ex:
        return list(ex.map(fn, items))


# ----------------------------------------------------------------------------- 1. delay / energy
def _arcs(cell: str) -> list[dict]:
    """For each input: a setting of the other inputs for which the outputs follow it."""
    b = _bench(cell)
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


def _delay_deck(cell, netlist, corner, arcs, loads):
    spec = table.cell(cell)
    b = _bench(cell)
    vdd, lo = spec.vdd_v, spec.vdd_v - SWING_TARGET_V
    L = [f"* {cell} delay/energy {corner}", f".lib {_kit()} {corner}", f".include {Path(netlist).resolve()}"]
    L += _bias_lines(cell, vdd, filtered=True)
    copies, vecs = [], ["time"]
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
            L.append(_dut_line(cell, netlist, f"X{p}dut", p, f"{p}VPWR"))
            for t, c in b.OUTPUTS:
                L += [f"C{p}{t} {p}{t} 0 {cl:g}", f"C{p}{c} {p}{c} 0 {cl:g}"]
            yt, yc = b.OUTPUTS[0]
            it, ic = b.INPUTS[a["index"]]
            vecs += [f"v({p}{it})", f"v({p}{ic})", f"v({p}{yt})", f"v({p}{yc})", f"i(V{p}DUT)"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 0.2n {T_STOP_S:g} 0 {T_STEP_MAX_S:g}",
          f"wrdata {{WRFILE}} {' '.join(vecs[1:])} v(VBN) v(VBP)", "echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", copies


def _cross(t, y, t0, rising):
    """First time after t0 at which y crosses 0 in the given direction (linear interpolation)."""
    k0 = np.searchsorted(t, t0)
    s = y[k0:]
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(idx):
        return None
    k = k0 + idx[0]
    return float(t[k] + (t[k + 1] - t[k]) * (0 - y[k]) / (y[k + 1] - y[k]))


def _mean(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def _integral(t, y, a, b):
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(y[m], t[m]))


def delay_energy(cell: str, netlist, work, corners=("tt", "ss"), loads_f=(5e-15, 50e-15)) -> dict:
    """Transient delay and energy per input arc, load and corner.

    Inputs: ideal differential PWL, VDD <-> VDD-0.2 V, 2 ns 0-100 % transition (not buffer-driven).
    Delay: 50 % differential crossing, from v(in)-v(in_N)=0 to v(Y)-v(Y_N)=0; rise and fall, worst reported.
    Load: C to ground on each output rail. Supply: the DUT's own source VDUT.
    I_static: mean DUT supply current over 100 ns before each event (both input states).
    PDP: VDD * I_static(mean of the two states) * worst delay.
    Q_event: integral of (i_supply - I_static,before) over [event, next event) (1 us),
    i.e. the extra charge the cell draws from VPWR per switching event (signed)."""
    netlist, work = Path(netlist), Path(work)
    spec = table.cell(cell)
    arcs = _arcs(cell)

    def one(corner):
        deck, copies = _delay_deck(cell, netlist, corner, arcs, loads_f)
        wr = (work / corner).resolve() / f"{cell}_tran.dat"
        out, rt = _run(deck.replace("{WRFILE}", str(wr)), work / corner, f"{cell}_tran")
        if "@@DONE" not in out or not wr.exists():
            raise RuntimeError(f"ngspice transient {corner} failed; see {work / corner}/{cell}_tran.log")
        d = np.loadtxt(wr, skiprows=1)
        return corner, copies, d, rt

    t0 = time.time()
    res = _pmap(one, corners)
    rep = {"cell": cell, "netlist": str(netlist), "vdd_v": spec.vdd_v, "iss_a": spec.iss_a,
           "input_drive": f"ideal differential PWL, {T_TRANS_S * 1e9:g} ns 0-100 % transition, "
                          f"levels VDD and VDD-{SWING_TARGET_V} V",
           "delay_definition": "50 % differential crossing (v(in)-v(in_N)=0 to v(Y)-v(Y_N)=0); worst of rise/fall",
           "energy_definition": "pdp_j = VDD*I_static*t_pd(worst); q_event_c = integral(i_supply - I_static_before) "
                                 "over the 1 us after the event; e_event_j = VDD*q_event_c",
           "loads_f": list(loads_f), "corners": {}}
    for corner, copies, d, rt in res:
        t = d[:, 0]
        arcs_out = []
        vbn, vbp = d[:, -2], d[:, -1]
        for k, (a, cl, p) in enumerate(copies):
            vi, vin, vy, vyn, idut = (d[:, 1 + 5 * k + j] for j in range(5))
            isup = -idut
            din, dout = vi - vin, vy - vyn
            e1, e2 = T_EVENT_S
            r = {"arc": f"{a['input']}->{_bench(cell).OUTPUTS[0][0]}", "others": a["others"], "load_f": cl}
            delays = {}
            for ev, rising_in in ((e1, True), (e2, False)):
                tin = _cross(t, din, ev - 1e-12, rising_in)
                out_rising = rising_in == a["out_rises_with_input"]
                tout = _cross(t, dout, ev - 1e-12, out_rising)
                delays["rise" if out_rising else "fall"] = None if (tin is None or tout is None) else tout - tin
            ib1 = _mean(t, isup, e1 - STATIC_WIN_S, e1 - 1e-9)
            ib2 = _mean(t, isup, e2 - STATIC_WIN_S, e2 - 1e-9)
            q1 = _integral(t, isup - ib1, e1, e2 - 1e-9)
            q2 = _integral(t, isup - ib2, e2, t[-1])
            ok = all(v is not None and v > 0 for v in delays.values())
            worst = max(delays.values()) if ok else None
            istat = (ib1 + ib2) / 2
            r.update({"delay_rise_s": delays.get("rise"), "delay_fall_s": delays.get("fall"), "delay_worst_s": worst,
                      "i_static_a": [ib1, ib2], "i_static_row_diff_rel": abs(ib1 - ib2) / istat,
                      "swing_final_v": [float(dout[np.searchsorted(t, e2) - 1]), float(dout[-1])],
                      "pdp_j": spec.vdd_v * istat * worst if ok else None,
                      "q_event_c": [q1, q2], "e_event_j": [spec.vdd_v * q1, spec.vdd_v * q2], "ok": ok})
            arcs_out.append(r)
        rep["corners"][corner] = {"arcs": arcs_out, "runtime_s": rt, "vbn_v": [float(vbn.min()), float(vbn.max())],
                                  "vbp_v": [float(vbp.min()), float(vbp.max())],
                                  "worst_delay_s": {f"{cl:g}": max((x["delay_worst_s"] or math.inf) for x in arcs_out
                                                                   if x["load_f"] == cl) for cl in loads_f}}
    rep["runtime_s"] = round(time.time() - t0, 1)
    rep["passed"] = all(x["ok"] for c in rep["corners"].values() for x in c["arcs"])
    return rep


# ----------------------------------------------------------------------------- 2. off-pair residual
def off_pair_residual(cell: str, netlist, work, corners=("tt", "ss"), tol=0.10) -> dict:
    """Current in the deselected pair of a triple-tail mux vs eq. 5a: i = I_tail / (1 + N).

    Deselected pair = devices whose gate is B/B_N when S=1 (A selected) and A/A_N when S=0.
    I_tail = measured current of the tail feeding that pair (sum |id| of the VBN-gated devices
    on the pair's common-source net); N = select W / pair W (sizer/devices.csv).
    Also reported against the nominal I_tail = I_SS / (number of tails)."""
    netlist, work = Path(netlist), Path(work)
    devs = table.devices(cell)
    sel = [d for d in devs if d.g in ("S", "S_N")]
    pair = [d for d in devs if d.g == "A"]
    if not sel or not pair or sel[0].d != "VPWR":
        raise ValueError(f"{cell} is not a triple-tail mux (select devices with drain on VPWR)")
    n_ratio = sel[0].total_w / pair[0].total_w
    spec = table.cell(cell)
    ntails = len([d for d in devs if d.g == "VBN"])
    inst = mos_instances(netlist, cell)
    outs = {n for o in _bench(cell).OUTPUTS for n in o}

    def group(gates):
        g = [x for x in inst if x["g"] in gates]
        cs = {n for x in g for n in (x["d"], x["s"]) if n not in outs}
        tail = [x for x in inst if x["g"] == "VBN" and (x["d"] in cs or x["s"] in cs)]
        return g, tail

    groups = {1: group({"B", "B_N"}), 0: group({"A", "A_N"})}  # S value -> deselected pair, its tail
    rows = [r for r in _rows(cell)]
    vdd = spec.vdd_v

    def one(corner):
        L = [f"* {cell} off-pair residual {corner}", f".lib {_kit()} {corner}", f".include {netlist.resolve()}"]
        L += _bias_lines(cell, vdd)
        for t, c in _bench(cell).INPUTS:
            L += [f"V{t} {t} 0 {vdd}", f"V{c} {c} 0 {vdd - SWING_TARGET_V}"]
        L += [f"VDUT VPWR_DUT 0 {vdd}", _dut_line(cell, netlist), ".control", "set noaskquit"]
        for k, row in enumerate(rows):
            g, tail = groups[row[0]]
            L += _input_alters(cell, row, vdd) + ["op"]
            L.append(f"echo @@R {k} " + " ".join(f"$&{_id_vec(x['name'], x['model'])}" for x in g)
                     + " @T " + " ".join(f"$&{_id_vec(x['name'], x['model'])}" for x in tail) + " @V $&v(VBN) $&v(VBP)")
        L += ["quit", ".endc", ".end"]
        out, rt = _run("\n".join(L) + "\n", work / corner, f"{cell}_residual")
        got = _parse(out, "@@R")
        if len(got) != len(rows):
            raise RuntimeError(f"residual {corner}: {len(got)} of {len(rows)} rows; see {work / corner}")
        return corner, got, rt

    t0 = time.time()
    rep = {"cell": cell, "netlist": str(netlist), "N": n_ratio, "eq5a_fraction": 1 / (1 + n_ratio),
           "i_tail_nominal_a": spec.iss_a / ntails, "tolerance": tol,
           "devices": {("S=1 (B pair off)" if s else "S=0 (A pair off)"): {"pair": [x["name"] for x in g], "tail": [x["name"] for x in tl]}
                       for s, (g, tl) in groups.items()},
           "corners": {}}
    passed = True
    for corner, got, rt in _pmap(one, corners):
        cr = []
        for k, vals in enumerate(got):
            i = vals.index("@T")
            j = vals.index("@V")
            ipair = sum(abs(_num(v)) for v in vals[1:i])
            itail = sum(abs(_num(v)) for v in vals[i + 1:j])
            exp = itail / (1 + n_ratio)
            ratio = ipair / exp
            ok = abs(ratio - 1) <= tol
            passed &= ok
            cr.append({"inputs": rows[k], "i_off_pair_a": ipair, "i_tail_a": itail, "expected_a": exp,
                       "measured_over_expected": round(ratio, 4),
                       "measured_over_expected_nominal_tail": round(ipair / (rep["i_tail_nominal_a"] / (1 + n_ratio)), 4),
                       "vbn": _num(vals[j + 1]), "vbp": _num(vals[j + 2]), "ok": ok})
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


def min_supply(cell: str, netlist, work, corner="tt", margin_v=0.1, vdd_min=0.15, step_v=0.01,
               i_hold_frac=0.8) -> dict:
    """Lowest VDD (10 mV steps down from the cell's VDD) with every input row right by >= margin_v.

    Bias (VBN, VBP) regenerated at each VDD (replica target VDD - 0.2 V; I_ref fixed);
    inputs at VDD / VDD-0.2 V. Also eq. 1 (series-gated, 3 levels) / eq. 2 (triple-tail,
    2 levels) of the paper in the general form k*V_BIAS - k*V_T1 + V_T (k = stacked levels:
    tail + replica chain), with V_BIAS = simulated VBN at the cell's VDD.
    vdd_min_current_mode_v: the same, but the DUT supply current must also stay >=
    i_hold_frac of its value at the cell's VDD (below that the loads are cut off by the
    clamped VBP and the "logic" is a high-impedance leakage divider, not MCML)."""
    netlist, work = Path(netlist), Path(work)
    spec = table.cell(cell)
    b = _bench(cell)
    rows = _rows(cell)
    tails, _, chain = _bias_devices(cell)
    pairdev = next(d for d in table.devices(cell) if d.g == b.INPUTS[-1][0])
    vdds = [round(spec.vdd_v - k * step_v, 4) for k in range(int(round((spec.vdd_v - vdd_min) / step_v)) + 1)]
    L = [f"* {cell} min supply {corner}", f".lib {_kit()} {corner}", f".include {netlist.resolve()}"]
    L += _bias_lines(cell, spec.vdd_v, clamped=True)
    for t, c in b.INPUTS:
        L += [f"V{t} {t} 0 {spec.vdd_v}", f"V{c} {c} 0 {spec.vdd_v - SWING_TARGET_V}"]
    L += [f"VDUT VPWR_DUT 0 {spec.vdd_v}", _dut_line(cell, netlist)]
    L += _vt_lines("t", tails[0]) + _vt_lines("p", pairdev)
    outs = " ".join(f"$&v({n})" for o in b.OUTPUTS for n in o)
    L += [".control", "set noaskquit", "set wr_singlescale", "option numdgt=9"]
    for v in vdds:
        L += [f"alter VPWR dc = {v}", f"alter VDUT dc = {v}"]
        for k, row in enumerate(rows):
            L += _input_alters(cell, row, v) + ["op", f"echo @@V {v} {k} {outs} $&v(VBN) $&v(VBP) $&i(VDUT)"]
    for tag in "tp":
        L += [f"dc Vg{tag} 0 1.2 0.005", f"wrdata {{W}}/vt_{tag}.dat i(Vd{tag})"]
    L += ["echo @@DONE", "quit", ".endc", ".end"]
    w = (work / corner).resolve()
    w.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    out, rt = _run("\n".join(L).replace("{W}", str(w)) + "\n", w, f"{cell}_vmin")
    got = _parse(out, "@@V")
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
    # V_T: own max-gm fit (same method as sizer/fit_devices.py), or the fitted file
    own = {}
    for tag, key in (("t", "tail"), ("p", "pair")):
        dd = np.loadtxt(w / f"vt_{tag}.dat")
        own[key] = _vt_maxgm(dd[:, 0], -dd[:, 1])
    fitted = _fitted_vt(corner)
    vt = fitted or {**own, "source": "own max-gm tangent fit in this deck (|V_DS|=0.05 V, W/L of tail and pair); "
                                     "sizer/fitted_params.json absent"}
    k = 1 + len(chain)
    vbias = per[spec.vdd_v]["vbn"]
    eq = k * vbias - k * vt["tail"] + vt["pair"]
    rep = {"cell": cell, "netlist": str(netlist), "corner": corner, "margin_v": margin_v, "step_v": step_v,
           "vdd_min_v": vmin, "levels": k,
           "vdd_min_current_mode_v": vmin_i, "i_hold_frac": i_hold_frac,
           "input_levels": "VDD and max(0, VDD-0.2 V) (ideal sources)",
           "paper_equation": {2: "eq. 2 (triple-tail/one pair level): 2 V_BIAS - 2 V_T1 + V_T",
                              3: "eq. 1 (series-gated): 3 V_BIAS - 3 V_T1 + V_T"}.get(k, f"{k} V_BIAS - {k} V_T1 + V_T"),
           "v_bias_v": vbias, "vt_tail_v": vt["tail"], "vt_pair_v": vt["pair"], "vt_source": vt["source"],
           "vt_own_fit": own, "vdd_min_paper_v": eq,
           "sweep": [{**per[v], "worst_margin_v": round(per[v]["worst_margin_v"], 4),
                      "i_supply_spread_rel": (max(per[v]["i_supply_a"]) - min(per[v]["i_supply_a"])) / max(1e-30, abs(np.mean(per[v]["i_supply_a"]))),
                      "i_supply_a": float(np.mean(per[v]["i_supply_a"])),
                      "i_supply_rel": float(np.mean(per[v]["i_supply_a"])) / i0} for v in vdds],
           "runtime_s": rt, "passed": vmin is not None}
    rep["total_runtime_s"] = round(time.time() - t0, 1)
    return rep


# ----------------------------------------------------------------------------- 4. Monte Carlo
def monte_carlo(cell: str, netlist, work, samples=30, seed=1, corner="tt_mm", margin_v=0.1, sessions=None) -> dict:
    """Mismatch Monte Carlo: the combined lib's tt_mm section sets MC_MM_SWITCH=1, so each
    kit MOSFET gets delvto += sw_mm_vth0 * AGAUSS(0,1,1)/sqrt(l*w*mult) (and similar). The
    draw is made when ngspice expands the netlist: one draw per instance, and `reset`
    re-expands the circuit with new draws without reloading the models (~0 s per sample).
    `setseed` makes the sequence reproducible. Samples are split over parallel sessions
    (seeds seed*1000+s). Bias circuit devices are mismatched too (per sample).
    Netlist multipliers are expanded to separate instances (see expand_multipliers).
    A row is correct when the output difference has the right sign and >= margin_v."""
    netlist, work = Path(netlist), Path(work).resolve()
    spec = table.cell(cell)
    b = _bench(cell)
    rows = _rows(cell)
    vdd = spec.vdd_v
    work.mkdir(parents=True, exist_ok=True)
    exp = expand_multipliers(netlist, cell, work / f"{cell}_mc_netlist.spice")
    nsess = sessions or max(1, min(os.cpu_count() or 2, math.ceil(samples / 15)))
    counts = [samples // nsess + (1 if s < samples % nsess else 0) for s in range(nsess)]
    outs = " ".join(f"$&v({n})" for o in b.OUTPUTS for n in o)

    def one(s):
        n = counts[s]
        L = [f"* {cell} Monte Carlo {corner} session {s}", f".lib {_kit()} {corner}", f".include {exp}"]
        L += _bias_lines(cell, vdd, expand=True)
        for t, c in b.INPUTS:
            L += [f"V{t} {t} 0 {vdd}", f"V{c} {c} 0 {vdd - SWING_TARGET_V}"]
        L += [f"VDUT VPWR_DUT 0 {vdd}", _dut_line(cell, exp), ".control", "set noaskquit",
              f"setseed {seed * 1000 + s}", "let k = 0", f"while k < {n}", "reset"]
        for r, row in enumerate(rows):
            L += _input_alters(cell, row, vdd) + ["op", f"echo @@MC $&k {r} {outs} $&v(VBN) $&v(VBP) $&i(VDUT)"]
        L += ["let k = k + 1", "end", "echo @@DONE", "quit", ".endc", ".end"]
        out, rt = _run("\n".join(L) + "\n", work, f"{cell}_mc{s}")
        got = _parse(out, "@@MC")
        if len(got) != n * len(rows):
            raise RuntimeError(f"monte_carlo session {s}: {len(got)} of {n * len(rows)} points; see {work}")
        return s, got, rt

    t0 = time.time()
    res = _pmap(one, range(nsess))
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
    rep = {"cell": cell, "netlist": str(netlist), "corner": corner, "samples": len(samp), "seed": seed,
           "sessions": nsess, "margin_v": margin_v, "worst_margin_v": min(margins),
           "mean_margin_v": float(np.mean(margins)), "std_margin_v": float(np.std(margins)),
           "samples_failing": sum(not x["ok"] for x in samp),
           "samples_wrong_sign": sum(x["wrong_sign_rows"] > 0 for x in samp),
           "max_i_supply_row_spread_rel": max(x["i_supply_row_spread_rel"] for x in samp),
           "distinct_draws": len({round(x["i_supply_mean_a"], 15) for x in samp}),
           "per_sample": samp, "session_runtimes_s": [r[2] for r in res]}
    rep["passed"] = rep["samples_failing"] == 0 and rep["samples"] == samples
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("work", nargs="?", default=None)
    ap.add_argument("--what", default="delay,vmin,mc")
    ap.add_argument("--samples", type=int, default=30)
    a = ap.parse_args(argv)
    work = Path(a.work or f"build/work/{a.cell}/mcml_bench")
    out = {}
    for w in a.what.split(","):
        if w == "delay":
            out[w] = delay_energy(a.cell, a.netlist, work / "delay")
        elif w == "residual":
            out[w] = off_pair_residual(a.cell, a.netlist, work / "residual")
        elif w == "vmin":
            out[w] = min_supply(a.cell, a.netlist, work / "vmin")
        elif w == "mc":
            out[w] = monte_carlo(a.cell, a.netlist, work / "mc", samples=a.samples)
    print(json.dumps(out, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
