"""Precharge/evaluate bench for the precharged triple-tail mux (crs_dmux2tt), extracted, tt and ss.

One transient per corner: CYCLES cycles, each a precharge phase (CK = 0) then an
evaluation (CK = 1) of one (S, A, B) row; the data change in the middle of the
precharge, so every evaluation starts from precharged rails. The rows run through all
8 combinations twice, in an order where each row follows a different one.
The clock CK/CK_N is full swing (0 / VDD, a CMOS clock as from crs_d2c): the equaliser
needs its gate at 0 V to conduct (at the MCML low level, VDD - 0.2 V, it is below
threshold); S, A, B are MCML levels (VDD / VDD - 0.2 V).
Checks, against the rails the shipped Verilog model gives (verify/vmodel.rail_table), every limit
from the cell's table in the specification (spec/crtail.toml [cells.<cell>], limits()):
- end of every precharge: both rails within precharge_tol_v of VDD (the model's
  1/1) and within precharge_match_v of each other;
- end of every evaluation: v(Y) - v(Y_N) has the model's sign and >= the stated swing.
- constant current over the data: the settled VPWR current at the end of every precharge,
  and at the end of every evaluation, over all rows — each phase's spread (max - min) / mean at
  most verify.pexsim.spread_limit (checks.i_spread_max_rel), the evaluation mean within verify.pexsim.supply_window
  (the two phases differ by design and with the clock only: reported, not bounded);
- the charge drawn from VPWR in every cycle (one precharge + one evaluation): its spread over
  the data (max - min) / mean at most q_cycle_spread_max_rel.
Figures: CK -> Y delay (50 % differential crossing from the CK edge) per cycle; the supply
current in both phases.
Bias: the library's (testbench.bias.LibraryBias: extracted crs_bias, one ideal I_REF).
"""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from sizer import table
from spec import cell as spec_cell
from spec import value as spec_value
from testbench.bias import LibraryBias, deck_head
from testbench.deck import cross, dut_gates, dut_line, dut_netlist, pmap, run_deck
from verify import pexsim
from verify.latch_bench import diff_sources
from verify.pexsim import SWING_TARGET_V
from verify.vmodel import rail_table

T_PHASE_S = 0.3e-6
C_LOAD_F = 5e-15
ROWS = [(0, 0, 0), (1, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 0), (1, 1, 1), (0, 1, 1), (1, 0, 0),
        (1, 1, 0), (0, 1, 0), (1, 0, 1), (0, 0, 1), (1, 1, 1), (0, 0, 0), (1, 0, 0), (0, 1, 1)]
WARMUP = 1  # first cycle: power-up (its precharge starts from 0 V); not checked for precharge, not in the charge spread


def _times():
    """(precharge start, data change, evaluation start, cycle end) per cycle."""
    out = []
    for k in range(len(ROWS)):
        t0 = 2 * k * T_PHASE_S
        out.append((t0, t0 + T_PHASE_S / 2, t0 + T_PHASE_S, t0 + 2 * T_PHASE_S))
    return out


def deck(cell: str, netlist: Path, corner: str, wr: Path, bias: LibraryBias) -> str:
    vdd = table.cell(cell).vdd_v
    L = deck_head(f"{cell} precharge/evaluate bench on crs_bias, {corner}", corner, [netlist], bias)
    L += bias.lines(vdd, dut_gates=dut_gates(cell))
    tm = _times()
    ck = [(0.0, 0)] + [(t_ev, 1) for _, _, t_ev, _ in tm] + [(t_end, 0) for *_, t_end in tm[:-1]]
    ck.sort()
    L += diff_sources("CK", "CK_N", ck, "", vdd, low=0.0)  # the clock is CMOS: 0 / VDD
    for j, name in enumerate(("S", "A", "B")):
        bits = [(0.0, ROWS[0][j])] + [(tm[k][1], ROWS[k][j]) for k in range(1, len(ROWS))]
        L += diff_sources(name, f"{name}_N", bits, "", vdd)
    L += [f"VDUT VPWR_DUT 0 {vdd}", dut_line(cell, netlist), f"CY Y 0 {C_LOAD_F:g}", f"CYN Y_N 0 {C_LOAD_F:g}",
          ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          f"tran 0.2n {2 * len(ROWS) * T_PHASE_S:g} 0 1n",
          f"wrdata {wr} v(CK) v(CK_N) v(Y) v(Y_N) i(VDUT)", "echo @@DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def expected_rails(cell: str) -> dict:
    b = __import__(f"cells.{cell}.bench", fromlist=["INPUTS"])
    ins = tuple(map(tuple, b.INPUTS))
    outs = tuple(map(tuple, b.OUTPUTS))
    settings = []
    for row in ROWS:
        for ck in (0, 1):
            settings.append(((ck, 1 - ck),) + tuple((v, 1 - v) for v in row))
    return rail_table(cell, ins, outs, tuple(settings))


def q_spread_limit(cell: str) -> float | None:
    """The charge-per-cycle spread bound, spec/crtail.toml cells.<cell>.q_cycle_spread_max_rel (None: not stated)."""
    return spec_cell(cell).get("q_cycle_spread_max_rel")


def precharge_limits(cell: str) -> tuple[float, float]:
    """(precharge_tol_v, precharge_match_v) of spec/crtail.toml cells.<cell> (spec.SpecError if not stated)."""
    return (float(spec_value(f"cells.{cell}.precharge_tol_v")), float(spec_value(f"cells.{cell}.precharge_match_v")))


def pex_sim(cell: str, pex: Path, work: Path, corners=("tt", "ss"), *, bias: LibraryBias) -> dict:
    spec = table.cell(cell)
    qmax = q_spread_limit(cell)
    pre_tol, pre_match = precharge_limits(cell)
    vdd = spec.vdd_v
    want = expected_rails(cell)
    work = Path(work)
    pex = dut_netlist(cell, pex, bias, work)

    def one(corner):
        w = (work / corner).resolve()
        w.mkdir(parents=True, exist_ok=True)
        wr = w / f"{cell}_pe.dat"
        wr.unlink(missing_ok=True)
        out, rt = run_deck(deck(cell, pex, corner, wr, bias), w, f"{cell}_pe")
        if "@@DONE" not in out or not wr.exists():
            raise RuntimeError(f"ngspice precharge bench {corner} failed; see {w}/{cell}_pe.log")
        return corner, np.loadtxt(wr, skiprows=1), rt

    t0 = time.time()
    rep = {"kind": "precharged", "cell": cell, "netlist": str(pex), "vdd_v": vdd, "stated_swing_v": spec.swing_v, "load_f": C_LOAD_F,
           "t_phase_s": T_PHASE_S, "precharge_tol_v": pre_tol, "precharge_match_v": pre_match,
           "bias": f"extracted crs_bias, I_REF {bias.i_ref_a * 1e9:.0f} nA",
           "q_cycle_spread_max": qmax, "q_cycle_spread_source": f"spec/crtail.toml cells.{cell}.q_cycle_spread_max_rel"
           if qmax is not None else f"none: spec/crtail.toml states no cells.{cell}.q_cycle_spread_max_rel (the check fails)",
           "rows": ROWS, "delay_definition": "CK 50 % (differential) to |v(Y) - v(Y_N)| = 0.1 V with the model's sign",
           "corners": {}}
    passed = True
    for corner, d, rt in pmap(one, corners):
        t, vck, vckn, vy, vyn, idut = (d[:, j] for j in range(6))
        isup = -idut
        cycles = []
        for k, (tp, _, te, tend) in enumerate(_times()):
            row = ROWS[k]
            pre = want[((0, 1),) + tuple((v, 1 - v) for v in row)][0]
            ev = want[((1, 0),) + tuple((v, 1 - v) for v in row)][0]
            y_p, yn_p = float(np.interp(te - 1e-9, t, vy)), float(np.interp(te - 1e-9, t, vyn))
            pre_ok = (pre == (1, 1) and min(y_p, yn_p) >= vdd - pre_tol
                      and abs(y_p - yn_p) <= pre_match)
            dv = float(np.interp(tend - 1e-9, t, vy - vyn))
            if ev not in ((1, 0), (0, 1)):
                raise ValueError(f"{cell}: model evaluates to rails {ev} for row {row}")
            ev_ok = (dv if ev == (1, 0) else -dv) >= spec.swing_v
            tin = cross(t, vck - vckn, te - 1e-12, True)
            # the rails start equal (precharged): the output has switched when their difference
            # reaches half the 0.2 V swing target, with the model's sign
            sgn = 1 if ev == (1, 0) else -1
            tout = cross(t, sgn * (vy - vyn) - SWING_TARGET_V / 2, te - 1e-12, True)
            m = (t >= tp) & (t <= tend)
            q = float(np.trapezoid(isup[m], t[m]))
            cycles.append({"row_s_a_b": row, "precharge_v": [round(y_p, 4), round(yn_p, 4)], "precharge_ok": pre_ok,
                           "eval_diff_v": round(dv, 4), "want_y": ev[0], "eval_ok": ev_ok,
                           "ck_to_y_s": None if tin is None or tout is None else tout - tin, "q_cycle_c": q,
                           "i_precharge_a": float(np.mean(isup[(t > te - 50e-9) & (t < te)])),
                           "i_eval_a": float(np.mean(isup[(t > tend - 50e-9) & (t < tend)]))})
            passed &= (pre_ok or k < WARMUP) and ev_ok
        qs = [c["q_cycle_c"] for c in cycles[WARMUP:]]
        q_spread = float((max(qs) - min(qs)) / np.mean(qs))
        q_ok = qmax is not None and q_spread <= qmax
        cc = pexsim.current_checks(cell, [c["i_eval_a"] for c in cycles[WARMUP:]])
        cp = pexsim.current_checks(cell, [c["i_precharge_a"] for c in cycles[WARMUP:]])
        both = [c[k] for c in cycles[WARMUP:] for k in ("i_precharge_a", "i_eval_a")]
        delays = [c["ck_to_y_s"] for c in cycles]
        passed &= all(x is not None and x > 0 for x in delays) and q_ok and cc["spread_ok"] and cc["mean_ok"]
        passed &= cp["spread_ok"]
        rep["corners"][corner] = {
            "cycles": cycles, "runtime_s": rt,
            "ck_to_y_s": [min(x for x in delays if x), max(x for x in delays if x)] if any(delays) else None,
            "q_cycle_mean_c": float(np.mean(qs)), "q_cycle_spread_c": float(max(qs) - min(qs)),
            "q_cycle_spread_rel": q_spread, "q_cycle_spread_ok": q_ok, **cc,
            "precharge": {k: cp[k] for k in ("i_supply_min_a", "i_supply_max_a", "i_supply_mean_a",
                                             "i_supply_spread_rel", "i_supply_spread_max", "spread_ok")},
            "i_supply_both_phases_spread_rel": pexsim.spread(both),
            "precharge_worst_v": min(min(c["precharge_v"]) for c in cycles[WARMUP:]),
            "precharge_mismatch_worst_v": max(abs(c["precharge_v"][0] - c["precharge_v"][1]) for c in cycles[WARMUP:]),
            "eval_worst_v": min(abs(c["eval_diff_v"]) for c in cycles)}
    rep["passed"] = bool(passed)
    rep["runtime_s"] = round(time.time() - t0, 1)
    return rep
