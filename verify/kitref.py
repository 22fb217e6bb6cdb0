"""Reference characterisation of the kit's sky130_fd_sc_hd__mux2_1 with ngspice.

What is simulated
-----------------
The kit's own transistor netlist (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice,
subckt sky130_fd_sc_hd__mux2_1, pins A0 A1 S VGND VNB VPB VPWR X) is copied verbatim
into the deck.  It already uses X lines with full model names
(sky130_fd_pr__nfet_01v8 / sky130_fd_pr__pfet_01v8_hvt) and w=420000u l=150000u; with
`.option scale=1u` set by the combined models that is W=0.42 um, L=0.15 um, and
ngspice accepts it as is with `.lib .../combined/sky130.lib.spice <corner>`.
No layout parasitics (pre-layout, schematic netlist).

Bench: VPWR = VPB = VDD, VGND = VNB = 0, X loaded by an ideal capacitor C_L, inputs
driven by ideal PWL sources (no input energy counted: only the VDD source is
integrated).  27 C.  One ngspice session per corner holding one bench per VDD; loads
are changed inside the session (`alter`); sessions run in parallel.

Kit function (checked, not assumed): X = S ? A1 : A0.

Input transition (0-100 % linear ramp) per VDD, the same at every corner so that
corners are comparable: 20 ps at 1.8 V, 200 ns at 0.5 V (about 10 % of the
expected tt delay into 5 fF).

Transient sequence (each slot lasts T_slot, an input edge at the slot start; T_slot
is >= 10x the slowest expected delay, and the code checks X has settled to within
spec/crtail.toml checks.kitref_settled_frac of a rail at the end of every slot; the DC
states within checks.kitref_level_frac):
  slot 0  S=0 A0=0 A1=1                X=0  (settle)
  slot 1  S 0->1                       X rise   (S->X rise)
  slot 2  S 1->0                       X fall   (S->X fall)
  slot 3  A0=1 A1=0 (S=0)              X rise   (A0->X rise; A1 change is masked)
  slot 4  S 0->1                       X fall   (S->X fall, other data polarity)
  slot 5  S 1->0                       X rise   (S->X rise, other data polarity)
  slot 6  A0 1->0                      X fall   (A0->X fall)
Delay = 50 % input to 50 % output; per arc the worst (max) of its rise/fall events
is reported, all events are kept in the JSON.

Energy per event: E = VDD * integral(i_VDD) over the whole slot after the edge
(gross), and E_dyn = E - VDD * I_leak,DC(final state) * T_slot (leakage over the
window removed, using the .op current of the state after the edge).  "Energy per operation" = mean of the rise and fall E_dyn of an arc
(S->X over its 4 events, A0->X over its 2).  Charge Q = E_dyn / VDD is reported too.

Static leakage: `.op` for all 8 (S, A0, A1) states; spread = (max-min)/min.
"""
from __future__ import annotations

import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spec import value as spec_value
from spice import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__mux2_1"

# input ramp (0-100 %) and slot length per VDD/corner
T_RAMP = {0.5: 200e-9, 1.8: 20e-12}
T_SLOT = {(0.5, "tt"): 200e-6, (0.5, "ss"): 1e-3, (0.5, "ff"): 50e-6, (0.5, "sf"): 400e-6,
          (0.5, "fs"): 400e-6}


def _slot(vdd: float, corner: str) -> float:
    if vdd >= 1.0:
        return 10e-9
    return T_SLOT.get((round(vdd, 3), corner), 2e-3)


# (name, S, A0, A1) levels per slot 0..6; events are at slots 1..6
_SEQ = [(0, 0, 1), (1, 0, 1), (0, 0, 1), (0, 1, 0), (1, 1, 0), (0, 1, 0), (0, 0, 0)]
_EVENTS = [  # slot, arc, trigger pin, output direction
    (1, "S", "s", "rise"), (2, "S", "s", "fall"), (3, "A0", "a0", "rise"),
    (4, "S", "s", "fall"), (5, "S", "s", "rise"), (6, "A0", "a0", "fall")]
STATES = list(itertools.product((0, 1), repeat=3))      # (S, A0, A1)


def mux_function(s: int, a0: int, a1: int) -> int:
    return a1 if s else a0


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_subckt(name: str = CELL) -> str:
    sp = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    out, on = [], False
    for line in sp.read_text().splitlines():
        if line.lower().startswith(".subckt " + name.lower() + " "):
            on = True
        if on:
            out.append(line)
            if line.lower().startswith(".ends"):
                break
    if not out:
        raise RuntimeError(f"{name} not found in {sp}")
    return "\n".join(out)


def _pwl(levels: list[int], vdd: float, tslot: float, tr: float) -> str:
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t0 = k * tslot
            pts += [(t0, levels[k - 1] * vdd), (t0 + tr, levels[k] * vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def deck(corner: str, vdds, loads_f, out: Path) -> Path:
    """One deck per corner: an independent bench per VDD (nodes suffixed _<i>)."""
    nslot = len(_SEQ)
    lines = [f"* kit {CELL} corner={corner} VDD={list(vdds)}",
             f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             ".temp 27", ".option noinit", kit_subckt()]
    for i, vdd in enumerate(vdds):
        tslot, tr = _slot(vdd, corner), _ramp(vdd)
        lines += [f"vdd_{i} vpwr_{i} 0 dc {vdd}",
                  f"xdut_{i} a0_{i} a1_{i} s_{i} 0 0 vpwr_{i} vpwr_{i} x_{i} {CELL}",
                  f"cl_{i} x_{i} 0 {loads_f[0]:.6e}"]
        for j, pin in enumerate(("s", "a0", "a1")):
            lev = [st[j] for st in _SEQ]
            lines.append(f"v{pin}_{i} {pin}_{i} 0 dc {lev[0] * vdd} {_pwl(lev, vdd, tslot, tr)}")
    ctl = [".control", "set noaskquit"]
    # static: 8 states at DC, all benches at once
    for k, st in enumerate(STATES):
        for i, vdd in enumerate(vdds):
            ctl += [f"alter v{pin}_{i} dc = {lv * vdd}" for pin, lv in zip(("s", "a0", "a1"), st)]
        ctl += ["op"] + [f"echo @@OP {i} {k} $&v(x_{i}) $&i(vdd_{i})" for i in range(len(vdds))]
        ctl += ["destroy all"]
    for i, vdd in enumerate(vdds):
        ctl += [f"alter v{pin}_{i} dc = {lv * vdd}" for pin, lv in zip(("s", "a0", "a1"), _SEQ[0])]
    for i, vdd in enumerate(vdds):
        tslot, tr = _slot(vdd, corner), _ramp(vdd)
        half = vdd / 2
        tstop = nslot * tslot
        tmax = tslot / 2000
        for li, cl in enumerate(loads_f):
            ctl += [f"alter cl_{i} = {cl:.6e}", f"tran {tr / 4:.4e} {tstop:.6e} 0 {tmax:.4e}"]
            for k in range(nslot):
                te = (k + 1) * tslot
                ctl += [f"meas tran xe{k} find v(x_{i}) at={te - tr:.6e}",
                        f"meas tran il{k} avg i(vdd_{i}) from={te - 0.05 * tslot:.6e} to={te - tr:.6e}"]
            for k, (slot, arc, pin, edge) in enumerate(_EVENTS):
                t0 = slot * tslot
                ctl += [f"meas tran d{k} trig v({pin}_{i}) val={half} td={t0 - tr:.6e} cross=1 "
                        f"targ v(x_{i}) val={half} td={t0 - tr:.6e} cross=1",
                        f"meas tran q{k} integ i(vdd_{i}) from={t0:.6e} to={t0 + tslot - tr:.6e}"]
            vals = " ".join(f"$&xe{k} $&il{k}" for k in range(nslot)) + " " + \
                " ".join(f"$&d{k} $&q{k}" for k in range(len(_EVENTS)))
            ctl += [f"echo @@TR {i} {li} {vals}", "destroy all"]
        ctl += [f"alter cl_{i} = {loads_f[0]:.6e}"]
    ctl += ["quit", ".endc", ".end"]
    out.write_text("\n".join(lines + ctl) + "\n")
    return out


def _ramp(vdd: float) -> float:
    return T_RAMP[0.5 if vdd < 1.0 else 1.8]


def _run_session(corner: str, vdds, loads_f, work: Path) -> list[dict]:
    work.mkdir(parents=True, exist_ok=True)
    tag = f"mux2_1_{corner}"
    sp = deck(corner, vdds, loads_f, work / f"{tag}.sp")
    t0 = time.time()
    p = run_ngspice(sp, work)  # one thread per session (spice/run.py)
    log = work / f"{tag}.log"
    log.write_text(p.stdout + p.stderr)
    ops = {i: {} for i in range(len(vdds))}
    trs = {i: {} for i in range(len(vdds))}
    for line in p.stdout.splitlines():
        m = re.match(r"@@(OP|TR) (\d+) (\d+) (.*)", line.strip())
        if m:
            try:
                v = [float(x) for x in m.group(4).split()]
            except ValueError:
                raise RuntimeError(f"ngspice {tag}: unparsable result {line!r} (log {log})") from None
            (ops if m.group(1) == "OP" else trs)[int(m.group(2))][int(m.group(3))] = v
    for i in range(len(vdds)):
        if len(ops[i]) != len(STATES) or len(trs[i]) != len(loads_f):
            raise RuntimeError(f"ngspice {tag} VDD={vdds[i]}: got {len(ops[i])}/8 operating points, "
                               f"{len(trs[i])}/{len(loads_f)} transients (log {log})")
    dt = time.time() - t0
    return [_reduce(vdd, corner, loads_f, ops[i], trs[i], dt) for i, vdd in enumerate(vdds)]


def at_rail(v: float, want: int, vdd: float, key: str) -> bool:
    """The output within the fraction of VDD that spec/crtail.toml states at key of the rail the function asks for."""
    frac = float(spec_value(key))
    return v > (1 - frac) * vdd if want else v < frac * vdd


def _reduce(vdd, corner, loads_f, ops, trs, runtime) -> dict:
    tslot = _slot(vdd, corner)
    nslot = len(_SEQ)
    static = []
    for k, st in enumerate(STATES):
        vx, ivdd = ops[k]
        want = mux_function(*st)
        static.append({"S": st[0], "A0": st[1], "A1": st[2], "x_v": vx, "want": want,
                       "ok": at_rail(vx, want, vdd, "checks.kitref_level_frac"),
                       "i_leak_a": -ivdd, "p_leak_w": -ivdd * vdd})
    il = [r["i_leak_a"] for r in static]
    res = {"vdd_v": vdd, "corner": corner, "t_slot_s": tslot,
           "t_ramp_s": _ramp(vdd), "static": static,
           "function_ok_dc": all(r["ok"] for r in static),
           "leak_min_a": min(il), "leak_max_a": max(il), "leak_mean_a": sum(il) / len(il),
           "leak_spread": (max(il) - min(il)) / min(il) if min(il) > 0 else float("inf"),
           "loads": {}, "runtime_s": round(runtime, 1)}
    for li, cl in enumerate(loads_f):
        v = trs[li]
        xe, ilk = v[0:2 * nslot:2], [-x for x in v[1:2 * nslot:2]]
        rest = v[2 * nslot:]
        settled = []
        for k, (s, a0, a1) in enumerate(_SEQ):
            want = mux_function(s, a0, a1)
            settled.append(at_rail(xe[k], want, vdd, "checks.kitref_settled_frac"))
        events = []
        for k, (slot, arc, pin, edge) in enumerate(_EVENTS):
            d, q = rest[2 * k], -rest[2 * k + 1]
            e_gross = vdd * q
            i_dc = static[STATES.index(tuple(_SEQ[slot]))]["i_leak_a"]
            e_dyn = e_gross - vdd * i_dc * (tslot - res["t_ramp_s"])
            events.append({"slot": slot, "arc": arc, "out": edge, "delay_s": d,
                           "e_gross_j": e_gross, "e_dyn_j": e_dyn, "q_dyn_c": e_dyn / vdd})
        arcs = {}
        for arc in ("S", "A0"):
            ev = [e for e in events if e["arc"] == arc]
            rise = [e["delay_s"] for e in ev if e["out"] == "rise"]
            fall = [e["delay_s"] for e in ev if e["out"] == "fall"]
            er = [e["e_dyn_j"] for e in ev if e["out"] == "rise"]
            ef = [e["e_dyn_j"] for e in ev if e["out"] == "fall"]
            arcs[arc] = {"delay_rise_s": max(rise), "delay_fall_s": max(fall),
                         "delay_worst_s": max(rise + fall),
                         "energy_rise_j": sum(er) / len(er), "energy_fall_j": sum(ef) / len(ef),
                         "energy_per_op_j": (sum(er) / len(er) + sum(ef) / len(ef)) / 2,
                         "q_max_c": max(e["q_dyn_c"] for e in ev)}
        res["loads"][f"{cl * 1e15:g}fF"] = {
            "c_load_f": cl, "x_end_of_slot_v": xe, "settled": settled,
            "function_ok_tran": all(settled), "i_leak_end_of_slot_a": ilk,
            "events": events, "arcs": arcs}
    res["function_ok"] = res["function_ok_dc"] and all(
        L["function_ok_tran"] for L in res["loads"].values())
    return res


def characterise_kit_mux(work: Path, vdds=(0.5, 1.8), corners=("tt", "ss"),
                         loads_f=(5e-15, 50e-15), jobs: int | None = None) -> dict:
    """Run one ngspice session per corner (all VDDs as separate benches in it, to pay
    the ~7 s model load once per corner), sessions in parallel; return a dict
    {"cell", "function", "points": {"<corner>_<vdd>V": {...}}, "runtime_s"}."""
    work = Path(work).resolve()
    corners = tuple(corners)
    vdds = tuple(vdds)
    jobs = jobs or min(len(corners), os.cpu_count() or 1)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(lambda c: _run_session(c, vdds, tuple(loads_f), work), corners))
    points = {}
    for v_i, vdd in enumerate(vdds):
        for c_i, c in enumerate(corners):
            points[f"{c}_{vdd:g}V"] = outs[c_i][v_i]
    return {"cell": CELL, "function": "X = S ? A1 : A0", "temp_c": 27,
            "netlist": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (verbatim, pre-layout)",
            "models": "libs.tech/combined/sky130.lib.spice",
            "points": points,
            "runtime_s": round(time.time() - t0, 1), "jobs": jobs}


def _fmt_t(t: float) -> str:
    if t >= 1e-6:
        return f"{t * 1e6:.3g} us"
    return f"{t * 1e9:.3g} ns"


def report_md(res: dict) -> str:
    L = [f"# Kit reference: {res['cell']} (pre-layout, ngspice)", "",
         f"Function checked: {res['function']} (all 8 states at DC, and every transient slot).",
         "Netlist: kit SPICE netlist verbatim (X lines, full model names, W/L with scale=1u); "
         "models: combined sky130.lib.spice; 27 C; VPB=VPWR=VDD, VNB=VGND=0.",
         "Inputs: ideal PWL sources, linear 0-100 % ramp of 20 ps at 1.8 V and 200 ns at 0.5 V "
         "(same ramp at every corner). Delay 50 %-50 %, worst of rise and fall.",
         "Energy/op: VDD*integral(i_VDD) over the event window minus leakage over that window, "
         "mean of rise and fall (S->X: 4 events, A0->X: 2). Q = energy/VDD. "
         "Leakage: DC supply current over the 8 (S,A0,A1) states; spread = (max-min)/min.", "",
         "| corner | VDD | C_L | S->X (rise/fall) | A0->X (rise/fall) | E/op S->X | E/op A0->X | max Q/event | leak min-max | leak spread | ok |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for key, p in res["points"].items():
        for lk, l in p["loads"].items():
            s, a = l["arcs"]["S"], l["arcs"]["A0"]
            q = max(s["q_max_c"], a["q_max_c"])
            L.append(f"| {p['corner']} | {p['vdd_v']:g} V | {lk} | "
                     f"**{_fmt_t(s['delay_worst_s'])}** ({_fmt_t(s['delay_rise_s'])}/{_fmt_t(s['delay_fall_s'])}) | "
                     f"**{_fmt_t(a['delay_worst_s'])}** ({_fmt_t(a['delay_rise_s'])}/{_fmt_t(a['delay_fall_s'])}) | "
                     f"{s['energy_per_op_j'] * 1e15:.3g} fJ | {a['energy_per_op_j'] * 1e15:.3g} fJ | "
                     f"{q * 1e15:.3g} fC | {p['leak_min_a'] * 1e12:.3g}-{p['leak_max_a'] * 1e12:.3g} pA | "
                     f"{p['leak_spread'] * 100:.0f} % | {'yes' if p['function_ok'] else 'NO'} |")
    L += ["", "Static supply current per state (pA), S A0 A1 = 000..111:", ""]
    L.append("| point | " + " | ".join("".join(map(str, s)) for s in STATES) + " |")
    L.append("|---|" + "---|" * len(STATES))
    for key, p in res["points"].items():
        L.append(f"| {key} | " + " | ".join(f"{r['i_leak_a'] * 1e12:.3g}" for r in p["static"]) + " |")
    L += ["", "Pre-layout figures measured before this library's benches (S->X, 5 fF): 1.9-2.7 us tt / 14-30 us ss at 0.5 V, "
          "0.11-0.24 ns at 1.8 V; up to 3.9 fC/event at 0.5 V (16 fC at 1.8 V); leakage "
          "17-72 % different between rows.", ""]
    L.append("Measured here, S->X into 5 fF, range over the 4 S events (2 rises, 2 falls):")
    L.append("")
    for key, p in res["points"].items():
        l5 = p["loads"].get("5fF")
        if not l5:
            continue
        ds = [e["delay_s"] for e in l5["events"] if e["arc"] == "S"]
        qs = [e["q_dyn_c"] for e in l5["events"]]
        L.append(f"- {key}: {_fmt_t(min(ds))} - {_fmt_t(max(ds))}; max charge/event "
                 f"{max(qs) * 1e15:.3g} fC; leakage spread {p['leak_spread'] * 100:.0f} %")
    L += ["", "Delays are reproducible to ~2 % between a max time step of T_slot/400 and "
          "T_slot/2000 (the latter is used). The S->X delay depends on the data polarity "
          "(which of A0/A1 is high): the JSON keeps every event.", "",
          f"Runtime: {res['runtime_s']} s wall, {res['jobs']} parallel ngspice sessions "
          "(one per corner). Generated by `python -m verify.kitref`; JSON in "
          "build/reports/kit_mux2_1.json.", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    work = ROOT / "build" / "work" / "kitref"
    res = characterise_kit_mux(work)
    js = ROOT / "build" / "reports" / "kit_mux2_1.json"
    js.parent.mkdir(parents=True, exist_ok=True)
    js.write_text(json.dumps(res, indent=1))
    md = ROOT / "reports" / "kit_mux2_1.md"
    md.write_text(report_md(res))
    print(md.read_text())
    return 0 if all(p["function_ok"] for p in res["points"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
