"""Transient benches for the MCML D latch (crs_latch_x1) on its extracted netlist, tt and ss.

One ngspice session per corner holds every copy of the latch the bench needs:
- the sequence copy: a clock/data sequence with transparent phases (D -> Q and
  CK -> Q delays) and two hold phases, one per held value, in which D toggles
  while CK = 0; the longer lasts HOLD_LONG_S (>= 1 us: the held value must survive it);
- setup copies: D changes SETUP_OFFSETS_S before CK falls (rising and falling D);
  the setup time is the smallest offset at which the latch still captures the new D.
Expected outputs come from the shipped Verilog model (verify/vmodel.py, the event
sequence applied in order): at every check time the differential output must have the
model's sign and at least the cell's stated swing.
Bias: the library's (testbench.bias.LibraryBias: extracted crs_bias, one ideal I_REF, the
latch copies standing for their share of its gates). Inputs are ideal differential PWL
sources, VDD and VDD - 0.2 V, T_TRANS_S transitions.
Constant current: the sequence copy's static VPWR current at the end of every phase
(transparent with D = 0 and D = 1, hold of Q = 1 and Q = 0 with either D) — spread
(max - min) / mean at most verify.pexsim.spread_limit (spec/crtail.toml checks.i_spread_max_rel),
mean within verify.pexsim.supply_window, at tt and ss. The stated swing: spec/crtail.toml
cells.<cell>.swing_min_v (sizer.table CellSpec.swing_v).
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from sizer import table
from testbench.bias import LibraryBias, deck_head
from testbench.deck import cross, dut_gates, dut_line, dut_netlist, mean, pmap, run_deck
from verify import pexsim
from verify.pexsim import SWING_TARGET_V
from verify.vmodel import simulate

T_TRANS_S = 2e-9
C_LOAD_F = 5e-15
HOLD_LONG_S = 1.8e-6
# (time, CK, D): transparent D toggles, hold of Q = 1 across D toggles, transparent, hold of Q = 0
SEQUENCE = [
    (0.0, 1, 0),
    (0.4e-6, 1, 1),  # D -> Q rise (transparent)
    (0.8e-6, 0, 1),  # CK falls: hold Q = 1 ...
    (1.0e-6, 0, 0),
    (1.4e-6, 0, 1),
    (1.8e-6, 0, 0),  # ... for HOLD_LONG_S with D low at the end
    (2.6e-6, 1, 0),  # CK -> Q fall (transparent again, D = 0)
    (3.0e-6, 1, 1),  # D -> Q rise
    (3.4e-6, 1, 0),  # D -> Q fall
    (3.8e-6, 0, 0),  # hold Q = 0 ...
    (4.0e-6, 0, 1),  # ... with D high
    (5.0e-6, 1, 1),  # CK -> Q rise
]
T_STOP_S = 5.4e-6
SETUP_CK_FALL_S = 0.5e-6
SETUP_OFFSETS_S = (10e-9, 25e-9, 30e-9, 35e-9, 40e-9, 45e-9, 55e-9, 75e-9)
SETUP_CHECK_S = 1.3e-6
STATIC_WIN_S = (60e-9, 5e-9)  # static current: mean over [phase end - 60 ns, phase end - 5 ns]


def _pwl(points: list[tuple[float, float]], vstart: float) -> str:
    """PWL text for a level sequence [(t_event, level)] starting at vstart, T_TRANS_S edges."""
    out, v = [f"0 {vstart:.6g}"], vstart
    for t, lvl in points:
        if lvl == v:
            continue
        out += [f"{t:.9g} {v:.6g}", f"{t + T_TRANS_S:.9g} {lvl:.6g}"]
        v = lvl
    return "PWL(" + " ".join(out) + ")"


def diff_sources(name: str, comp: str, bits: list[tuple[float, int]], prefix: str, vdd: float,
                  low: float | None = None) -> list[str]:
    """A differential input as two PWL sources; MCML levels (VDD, VDD - 0.2 V) unless `low` is given."""
    lo = vdd - SWING_TARGET_V if low is None else low
    first = bits[0][1]
    hi_t = [(t, vdd if b else lo) for t, b in bits]
    hi_c = [(t, lo if b else vdd) for t, b in bits]
    return [f"V{prefix}{name} {prefix}{name} 0 {_pwl(hi_t, vdd if first else lo)}",
            f"V{prefix}{comp} {prefix}{comp} 0 {_pwl(hi_c, lo if first else vdd)}"]


def _setup_copies() -> list[tuple[str, float, int]]:
    """(prefix, offset, new D) for each setup copy: D goes 1 - new -> new at CK fall - offset."""
    out = []
    for new in (1, 0):
        for k, off in enumerate(SETUP_OFFSETS_S):
            out.append((f"s{new}{k}_", off, new))
    return out


def deck(cell: str, netlist: Path, corner: str, wrfile: Path, bias: LibraryBias) -> tuple[str, list[str]]:
    vdd = table.cell(cell).vdd_v
    L = deck_head(f"{cell} latch bench on crs_bias, {corner}", corner, [netlist], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell, 1 + len(_setup_copies())))
    vecs = []
    # the sequence copy
    p = "q_"
    L += diff_sources("CK", "CK_N", [(t, ck) for t, ck, _ in SEQUENCE], p, vdd)
    L += diff_sources("D", "D_N", [(t, d) for t, _, d in SEQUENCE], p, vdd)
    L += [f"V{p}DUT {p}VPWR 0 {vdd}", dut_line(cell, netlist, f"X{p}dut", p, f"{p}VPWR"),
          f"C{p}Q {p}Q 0 {C_LOAD_F:g}", f"C{p}QN {p}Q_N 0 {C_LOAD_F:g}"]
    vecs += [f"v({p}CK)", f"v({p}CK_N)", f"v({p}D)", f"v({p}D_N)", f"v({p}Q)", f"v({p}Q_N)", f"i(V{p}DUT)"]
    for p, off, new in _setup_copies():
        L += diff_sources("CK", "CK_N", [(0.0, 1), (SETUP_CK_FALL_S, 0)], p, vdd)
        L += diff_sources("D", "D_N", [(0.0, 1 - new), (SETUP_CK_FALL_S - off, new)], p, vdd)
        L += [f"V{p}DUT {p}VPWR 0 {vdd}", dut_line(cell, netlist, f"X{p}dut", p, f"{p}VPWR"),
              f"C{p}Q {p}Q 0 {C_LOAD_F:g}", f"C{p}QN {p}Q_N 0 {C_LOAD_F:g}"]
        vecs += [f"v({p}Q)", f"v({p}Q_N)"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 0.2n {T_STOP_S:g} 0 1n", f"wrdata {wrfile} {' '.join(vecs)}", "echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs


def expected_sequence(cell: str) -> list[int]:
    """The model's Q after each event of SEQUENCE (events applied in order)."""
    assigns = [(ck, 1 - ck, d, 1 - d) for _, ck, d in SEQUENCE]
    got = simulate(cell, ["CK", "CK_N", "D", "D_N"], ["Q", "Q_N"], assigns)
    out = []
    for bits in got:
        if bits not in ("10", "01"):
            raise ValueError(f"{cell}: model gives Q/Q_N = {bits} in the bench sequence")
        out.append(int(bits[0]))
    return out


def _at(t: np.ndarray, y: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, y))


def pex_sim(cell: str, pex: Path, work: Path, corners=("tt", "ss"), *, bias: LibraryBias) -> dict:
    """Transparent, hold (>= 1 us), setup and constant-current benches; see the module docstring."""
    spec = table.cell(cell)
    want = expected_sequence(cell)
    work = Path(work)
    pex = dut_netlist(cell, pex, bias, work)

    def one(corner):
        w = (work / corner).resolve()
        w.mkdir(parents=True, exist_ok=True)
        wr = w / f"{cell}_latch.dat"
        text, vecs = deck(cell, pex, corner, wr, bias)
        out, rt = run_deck(text, w, f"{cell}_latch")
        if "@@DONE" not in out or not wr.exists():
            raise RuntimeError(f"ngspice latch bench {corner} failed; see {w}/{cell}_latch.log")
        return corner, np.loadtxt(wr, skiprows=1), vecs, rt

    t0 = time.time()
    rep = {"kind": "latch", "cell": cell, "netlist": str(pex), "vdd_v": spec.vdd_v, "stated_swing_v": spec.swing_v,
           "bias": f"extracted crs_bias, I_REF {bias.i_ref_a * 1e9:.0f} nA",
           "static_window_s": list(STATIC_WIN_S), "load_f": C_LOAD_F, "input_drive": f"ideal differential PWL, {T_TRANS_S * 1e9:g} ns edges, VDD / VDD-{SWING_TARGET_V} V",
           "hold_long_s": HOLD_LONG_S, "check": "at the end of every sequence phase (just before the next event) "
           "v(Q)-v(Q_N) has the model's sign and >= the stated swing", "corners": {}}
    passed = True
    for corner, d, vecs, rt in pmap(one, corners):
        t = d[:, 0]
        col = {v: d[:, 1 + k] for k, v in enumerate(vecs)}
        dq = col["v(q_Q)"] - col["v(q_Q_N)"]
        dck = col["v(q_CK)"] - col["v(q_CK_N)"]
        dd = col["v(q_D)"] - col["v(q_D_N)"]
        checks = []
        ends = [e[0] for e in SEQUENCE[1:]] + [T_STOP_S]
        for k, (ev, ck, dv) in enumerate(SEQUENCE):
            tc = ends[k] - 1e-9
            v = _at(t, dq, tc)
            m = v if want[k] else -v
            ok = m >= spec.swing_v
            checks.append({"phase_start_s": ev, "check_at_s": tc, "ck": ck, "d": dv, "want_q": want[k],
                           "vq_diff_v": round(v, 4), "ok": ok})
            passed &= ok
        # delays: 50 % differential crossings, input event -> output crossing
        delays = {}
        for k in range(1, len(SEQUENCE)):
            ev, ck, dv = SEQUENCE[k]
            if want[k] == want[k - 1]:
                continue
            src = "CK" if ck != SEQUENCE[k - 1][1] else "D"
            sig = dck if src == "CK" else dd
            rising_in = (ck if src == "CK" else dv) == 1
            tin = cross(t, sig, ev - 1e-12, rising_in)
            tout = cross(t, dq, ev - 1e-12, bool(want[k]))
            name = f"{src}->Q {'rise' if want[k] else 'fall'}"
            delays.setdefault(name, []).append(None if tin is None or tout is None else tout - tin)
        isup = -col["i(Vq_DUT)"]
        # static current per phase (settled, before the next event): every (CK, D, Q) state of the sequence
        states = []
        for k, (ev, ck, dv) in enumerate(SEQUENCE):
            if k == 0:
                continue  # power-up phase
            i = mean(t, isup, ends[k] - STATIC_WIN_S[0], ends[k] - STATIC_WIN_S[1])
            states.append({"phase_start_s": ev, "state": "transparent" if ck else "hold", "ck": ck, "d": dv,
                           "q": want[k], "i_supply_a": i})
        cc = pexsim.current_checks(cell, [x["i_supply_a"] for x in states])
        passed &= cc["spread_ok"] and cc["mean_ok"]
        # setup: smallest offset that still captures the new D, per direction
        setup = {}
        for new in (1, 0):
            caps = []
            for p, off, nw in _setup_copies():
                if nw != new:
                    continue
                v = _at(t, col[f"v({p}Q)"] - col[f"v({p}Q_N)"], SETUP_CHECK_S)
                caps.append({"offset_s": off, "vq_diff_v": round(v, 4), "captured": (v > 0) == bool(new),
                             "full_swing": (v if new else -v) >= spec.swing_v})
            ok_offs = [c["offset_s"] for c in caps if c["captured"] and c["full_swing"]]
            # setup time: the offsets from the largest down must all capture; the first miss ends it
            t_setup = None
            for c in sorted(caps, key=lambda c: -c["offset_s"]):
                if not (c["captured"] and c["full_swing"]):
                    break
                t_setup = c["offset_s"]
            setup["rise" if new else "fall"] = {"setup_s": t_setup, "copies": caps, "captured_offsets_s": ok_offs}
            passed &= t_setup is not None and t_setup < max(SETUP_OFFSETS_S)
        hold_ok = all(c["ok"] for c in checks if c["ck"] == 0)
        rep["corners"][corner] = {
            "checks": checks, "delays_s": delays, "setup": setup, "static_states": states, **cc,
            "setup_time_s": max((s["setup_s"] for s in setup.values() if s["setup_s"] is not None), default=None),
            "hold_survives_s": HOLD_LONG_S if hold_ok else None,
            "i_supply_a": [float(isup[t > 0.2e-6].min()), float(isup[t > 0.2e-6].max())],
            "runtime_s": rt}
        passed &= all(x is not None and x > 0 for v in delays.values() for x in v)
    rep["passed"] = bool(passed)
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep
