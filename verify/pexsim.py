"""ngspice benches on Magic-extracted netlists (with parasitic C) at 0.5 V, tt and ss.

A cell has a bench when cells/<cell>/bench.py defines
    INPUTS  = [("A", "A_N"), ...]        differential input pairs (true, complement)
    OUTPUTS = [("Y", "Y_N"), ...]
and the expected outputs of every row come from the cell's Verilog model in
lib/crtail.v (verify/vmodel.py), the same model the library ships.
The bench biases the cell as a library user would: VBN from a reference current
I_SS (sizer table) into a diode-connected copy of the cell's tail; VBP from a
replica half-circuit (load with bulk on drain, pair device with its gate at VDD,
tail at VBN) whose output an ideal high-gain amplifier holds at VDD - swing
target, so the swing tracks the tail's real current at every corner (the
replica bias of ../shared/FEASIBILITY.md). Inputs are driven at VDD (high)
and VDD - swing target (low). Every input row is solved at DC (.op) in one ngspice
session per corner; the outputs must have the right sign and reach the stated swing.
"""
from __future__ import annotations

import importlib
import itertools
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice import run_ngspice

from sizer import table
from verify.magic import subckt_ports

CORNERS = ("tt", "ss")
SWING_TARGET_V = 0.2  # the replica's set point (FEASIBILITY.md: 0.2 V single-ended)


def has_bench(cell: str) -> bool:
    return (Path(__file__).parent.parent / "cells" / cell / "bench.py").exists()


def _bench(cell: str):
    return importlib.import_module(f"cells.{cell}.bench")


def expected(cell: str, row: tuple[int, ...]) -> tuple[int, ...]:
    """The Verilog model's output bits for one input row."""
    from verify.vmodel import truth_table

    b = _bench(cell)
    return truth_table(cell, tuple(map(tuple, b.INPUTS)), tuple(map(tuple, b.OUTPUTS)))[tuple(row)]


def _bias_devices(cell: str):
    """The cell's tail, load and the chain of 'on' devices between them (replica half-circuit).

    bench.REPLICA names that chain from the output down (default: the device driven
    by the first input); the number of tails splits the reference current."""
    devs = table.devices(cell)
    bench = _bench(cell)
    tails = [d for d in devs if d.g == "VBN"]
    load = next(d for d in devs if d.g == "VBP")
    names = getattr(bench, "REPLICA", None)
    chain = ([next(d for d in devs if d.name == n) for n in names] if names
             else [next(d for d in devs if d.g == bench.INPUTS[0][0])])
    return tails, load, chain


def deck(cell: str, pex: Path, corner: str, rows: list[tuple[int, ...]], out: Path) -> str:
    spec = table.cell(cell)
    bench = _bench(cell)
    tails, load, chain = _bias_devices(cell)
    tail = tails[0]
    vdd, iss = spec.vdd_v, spec.iss_a / len(tails)  # current of one tail
    ports = subckt_ports(pex, cell)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"* {cell} extracted DC bench, {corner}",
             f".lib {kit} {corner}",
             f".include {pex.resolve()}",
             f"VPWR VPWR 0 {vdd}",
             "VGND VGND 0 0",
             f"Iref VPWR VBN {iss:g}",
             f"Xbn VBN VBN VGND VGND {tail.model} W={tail.w:g} L={tail.l:g} m={tail.nf * tail.m}",
             # replica half-circuit: load, on pair device (gate at VDD), tail at VBN
             f"Xrl REP VBP VPWR REP {load.model} W={load.w:g} L={load.l:g} m={load.nf * load.m}",
             *[f"Xrp{k} {'REP' if k == 0 else f'RC{k}'} VPWR {f'RC{k + 1}' if k + 1 < len(chain) else 'RT'} VGND "
               f"{d.model} W={d.w:g} L={d.l:g} m={d.nf * d.m}" for k, d in enumerate(chain)],
             f"Xrt RT VBN VGND VGND {tail.model} W={tail.w:g} L={tail.l:g} m={tail.nf * tail.m}",
             "Etgt TGT 0 VPWR 0 1",
             "Ebp VBP 0 REP TGTS 1e4",
             f"Vset TGT TGTS {SWING_TARGET_V}",
             ]
    for t, c in bench.INPUTS:
        lines += [f"V{t} {t} 0 {vdd}", f"V{c} {c} 0 {vdd - SWING_TARGET_V}"]
    # the cell gets a supply of its own so its current is measured alone
    lines.append(f"VDUT VPWR_DUT 0 {vdd}")
    lines.append(f"Xdut {' '.join('VPWR_DUT' if p == 'VPWR' else p for p in ports)} {cell}")
    meas = []
    for t, c in bench.OUTPUTS:
        meas += [t, c]
    ctl = [".control", "set noaskquit", f"echo @@ROWS {len(rows)}"]
    for k, row in enumerate(rows):
        for (t, c), bit in zip(bench.INPUTS, row):
            hi, lo = (vdd, vdd - SWING_TARGET_V) if bit else (vdd - SWING_TARGET_V, vdd)
            ctl += [f"alter V{t} dc = {hi}", f"alter V{c} dc = {lo}"]
        ctl.append("op")
        vals = " ".join(f"v({n})" for n in meas) + " v(VBN) v(VBP) i(VDUT)"
        ctl.append(f"echo @@ROW {k} $&v({meas[0]}) " + " ".join(f"$&{v}" for v in vals.split()[1:]))
    ctl += ["quit", ".endc", ".end"]
    text = "\n".join(lines + ctl) + "\n"
    out.write_text(text)
    return text


def _run_corner(cell: str, pex: Path, corner: str, rows, work: Path) -> dict:
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{cell}_{corner}.sp"
    deck(cell, pex, corner, rows, sp)
    t0 = time.time()
    p = run_ngspice(sp, work, timeout=900)
    (work / f"{cell}_{corner}.log").write_text(p.stdout + p.stderr)
    got = {}
    for line in p.stdout.splitlines():
        m = re.match(r"@@ROW (\d+) (.*)", line.strip())
        if m:
            got[int(m.group(1))] = [float(x) for x in m.group(2).split()]
    if len(got) != len(rows):
        raise RuntimeError(f"ngspice {corner}: got {len(got)} of {len(rows)} operating points; see {work}/{cell}_{corner}.log")
    return {"values": got, "runtime_s": round(time.time() - t0, 1)}


def run(cell: str, pex: Path, work: Path) -> dict:
    bench = _bench(cell)
    spec = table.cell(cell)
    rows = list(itertools.product((0, 1), repeat=len(bench.INPUTS)))
    nout = len(bench.OUTPUTS)
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as ex:
        res = dict(zip(CORNERS, ex.map(lambda c: _run_corner(cell, pex, c, rows, work / c), CORNERS)))
    report = {"cell": cell, "stated_swing_v": spec.swing_v, "i_ref_per_tail_a": spec.iss_a / len(_bias_devices(cell)[0]), "swing_target_v": SWING_TARGET_V,
              "vdd_v": spec.vdd_v, "iss_a": spec.iss_a, "corners": {}, "passed": True}
    for corner, r in res.items():
        cr = []
        worst = None
        for k, row in enumerate(rows):
            v = r["values"][k]
            want = expected(cell, row)
            outs = []
            for j in range(nout):
                vt, vc = v[2 * j], v[2 * j + 1]
                diff = vt - vc
                ok = (diff >= spec.swing_v) if want[j] else (-diff >= spec.swing_v)
                margin = diff if want[j] else -diff
                worst = margin if worst is None else min(worst, margin)
                outs.append({"out": bench.OUTPUTS[j][0], "want": want[j], "v_true": round(vt, 4),
                             "v_comp": round(vc, 4), "diff_v": round(diff, 4), "ok": ok})
                report["passed"] &= ok
            vbn, vbp, ivdd = v[2 * nout], v[2 * nout + 1], v[2 * nout + 2]
            cr.append({"inputs": row, "outputs": outs, "vbn": round(vbn, 4), "vbp": round(vbp, 4),
                       "i_supply_a": ivdd})
        report["corners"][corner] = {"rows": cr, "worst_swing_v": round(worst, 4), "runtime_s": r["runtime_s"]}
    return report
