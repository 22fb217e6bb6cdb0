"""Extracted benches of the row (verify/row.py): DC over every free-input state, one transient, Liberty comparison.

The N row is Magic-extracted hierarchically with parasitic C (each cell a .subckt, the
row's wires and the coupling between cells in the top). The bench copies the top
.subckt with each instance's VPWR on a node of its own, joined to VPWR by a 0 V source
(its supply current), so currents are per cell while the row's wiring stays.
Bias: the row's own crs_bias, fed by one ideal I_REF (sizer/cells.csv, crs_bias iss_a)
from VPWR into VBN; the rest of a block hangs on the tracks as testbench/bias.py hangs it:
(GATES_PER_BIAS - the row's tail equivalents) crs_buf_x1 gates represented by one
extracted crs_buf_x1 whose VBN/VBP pin currents are multiplied back onto the tracks
(E/F sources). The row's tail equivalents: the cells' VBN-gated width over length,
relative to crs_buf_x1's (the sizer tables).
Inputs: the pins that neither a wire nor a bench tie (verify/row.BENCH_TIES) drives;
differential ones at MCML levels (VDD, VDD - INPUT_LOW_DROP_V), single-rail ones at
CMOS levels (0, VDD). Expected outputs: each cell's Verilog model (verify/vmodel.level_table)
along the chain. One ngspice session per corner: every input state at DC (op), then the
transient (PWL sources: their dc value is the op's, the pwl the transient's).
Limits (spec/crtail.toml): each cell's swing (cells.<cell>.swing_min_v) and static-current spread
(verify.pexsim.spread_limit, the bound of the cell's own sign-off); the MCML core's summed spread
(checks.row_core_i_spread_max_rel); a single-rail output within checks.row_cmos_level_frac x VDD of
its rail; each cell's Liberty static power within checks.row_liberty_tol_rel of the row's current.
"""
from __future__ import annotations

import importlib
import itertools
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizer import table
from spec import value as spec_value
from spice import kit_lib, parse_echo, run_ngspice, subckt_lines, subckt_ports
from testbench.bias import BIAS_CELL, GATES_PER_BIAS, INPUT_LOW_DROP_V, LOAD_CELL, TEMP_C, block_load_lines
from verify import pexsim
from verify import row as rw

CORNERS = ("tt", "ss")
VDD_V = table.cell(BIAS_CELL).vdd_v
CORE_KIND = "mcml"            # the row's MCML core: cells of this kind in the sizer table
# transient: free-input states in turn (bits in free_inputs() order), each held T_WIN_S
T_WIN_S = 2.0e-6
T_RAMP_S = 2e-9
T_STEP_S = 2e-9
SETTLE_FRAC = 0.75            # the output must be right and in swing from this fraction of a window on
LIB = {c: rw.ROOT / "lib" / f"crtail__{c}_025C_0v50.lib" for c in CORNERS}


def core_spread_max() -> float:
    """The MCML core's summed static current, (max - min) / mean over the states: checks.row_core_i_spread_max_rel."""
    return float(spec_value("checks.row_core_i_spread_max_rel"))


def liberty_tol() -> float:
    """Liberty static power / VDD vs the row's measured current, per cell and state: checks.row_liberty_tol_rel."""
    return float(spec_value("checks.row_liberty_tol_rel"))


def cmos_level_ok(v: float, want: int, vdd: float) -> bool:
    """A single-rail (CMOS) output within checks.row_cmos_level_frac x VDD of the rail it should be at."""
    frac = float(spec_value("checks.row_cmos_level_frac"))
    return v >= vdd * (1 - frac) if want else v <= vdd * frac


def _bench(cell: str):
    return importlib.import_module(f"cells.{cell}.bench")


@dataclass(frozen=True)
class Group:
    inst: str
    pins: tuple[str, ...]      # (true, complement) or (single,)

    @property
    def diff(self) -> bool:
        return len(self.pins) == 2


def logic_cells() -> list[tuple[str, str]]:
    """(instance, cell) of the row's cells with devices and pin groups (cells/<cell>/bench.py OUTPUTS)."""
    return [(i, c) for i, c in rw.ROW
            if table.devices(c) and _has_bench(c) and getattr(_bench(c), "OUTPUTS", None)]


def _has_bench(cell: str) -> bool:
    return (rw.ROOT / "cells" / cell / "bench.py").exists()


def powered() -> list[tuple[str, str]]:
    """(instance, cell) of every row cell with devices: each gets its own supply source."""
    return [(i, c) for i, c in rw.ROW if table.devices(c)]


def _drivers() -> dict[tuple[str, str], tuple[str, str]]:
    return {dst: src for src, dst in (*rw.WIRES, *rw.BENCH_TIES)}


def free_inputs() -> list[Group]:
    """Input groups nothing in the row drives: the bench's inputs, in row order."""
    drv = _drivers()
    out = []
    for inst, cell in logic_cells():
        for g in _bench(cell).INPUTS:
            driven = [(inst, p) in drv for p in g]
            if all(driven):
                continue
            if any(driven):
                raise rw.RowError(f"{inst}: input group {g} is driven only in part ({drv})")
            out.append(Group(inst, tuple(g)))
    return out


def tail_equivalents(cell: str) -> float:
    """A cell's VBN-gated W/L relative to crs_buf_x1's: the tails it hangs on VBN."""
    def wl(c):
        return sum(d.total_w / d.l for d in table.devices(c) if d.g == "VBN")
    return wl(cell) / wl(LOAD_CELL)


def row_gates() -> float:
    return sum(tail_equivalents(c) for _, c in rw.ROW if c != BIAS_CELL and table.devices(c))


def expected(state: tuple[int, ...]) -> dict[tuple[str, str], int]:
    """Every output group's true-rail bit along the chain, for one free-input state: {(inst, true pin): bit}."""
    from verify.vmodel import level_table

    drv = _drivers()
    frees = free_inputs()
    val: dict[tuple[str, str], int] = {}
    for g, bit in zip(frees, state):
        val[(g.inst, g.pins[0])] = bit
    outs: dict[tuple[str, str], int] = {}
    for inst, cell in logic_cells():
        b = _bench(cell)
        bits = []
        for g in b.INPUTS:
            if (inst, g[0]) in val:
                bits.append(val[(inst, g[0])])
                continue
            si, sp = drv[(inst, g[0])]
            bits.append(_out_bit(outs, si, sp))
        tab = level_table(cell, tuple(map(tuple, b.INPUTS)), tuple(map(tuple, b.OUTPUTS)))
        for g, o in zip(b.OUTPUTS, tab[tuple(bits)]):
            outs[(inst, g[0])] = o
    return outs


def _out_bit(outs, inst: str, pin: str) -> int:
    if (inst, pin) in outs:
        return outs[(inst, pin)]
    for g in _bench(rw.cell_of(inst)).OUTPUTS:
        if len(g) == 2 and g[1] == pin:
            return 1 - outs[(inst, g[0])]
    raise rw.RowError(f"{inst}.{pin} is no output of {rw.cell_of(inst)}")


def cell_inputs(state: tuple[int, ...], outs: dict) -> dict[str, dict[str, int]]:
    """{inst: {true input pin: bit}} for one state (the values a cell's Liberty `when` reads)."""
    drv = _drivers()
    frees = {(g.inst, g.pins[0]): b for g, b in zip(free_inputs(), state)}
    res = {}
    for inst, cell in logic_cells():
        d = {}
        for g in _bench(cell).INPUTS:
            k = (inst, g[0])
            d[g[0]] = frees[k] if k in frees else _out_bit(outs, *drv[k])
        res[inst] = d
    return res


def output_groups() -> list[Group]:
    return [Group(i, tuple(g)) for i, c in logic_cells() for g in _bench(c).OUTPUTS]


# ---------------------------------------------------------------- deck

def bench_subckt(extracted: Path, out: Path) -> tuple[Path, list[str]]:
    """Copy of the top .subckt (crs_row_bench) with each powered instance's VPWR on a port VPWR_<inst>."""
    ports = subckt_ports(extracted, rw.TOP)
    by_cell = {c: i for i, c in powered()}
    if len(by_cell) != len(powered()):
        raise rw.RowError("a cell with devices is used twice in the row: per-cell supplies need one instance each")
    body, seen = [], set()
    for line in subckt_lines(extracted, rw.TOP):
        t = line.split()
        if t and t[0][0].upper() == "X" and t[-1] in by_cell:
            inst = by_cell[t[-1]]
            cp = subckt_ports(extracted, t[-1])
            nodes = t[1:1 + len(cp)]
            if "VPWR" not in cp or nodes[cp.index("VPWR")] != "VPWR":
                raise rw.RowError(f"{t[0]} ({t[-1]}): VPWR port not on the row's VPWR")
            nodes[cp.index("VPWR")] = f"VPWR_{inst}"
            line = " ".join([t[0], *nodes, *t[1 + len(cp):]])
            seen.add(inst)
        body.append(line)
    missing = set(by_cell.values()) - seen
    if missing:
        raise rw.RowError(f"extracted row lacks instances {sorted(missing)}")
    extra = [f"VPWR_{i}" for i, _ in powered()]
    text = [f"* {rw.TOP} with a VPWR node per instance (verify/row_bench.py)",
            f".include {Path(extracted).resolve()}",
            f".subckt {rw.TOP}_bench {' '.join(ports + extra)}"] + body + [f".ends {rw.TOP}_bench"]
    out.write_text("\n".join(text) + "\n")
    return out, ports + extra


def _levels(g: Group, bit: int, vdd: float) -> list[tuple[str, float]]:
    if not g.diff:
        return [(g.pins[0], vdd if bit else 0.0)]
    lo = max(0.0, vdd - INPUT_LOW_DROP_V)
    return [(g.pins[0], vdd if bit else lo), (g.pins[1], lo if bit else vdd)]


def tran_states() -> list[tuple[int, ...]]:
    """A few input changes through the chain: the first input (c2d A) carried by the whole chain,
    then every other free input toggled once (each state differs from the last by one input)."""
    n = len(free_inputs())
    # start: every free input 1 except the first, so selects/enables pass the chain's value
    s = [0] + [1] * (n - 1)
    seq = [tuple(s)]
    s[0] = 1
    seq.append(tuple(s))
    for k in range(n - 1, 0, -1):
        s[k] = 0
        seq.append(tuple(s))
    s[0] = 0
    seq.append(tuple(s))
    return seq


LOAD_SUBCKT = "crs_row_block_load"


def load_copy(load_netlist: Path, out: Path) -> Path:
    """The library's extracted load gate under a name of its own (the row's netlist defines crs_buf_x1 too)."""
    lines = []
    n = 0
    for line in Path(load_netlist).read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() in (".subckt", ".ends") and t[1] == LOAD_CELL:
            line = line.replace(LOAD_CELL, LOAD_SUBCKT, 1)
            n += 1
        lines.append(line)
    if n == 0 or any(l.split()[:1] == ["X"] and l.split()[-1] == LOAD_CELL for l in lines):
        raise rw.RowError(f"{load_netlist}: no flat .subckt {LOAD_CELL} to copy")
    out.write_text("\n".join(lines) + "\n")
    return out


def deck(sub: Path, ports: list[str], corner: str, load_netlist: Path, states, tstates, wrfile: Path) -> str:
    vdd = VDD_V
    iref = table.cell(BIAS_CELL).iss_a
    nload = GATES_PER_BIAS - row_gates()
    if nload < 0:
        raise rw.RowError(f"the row's {row_gates():.2f} tails exceed the {GATES_PER_BIAS} one {BIAS_CELL} serves")
    frees = free_inputs()
    nets = rw.pin_nets()
    L = [f"* crs_row extracted bench, {corner}, {vdd} V", f".lib {kit_lib()} {corner}", f".temp {TEMP_C:g}",
         f".include {Path(sub).resolve()}", f".include {Path(load_netlist).resolve()}",
         f"VPWR VPWR 0 {vdd}", "VGND VGND 0 0", f"Iref VPWR VBN {iref:g}"]
    for inst, _ in powered():
        L.append(f"VI_{inst} VPWR VPWR_{inst} 0")
    # ties by node name (0 V sources: driver -> load)
    for k, ((si, sp), (di, dp)) in enumerate(rw.BENCH_TIES):
        L.append(f"VTIE{k} {nets[(si, sp)]} {nets[(di, dp)]} 0")
    # free inputs: dc = state 0, pwl = the transient's sequence
    for g in frees:
        for j, pin in enumerate(g.pins):
            node = nets[(g.inst, pin)]
            pts = []
            for w, st in enumerate(tstates):
                v = _levels(g, st[frees.index(g)], vdd)[j][1]
                t0 = w * T_WIN_S
                pts += [f"{t0 + (T_RAMP_S if w else 0):.6g} {v:.6g}"]
                if w + 1 < len(tstates):
                    pts += [f"{(w + 1) * T_WIN_S:.6g} {v:.6g}"]
            dc = _levels(g, states[0][frees.index(g)], vdd)[j][1]
            L.append(f"VIN_{node} {node} 0 dc {dc:.6g} pwl({' '.join(pts)})")
    # the rest of the block on the tracks (testbench/bias.py's load copy)
    if nload > 0:
        L += block_load_lines(load_netlist, vdd, nload, LOAD_SUBCKT)
    L.append(f"Xrow {' '.join(ports)} {rw.TOP}_bench")
    outs = [nets[(g.inst, p)] for g in output_groups() for p in g.pins]
    vecs = " ".join(f"$&v({n})" for n in outs) + " $&v(VBN) $&v(VBP) " + " ".join(f"$&i(VI_{i})" for i, _ in powered())
    ctl = [".control", "set noaskquit", "option numdgt=8"]
    for k, st in enumerate(states):
        for g, bit in zip(frees, st):
            for pin, v in _levels(g, bit, vdd):
                ctl.append(f"alter VIN_{nets[(g.inst, pin)]} dc = {v:.6g}")
        ctl += ["op", f"echo @@DC {k} {vecs}"]
    for g, bit in zip(frees, tstates[0]):
        for pin, v in _levels(g, bit, vdd):
            ctl.append(f"alter VIN_{nets[(g.inst, pin)]} dc = {v:.6g}")
    ctl += ["set wr_singlescale", "set wr_vecnames",
            f"tran {T_STEP_S:g} {len(tstates) * T_WIN_S:g} 0 {T_STEP_S:g}",
            f"wrdata {wrfile} " + " ".join(f"v({n})" for n in outs),
            "echo @@TRAN done", "quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n"


# ---------------------------------------------------------------- run and judge

def _run_corner(sub: Path, ports, corner: str, load_netlist: Path, work: Path) -> dict:
    work = Path(work).resolve() / corner
    work.mkdir(parents=True, exist_ok=True)
    states = list(itertools.product((0, 1), repeat=len(free_inputs())))
    tstates = tran_states()
    wr = work / "tran.txt"
    if wr.exists():
        wr.unlink()
    sp = work / "row.sp"
    sp.write_text(deck(sub, ports, corner, load_netlist, states, tstates, wr))
    t0 = time.time()
    p = run_ngspice(sp, work)
    (work / "row.log").write_text(p.stdout + p.stderr)
    dc = {int(r[0]): [float(x) for x in r[1:]] for r in parse_echo(p.stdout, "@@DC")}
    if len(dc) != len(states) or not wr.exists():
        raise RuntimeError(f"ngspice {corner}: {len(dc)} of {len(states)} operating points"
                           f"{'' if wr.exists() else ', no transient'}; see {work / 'row.log'}")
    data = np.loadtxt(wr, skiprows=1, ndmin=2)
    return {"states": states, "dc": dc, "tstates": tstates, "tran": data, "runtime_s": round(time.time() - t0, 1)}


def _judge_out(g: Group, vals: list[float], want: int, vdd: float) -> dict:
    cell = rw.cell_of(g.inst)
    if g.diff:
        vt, vc = vals
        d = vt - vc
        sw = d if want else -d
        stated = table.cell(cell).swing_v
        return {"out": f"{g.inst}.{g.pins[0]}", "want": want, "diff_v": round(d, 4), "swing_v": round(sw, 4),
                "logic_ok": sw > 0, "swing_ok": stated is None or sw >= stated}
    v = vals[0]
    ok = cmos_level_ok(v, want, vdd)
    return {"out": f"{g.inst}.{g.pins[0]}", "want": want, "v": round(v, 4), "logic_ok": ok, "swing_ok": True}


def judge_dc(run: dict) -> dict:
    vdd = VDD_V
    groups = output_groups()
    nout = sum(len(g.pins) for g in groups)
    pw = powered()
    rows, currents = [], {i: [] for i, _ in pw}
    logic_ok = swing_ok = True
    swing_min: dict[str, float] = {}
    for k, st in enumerate(run["states"]):
        v = run["dc"][k]
        want = expected(st)
        it = iter(v[:nout])
        outs = []
        for g in groups:
            r = _judge_out(g, [next(it) for _ in g.pins], want[(g.inst, g.pins[0])], vdd)
            outs.append(r)
            logic_ok &= r["logic_ok"]
            swing_ok &= r["swing_ok"]
            if g.diff:
                swing_min[g.inst] = min(swing_min.get(g.inst, 9.9), r["swing_v"])
        vbn, vbp = v[nout], v[nout + 1]
        cur = dict(zip((i for i, _ in pw), v[nout + 2:]))
        for i in currents:
            currents[i].append(cur[i])
        rows.append({"state": st, "outputs": outs, "vbn_v": round(vbn, 4), "vbp_v": round(vbp, 4),
                     "i_a": {i: float(f"{c:.6g}") for i, c in cur.items()}})
    per_cell, spread_ok = {}, True
    core = [i for i, c in pw if table.cell(c).kind == CORE_KIND]
    for i, c in pw:
        a = np.array(currents[i])
        sp = float((a.max() - a.min()) / a.mean())
        bound = pexsim.spread_limit(c)
        ok = None if bound is None else sp <= bound
        spread_ok &= ok is not False
        per_cell[i] = {"cell": c, "i_mean_a": float(a.mean()), "i_min_a": float(a.min()), "i_max_a": float(a.max()),
                       "spread": sp, "spread_max": bound, "spread_ok": ok,
                       "swing_min_v": swing_min.get(i), "swing_stated_v": table.cell(c).swing_v}
    csum = np.sum([currents[i] for i in core], axis=0)
    core_sp = float((csum.max() - csum.min()) / csum.mean())
    spread_ok &= core_sp <= core_spread_max()
    return {"passed": bool(logic_ok and swing_ok and spread_ok), "logic_ok": bool(logic_ok), "swing_ok": bool(swing_ok),
            "spread_ok": bool(spread_ok), "cells": per_cell,
            "core": {"instances": core, "i_mean_a": float(csum.mean()), "spread": core_sp, "spread_max": core_spread_max()},
            "currents_a": currents, "rows": rows}


def judge_tran(run: dict) -> dict:
    vdd = VDD_V
    groups = output_groups()
    data = run["tran"]
    t = data[:, 0]
    cols = iter(range(1, data.shape[1]))
    series = {(g.inst, p): data[:, next(cols)] for g in groups for p in g.pins}
    windows, ok = [], True
    for w, st in enumerate(run["tstates"]):
        want = expected(st)
        t0, t1 = w * T_WIN_S, (w + 1) * T_WIN_S
        tail = (t >= t0 + SETTLE_FRAC * T_WIN_S) & (t <= t1)
        span = (t > t0) & (t <= t1)
        outs = []
        for g in groups:
            bit = want[(g.inst, g.pins[0])]
            if g.diff:
                d = series[(g.inst, g.pins[0])] - series[(g.inst, g.pins[1])]
                sw = d if bit else -d
                stated = table.cell(rw.cell_of(g.inst)).swing_v or 0.0
                good = sw >= stated
            else:
                v = series[(g.inst, g.pins[0])]
                good = cmos_level_ok(v, bit, vdd)
                sw = None
            settled = bool(np.all(good[tail]))
            # settling time: from the window's start to the last sample that was not yet good
            bad = np.nonzero(~good[span])[0]
            ts = 0.0 if len(bad) == 0 else float(t[span][bad[-1]] - t0)
            rec = {"out": f"{g.inst}.{g.pins[0]}", "want": bit, "settled": settled, "settle_s": ts}
            if sw is not None:
                rec["swing_end_v"] = round(float(sw[tail][-1]), 4)
            outs.append(rec)
            ok &= settled
        windows.append({"state": st, "outputs": outs, "settle_max_s": max(o["settle_s"] for o in outs)})
    return {"passed": bool(ok), "window_s": T_WIN_S, "settle_from": SETTLE_FRAC, "windows": windows}


# ---------------------------------------------------------------- Liberty

def liberty_power(lib: Path) -> dict[str, dict]:
    """{cell: {"unit_w", "cell": value, "when": [(expr, value)]}} from a Liberty file (liberty-parser)."""
    from liberty.parser import parse_liberty

    text = Path(lib).read_text()
    lib_g = parse_liberty(text)
    unit = str(lib_g["leakage_power_unit"]).strip('"')
    m = re.fullmatch(r"1(n|u|p|m)?W", unit)
    if not m:
        raise rw.RowError(f"{lib}: unsupported leakage_power_unit {unit!r}")
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12, "m": 1e-3, None: 1.0}[m.group(1)]
    out = {}
    for c in lib_g.get_groups("cell"):
        name = str(c.args[0]).strip('"')
        whens = []
        for lp in c.get_groups("leakage_power"):
            w = lp["when"]
            whens.append((None if w is None else str(w).strip('"'), float(lp["value"]) * scale))
        clp = c["cell_leakage_power"]
        out[name] = {"cell_w": None if clp is None else float(clp) * scale, "when": whens}
    return out


def _eval_when(expr: str, bits: dict[str, int]) -> bool:
    py = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: f"b[{m.group(0)!r}]", expr)
    py = py.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    try:
        return bool(eval(py, {"__builtins__": {}}, {"b": bits}))
    except KeyError as e:
        raise rw.RowError(f"Liberty when {expr!r} names pin {e} the bench does not set") from None


def liberty_compare(dc: dict, states, lib: Path) -> dict:
    """Per cell: Liberty static power / VDD against the row's measured current, per Liberty state.

    crs_bias: its measured current plus I_REF (the library's convention: the bias cell's power
    includes the reference); the comparison without I_REF is reported beside it."""
    power = liberty_power(lib)
    vdd = VDD_V
    res, ok = {}, True
    for inst, cell in powered():
        if cell not in power:
            res[inst] = {"cell": cell, "error": None, "note": f"no cell {cell} in {lib.name}"}
            ok = False
            continue
        meas = np.array(dc["currents_a"][inst])
        extra = table.cell(BIAS_CELL).iss_a if cell == BIAS_CELL else 0.0
        entries = []
        whens = [(w, v) for w, v in power[cell]["when"] if w]
        if whens:
            for expr, val in whens:
                idx = [k for k, st in enumerate(states)
                       if _eval_when(expr, cell_inputs(st, expected(st))[inst])]
                if not idx:
                    continue
                m = float(meas[idx].mean()) + extra
                entries.append({"when": expr, "lib_a": val / vdd, "row_a": m, "error": m / (val / vdd) - 1})
        else:
            val = power[cell]["cell_w"]
            m = float(meas.mean()) + extra
            entries.append({"when": None, "lib_a": val / vdd, "row_a": m,
                            "error": (m / (val / vdd) - 1) if val else float("inf")})
        worst = max(entries, key=lambda e: abs(e["error"]), default=None)
        err = float("inf") if worst is None else worst["error"]  # signed, the state furthest off
        rec = {"cell": cell, "states": entries, "error": err, "ok": abs(err) <= liberty_tol()}
        if extra:
            rec["error_without_iref"] = max(abs((e["row_a"] - extra) / e["lib_a"] - 1) for e in entries)
        ok &= rec["ok"]
        res[inst] = rec
    return {"passed": bool(ok), "tolerance": liberty_tol(), "lib": str(lib), "cells": res}


def run(extracted: Path, work: Path, load_netlist: Path) -> dict:
    """Both corners (one ngspice session each, in parallel): {corner: {"dc", "tran", "liberty", "runtime_s"}}."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sub, ports = bench_subckt(extracted, work / "crs_row_bench.spice")
    load_netlist = load_copy(load_netlist, work / "block_load.spice")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
        runs = dict(zip(CORNERS, ex.map(lambda c: _run_corner(sub, ports, c, load_netlist, work), CORNERS)))
    out = {}
    for c, r in runs.items():
        dc = judge_dc(r)
        out[c] = {"dc": dc, "tran": judge_tran(r), "liberty": liberty_compare(dc, r["states"], LIB[c]),
                  "runtime_s": r["runtime_s"]}
    return out
