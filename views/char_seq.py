"""Characterisation of the clocked cells (views/characterise.py does the combinational ones):
the MCML D latch (crs_latch_x1). Same decks, bias, thresholds and table indices as the
combinational characterisation; what is new is the stimulus: event sequences per DUT copy.

A cell is characterised here when its bench.py declares
    CHAR_SEQ = {"type": "latch", "enable": "CK", "data": "D", "out": "Q"}
or, until its bench declares it, when it is listed in SEQ below (true rails of the pairs).

Latch (transparent while enable = 1), per corner:
- D -> Q with enable held at 1: the combinational tables (views.characterise.run_session);
- enable -> Q (Liberty rising_edge): D changed while the latch holds, then enable rises with
  the table's transition: delay / transition / energy tables, Q rising and falling;
- setup_falling / hold_falling of D against enable falling: D (30 ns transition) changes at an
  offset from enable's falling crossing; a copy captures when, 700 ns later, v(Q)-v(Q_N) has the
  new value's sign and at least the cell's stated swing. Offsets are swept in 10 ns steps, then
  1 ns steps across the boundary. setup = -(latest capturing offset), hold = earliest
  non-capturing offset (1 ns resolution, so setup + hold = 1 ns); a 1-D table over enable's
  transition (index_1 of the delay tables).
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from sizer import table
from testbench.bias import LibraryBias
from testbench.deck import cross, integral, mean
from views import characterise as ch

SEQ = {"crs_latch_x1": {"type": "latch", "enable": "CK", "data": "D", "out": "Q"}}
FAST_NS = 2.0            # transition (20-80 %) of the edges that only set up a state
D_SLEW_NS = 30.0         # D transition in the setup/hold sweep
SETUP_LOAD_FF = 10.0
COARSE_NS = tuple(float(x) for x in range(-100, 61, 10))
FINE_STEP_NS = 1.0
CAPTURE_CHECK_NS = 700.0


def spec(cell: str) -> dict | None:
    b = ch.bench(cell)
    return getattr(b, "CHAR_SEQ", None) or SEQ.get(cell)


def settings() -> dict:
    return {"fast_ns": FAST_NS, "d_slew_ns": D_SLEW_NS, "setup_load_ff": SETUP_LOAD_FF, "coarse_ns": list(COARSE_NS),
            "fine_step_ns": FINE_STEP_NS, "capture_check_ns": CAPTURE_CHECK_NS}


def _full(slew_ns: float) -> float:
    return slew_ns / (ch.SLEW_HI - ch.SLEW_LO)


def _pwl_events(lo: float, hi: float, start_bit: int, events: list[tuple[float, int, float]]) -> list[tuple[float, float]]:
    """Points of a rail: events (50 % time, new bit, 20-80 % transition), linear ramps."""
    v = hi if start_bit else lo
    pts = [(0.0, v)]
    for t50, bit, slew in events:
        nv = hi if bit else lo
        if nv == v:
            continue
        tf = _full(slew)
        pts += [(t50 - tf / 2, v), (t50 + tf / 2, nv)]
        v = nv
    return pts


def _pwl_text(pts) -> str:
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def _pwl_vec(pts) -> str:
    return "[ " + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + " ]"


def scenario_session(cell: str, netlist: Path, corner: str, copies: list[dict], slews: list[float],
                     tstop_ns: float, work: Path, name: str, bias: LibraryBias) -> list[list[np.ndarray]]:
    """Scenarios run one after the other on ONE DUT copy on the library bias (copies switching
    together would kick the shared bias nets): a transient per (slew, scenario), the PWL sources
    and the load capacitors altered between them.

    copies[k]: {"load": fF, "waves": fn(slew) -> {group index: (start bit, [(t50, bit, slew)])}}.
    Returns data[si][k]: time, then output rails, i(VDUT), every input rail's current (copy 0 of _cols)."""
    b = ch.pins(cell)
    vdd = table.cell(cell).vdd_v
    L = ch.head(cell, "clocked characterisation", corner, netlist, bias, 1)
    p = "q0_"
    rails = []  # (source, rail's low, high, group index, complement?)
    for j, g in enumerate(b.INPUTS):
        lo, hi = b.levels(g, vdd)
        rails.append((f"V{p}{g[0]}", lo, hi, j))
        if len(g) == 2:
            rails.append((f"V{p}{g[1]}", hi, lo, j))
    runs = [(si, k) for si in range(len(slews)) for k in range(len(copies))]

    def pwl(si, k, lo, hi, j):
        start, ev = copies[k]["waves"](slews[si])[j]
        return _pwl_events(lo, hi, start, ev)

    L += [f"{v} {v[1:]} 0 {_pwl_text(pwl(0, 0, lo, hi, j))}" for v, lo, hi, j in rails]
    loads = [f"C{p}{n}" for g in b.OUTPUTS for n in g]
    L += [f"{c} {c[1:]} 0 {copies[0]['load']:g}f" for c in loads]
    L += [f"V{p}DUT {p}VPWR 0 {vdd}", ch.dut(cell, netlist, p)]
    vecs = [f"v({p}{o})" for g in b.OUTPUTS for o in g] + [f"i(V{p}DUT)"] + \
           [f"i(V{p}{n})" for g in b.INPUTS for n in g]
    work = Path(work).resolve()
    wrbase = str(work / name)
    ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for si, k in runs:
        ctl += [f"alter @{v}[pwl] = {_pwl_vec(pwl(si, k, lo, hi, j))}" for v, lo, hi, j in rails]
        ctl += [f"alter {c} = {copies[k]['load']:g}e-15" for c in loads]
        ctl += [f"tran 0.5n {tstop_ns}n 0 {ch.tstep_ns(cell)}n", f"wrdata {wrbase}_{si}_{k}.dat {' '.join(vecs)}",
                f"echo @@T {si} {k}", "destroy all"]
    ctl += ["echo @@DONE", "quit", ".endc", ".end"]
    ch.run_checked("\n".join(L + ctl) + "\n", work, name)
    return [[np.loadtxt(f"{wrbase}_{si}_{k}.dat", skiprows=1) for k in range(len(copies))] for si in range(len(slews))]


def _cols(cell: str, d: np.ndarray, k: int, vdd: float) -> dict:
    b = ch.pins(cell)
    n_out = sum(len(g) for g in b.OUTPUTS)
    n_in = sum(len(g) for g in b.INPUTS)
    ncol = n_out + 1 + n_in
    base = 1 + k * ncol
    out, off = {}, 0
    for g in b.OUTPUTS:
        out[g[0]] = d[:, base + off] - (d[:, base + off + 1] if len(g) == 2 else vdd / 2)
        off += len(g)
    out["isup"] = -d[:, base + off]
    off += 1
    for g in b.INPUTS:
        for n in g:
            out[f"i:{n}"] = d[:, base + off]
            off += 1
    return out


def _edge(t, dy, ev, end, want_rising, what):
    """Delay crossing time, 20/80 % times, levels of an output event between ev and end."""
    l0 = mean(t, dy, ev - ch.BASE_NS, ev - 0.5)
    l1 = mean(t, dy, end - 20.0, end)
    if (l1 > l0) != want_rising or abs(l1 - l0) < 0.5 * ch.SWING_V:
        raise RuntimeError(f"{what}: output did not switch as expected ({l0:.3f} -> {l1:.3f} V)")
    tail = dy[(t >= end - 100.0) & (t <= end)]
    if np.ptp(tail) > ch.SETTLE_REL * abs(l1 - l0):
        raise RuntimeError(f"{what}: output not settled ({np.ptp(tail) * 1e3:.2f} mV in the last 100 ns)")
    tx = cross(t, dy, ev, want_rising, 0.0)
    t20 = cross(t, dy, ev, want_rising, l0 + ch.SLEW_LO * (l1 - l0))
    t80 = cross(t, dy, ev, want_rising, l0 + ch.SLEW_HI * (l1 - l0))
    if None in (tx, t20, t80):
        raise RuntimeError(f"{what}: no crossing")
    return tx, t80 - t20


# ----------------------------------------------------------------------------- latch
def latch_arcs(cell: str) -> list[dict]:
    """The transparent D -> Q arc (enable at 1), in the combinational arc format."""
    s = spec(cell)
    b = ch.pins(cell)
    names = [g[0] for g in b.INPUTS]
    i, e = names.index(s["data"]), names.index(s["enable"])
    g = b.INPUTS[i]
    row = [0] * len(names)
    row[e] = 1
    return [{"input": g[0], "input_n": g[1] if len(g) == 2 else None, "index": i, "row": row,
             "when": {s["enable"]: 1}, "outputs": {s["out"]: "positive_unate"}}]


def latch_tasks(cell: str, netlist: Path, corner: str, work: Path, bias: LibraryBias) -> dict:
    """The latch's independent ngspice sessions on the library bias (run in the characteriser's pool)."""
    b = ch.pins(cell)
    s = spec(cell)
    names = [g[0] for g in b.INPUTS]
    ie, idd = names.index(s["enable"]), names.index(s["data"])
    work = Path(work)
    return {"dq": lambda: ch.run_session(cell, netlist, corner, latch_arcs(cell), ch.LOADS_FF, ch.SLEWS_NS, True,
                                         work, "dq", bias),
            "ckq": lambda: enable_to_q(cell, netlist, corner, work, ie, idd, bias),
            "setup": lambda: _timed(lambda: {"constraints": setup_hold(cell, netlist, corner, work, ie, idd, bias)})}


def _timed(fn) -> dict:
    t0 = time.time()
    r = fn()
    r["runtime_s"] = round(time.time() - t0, 1)
    return r


def latch_assemble(cell: str, res: dict) -> dict:
    s = spec(cell)
    rec = ch.assemble_from(cell, latch_arcs(cell), [res["dq"]])
    rec["arcs"].append(res["ckq"]["arc"])
    rec["pins"].update(res["ckq"]["pins"])
    rec["constraints"] = res["setup"]["constraints"]
    rec["seq"] = {"type": "latch", "enable": s["enable"], "data": s["data"], "out": s["out"]}
    rec["runtime_s"] = round(sum(r.get("runtime_s", 0) for r in res.values()), 1)
    return rec


def latch(cell: str, netlist: Path, corner: str, work: Path, bias: LibraryBias) -> dict:
    """All of a latch's corner record in one call (sessions one after the other)."""
    return latch_assemble(cell, {k: f() for k, f in latch_tasks(cell, netlist, corner, work, bias).items()})


def enable_to_q(cell, netlist, corner, work, ie, idd, bias: LibraryBias) -> dict:
    """enable -> Q (rising_edge): hold Q=0, D -> 1 while held, enable rises (Q rises); again to Q=0."""
    t0 = time.time()
    s = spec(cell)
    b = ch.pins(cell)
    vdd = table.cell(cell).vdd_v
    e1 = 500.0
    w = ch.window_ns(cell) + 400.0
    e2 = e1 + w + 400.0
    tstop = e2 + w

    def waves_ck(slew):
        return {ie: (1, [(100.0, 0, FAST_NS), (e1, 1, slew), (e1 + w, 0, FAST_NS), (e2, 1, slew)]),
                idd: (0, [(300.0, 1, FAST_NS), (e1 + w + 200.0, 0, FAST_NS)])}

    copies = [{"load": cl, "waves": waves_ck} for cl in ch.LOADS_FF]
    data = scenario_session(cell, netlist, corner, copies, list(ch.SLEWS_NS), tstop, work, "ckq", bias)
    tabs = {k: np.zeros((len(ch.SLEWS_NS), len(ch.LOADS_FF))) for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "energy_rise", "energy_fall")}
    capr, capf = [], []
    for si, slew in enumerate(ch.SLEWS_NS):
        for li, cl in enumerate(ch.LOADS_FF):
            d = data[si][li]
            t = d[:, 0] * 1e9
            c = _cols(cell, d, 0, vdd)
            for ev, rising in ((e1, True), (e2, False)):
                end = ev + w - 1.0  # enable falls (fast) at ev + w
                t_start = ev - _full(slew) / 2  # the enable ramp starts
                tx, tr = _edge(t, c[s["out"]], t_start, end, rising,
                               f"{cell} {corner} {s['enable']}->{s['out']} slew {slew} load {cl}")
                edge = "rise" if rising else "fall"
                tabs[f"cell_{edge}"][si, li] = tx - ev
                tabs[f"{edge}_transition"][si, li] = tr
                i0 = mean(t, c["isup"], t_start - ch.BASE_NS, t_start - 0.5)
                i1 = mean(t, c["isup"], end - ch.BASE_NS, end)
                q = integral(t, c["isup"], t_start, end) * 1e-9 - (i0 * (tx - t_start) + i1 * (end - tx)) * 1e-9
                tabs[f"energy_{edge}"][si, li] = vdd * q * 1e15
            # enable pin C (rise of the true rail at e1)
            g = b.INPUTS[ie]
            lo, hi = b.levels(g, vdd)
            for ev in (e1, e2):
                t_start = ev - _full(slew) / 2
                i_src = c[f"i:{g[0]}"]
                i0 = mean(t, i_src, t_start - ch.BASE_NS, t_start - 0.5)
                q = -integral(t, i_src - i0, ev - _full(slew), ev + _full(slew) + 200.0) * 1e-9
                capr.append(q / (hi - lo) * 1e15)
                if len(g) == 2:
                    i_src = c[f"i:{g[1]}"]
                    i0 = mean(t, i_src, t_start - ch.BASE_NS, t_start - 0.5)
                    q = -integral(t, i_src - i0, ev - _full(slew), ev + _full(slew) + 200.0) * 1e-9
                    capf.append(-q / (hi - lo) * 1e15)
    R = lambda m: [[ch.rnd(float(x)) for x in row] for row in m]  # noqa: E731
    g = b.INPUTS[ie]
    arc = {"key": f"{s['enable']}:rising_edge", "input": g[0], "input_n": g[1] if len(g) == 2 else None,
           "when": {}, "timing_type": "rising_edge",
           "outputs": {s["out"]: {"sense": "non_unate", "cell_rise": R(tabs["cell_rise"]),
                                  "cell_fall": R(tabs["cell_fall"]),
                                  "rise_transition": R(tabs["rise_transition"]),
                                  "fall_transition": R(tabs["fall_transition"])}},
           "energy_rise": R(tabs["energy_rise"]), "energy_fall": R(tabs["energy_fall"])}
    pins = {g[0]: {"rise_capacitance": ch.rnd(float(np.mean(capr))), "fall_capacitance": ch.rnd(float(np.mean(capr)))}}
    if len(g) == 2:
        pins[g[1]] = {"rise_capacitance": ch.rnd(float(np.mean(capf))), "fall_capacitance": ch.rnd(float(np.mean(capf)))}
    return {"arc": arc, "pins": pins, "runtime_s": round(time.time() - t0, 1)}


def setup_hold(cell, netlist, corner, work, ie, idd, bias: LibraryBias) -> list[dict]:
    """setup_falling / hold_falling of D (rise and fall) against enable, per enable transition."""
    s = spec(cell)
    spec_swing = table.cell(cell).swing_v
    vdd = table.cell(cell).vdd_v
    tf = 400.0  # enable's falling crossing

    def sweep(offs, name):
        """offs: {(slew, new D): [offsets]} (lists of equal length); {(slew, new): [(offset, captured)]}."""
        n = len(next(iter(offs.values())))
        copies = []
        for new in (1, 0):
            for m in range(n):
                def waves(slew, m=m, new=new):
                    return {ie: (1, [(tf, 0, slew)]), idd: (1 - new, [(tf + offs[(slew, new)][m], new, D_SLEW_NS)])}
                copies.append({"load": SETUP_LOAD_FF, "waves": waves, "new": new, "m": m})
        data = scenario_session(cell, netlist, corner, copies, list(ch.SLEWS_NS), tf + CAPTURE_CHECK_NS + 50.0,
                                work, name, bias)
        res = {}
        for si, slew in enumerate(ch.SLEWS_NS):
            for k, c in enumerate(copies):
                d = data[si][k]
                v = float(np.interp(tf + CAPTURE_CHECK_NS, d[:, 0] * 1e9, _cols(cell, d, 0, vdd)[s["out"]]))
                ok = (v if c["new"] else -v) >= spec_swing
                res.setdefault((slew, c["new"]), []).append((offs[(slew, c["new"])][c["m"]], ok))
        return res

    def boundary(pts):
        """(latest capturing offset, earliest non-capturing offset): offsets from the earliest up
        capture until the first miss."""
        last = None
        for off, ok in sorted(set(pts)):
            if not ok:
                return last, off
            last = off
        return last, None

    keys = [(sl, new) for sl in ch.SLEWS_NS for new in (1, 0)]
    coarse = sweep({k: list(COARSE_NS) for k in keys}, "setup_coarse")
    fine_offs = {}
    for k in keys:
        a, bnd = boundary(coarse[k])
        if a is None or bnd is None:
            raise RuntimeError(f"{cell} {corner}: setup boundary outside {COARSE_NS[0]}..{COARSE_NS[-1]} ns "
                               f"(enable transition {k[0]} ns, D -> {k[1]})")
        fine_offs[k] = [a + FINE_STEP_NS * j for j in range(int(round((bnd - a) / FINE_STEP_NS)) + 1)]
    n = max(len(v) for v in fine_offs.values())
    fine = sweep({k: (v + [v[-1]] * n)[:n] for k, v in fine_offs.items()}, "setup_fine")
    out = {k: boundary(fine[k]) for k in keys}
    cons = []
    for kind in ("setup_falling", "hold_falling"):
        e = {"pin": s["data"], "related": s["enable"], "timing_type": kind}
        for new, key in ((1, "rise_constraint"), (0, "fall_constraint")):
            vals = []
            for sl in ch.SLEWS_NS:
                a, bnd = out[(sl, new)]
                vals.append(ch.rnd(-a if kind == "setup_falling" else bnd))
            e[key] = vals
        cons.append(e)
    return cons
