"""Deck pieces every extracted bench needs (verify/ signs off with them, views/ characterises with them).

Below verify/ and views/: imports only sizer/ and spice/ (and testbench.bias).

  dut_netlist       the cell under test's netlist, renamed (cell + DUT_SUFFIX) when it would clash with the
                    bench bias's own crs_bias / crs_buf_x1 definitions (a damaged or pre-layout copy of those cells)
  dut_line          an X line for the cell under test, connected by port name, on a supply of its own
  tail_units        how many crs_buf_x1 tails a cell's VBN devices stand for (its share of a crs_bias)
  dut_gates         the `dut_gates` a deck with `copies` instances of the cell passes to LibraryBias.lines
  stack_levels      nfet levels from an output down to VGND (tail + pair levels: 2 triple-tail, 3 series-gated)
  input_levels      MCML input levels (high, low) at a supply: VDD and VDD - INPUT_LOW_DROP_V (clipped at 0)
  input_sources / input_alters   DC sources / ngspice `alter` lines for one row of differential inputs
  run_deck          write a deck, run ngspice (one thread), keep the log; returns (stdout, seconds)
  parse_echo        (spice) fields of the deck's `echo TAG ...` lines
  pmap              run independent sessions in parallel threads
  cross, mean, integral   waveform measurements (linear-interpolated crossing, time average, integral)
"""
from __future__ import annotations

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sizer import table
from spice import parse_echo, run_ngspice
from testbench.bias import BIAS_CELL, INPUT_LOW_DROP_V, LOAD_CELL, LibraryBias, instance_line

__all__ = ["dut_netlist", "dut_line", "DUT_SUFFIX", "tail_units", "dut_gates", "stack_levels", "input_levels", "input_sources", "input_alters",
           "run_deck", "parse_echo", "pmap", "cross", "mean", "integral"]

DUT_SUFFIX = "__dut"


def dut_netlist(cell: str, netlist: Path, bias: LibraryBias, work: Path) -> Path:
    """The netlist to include for the cell under test.

    A deck holds the bench bias's crs_bias and crs_buf_x1 definitions; a cell under test of the same
    name from another file (the sign-off's own extraction, a damaged copy, the CDL) would be a second
    `.subckt` of that name, and ngspice would use one of them for both. Such a netlist is copied to
    work/ with the subckt renamed cell + DUT_SUFFIX (dut_line instantiates that name). Any other
    netlist is returned as it is."""
    netlist = Path(netlist).resolve()
    own = {BIAS_CELL: bias.bias_netlist, LOAD_CELL: bias.load_netlist}
    if cell not in own or Path(own[cell]).resolve() == netlist:
        return netlist
    text = netlist.read_text()
    text, n = re.subn(rf"(?im)^(\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{cell}{DUT_SUFFIX}", text)
    if n != 1:
        raise ValueError(f"{netlist}: {n} definitions of .subckt {cell} (want 1)")
    text = re.sub(rf"(?im)^(\.ends\s+){re.escape(cell)}(?=\s|$)", rf"\g<1>{cell}{DUT_SUFFIX}", text)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{cell}{DUT_SUFFIX}.spice"
    if not out.exists() or out.read_text() != text:
        part = out.with_suffix(f".part{os.getpid()}")
        part.write_text(text)
        part.replace(out)
    return out


def dut_line(cell: str, netlist: Path, inst: str = "Xdut", prefix: str = "", vpwr: str = "VPWR_DUT",
             rename: dict[str, str] | None = None) -> str:
    """The cell under test: VPWR on `vpwr` (its own source), VBN/VBP/VGND global, other pins prefix + name.
    Instantiates cell + DUT_SUFFIX when the netlist is a dut_netlist copy."""
    renamed = cell + DUT_SUFFIX
    if re.search(rf"(?im)^\.subckt\s+{re.escape(renamed)}\s", Path(netlist).read_text()):
        cell = renamed
    return instance_line(netlist, cell, inst, vpwr=vpwr, prefix=prefix, rename=rename)


def _tail_w(cell: str) -> float:
    return sum(d.total_w for d in table.devices(cell) if d.g == "VBN" and "nfet" in d.model)


def tail_units(cell: str) -> float:
    """Total VBN-gated nfet width of the cell over crs_buf_x1's (one 'gate' of crs_bias's stated load)."""
    ref = _tail_w(LOAD_CELL)
    w = _tail_w(cell)
    if w <= 0:
        raise ValueError(f"{cell} has no VBN-gated tail device (sizer/devices.csv): it takes no bias")
    return w / ref


def dut_gates(cell: str, copies: int = 1) -> int:
    """Gates (crs_buf_x1 tails) that `copies` instances of the cell take from one crs_bias, at least 1."""
    return max(1, round(copies * tail_units(cell)))


def stack_levels(cell: str, outputs: list[tuple[str, ...]]) -> int:
    """Most nfets in series from an output rail down to VGND (sizer/devices.csv drain -> source)."""
    nf = [d for d in table.devices(cell) if "nfet" in d.model]

    def depth(node: str, seen: frozenset) -> int:
        best = 0
        for d in nf:
            if d.d == node and d.s not in seen:
                best = max(best, 1 + (0 if d.s == "VGND" else depth(d.s, seen | {d.s})))
        return best

    n = max((depth(o, frozenset({o})) for g in outputs for o in g), default=0)
    if n == 0:
        raise ValueError(f"{cell}: no nfet path from its outputs to VGND")
    return n


def input_levels(vdd: float) -> tuple[float, float]:
    """(high, low) of an MCML input at supply vdd; the low level is clipped at VGND (matters below 0.2 V)."""
    return vdd, max(0.0, vdd - INPUT_LOW_DROP_V)


def _row_values(inputs, row, vdd: float) -> list[tuple[str, float]]:
    hi, lo = input_levels(vdd)
    out = []
    for (t, c), bit in zip(inputs, row):
        out += [(t, hi if bit else lo), (c, lo if bit else hi)]
    return out


def input_sources(inputs, row, vdd: float, prefix: str = "") -> list[str]:
    """V<prefix><pin> <prefix><pin> 0 <level> for every rail of the differential inputs at one row."""
    return [f"V{prefix}{n} {prefix}{n} 0 {v:.6g}" for n, v in _row_values(inputs, row, vdd)]


def input_alters(inputs, row, vdd: float, prefix: str = "") -> list[str]:
    """ngspice `alter` lines moving input_sources(...) to another row / supply."""
    return [f"alter V{prefix}{n} dc = {v:.6g}" for n, v in _row_values(inputs, row, vdd)]


def run_deck(deck: str, work: Path, name: str) -> tuple[str, float]:
    """Write work/<name>.sp, run it (no wall-clock limit: spice.run_ngspice), keep work/<name>.log;
    return (stdout, wall seconds: reported, never judged)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{name}.sp"
    sp.write_text(deck)
    t0 = time.time()
    p = run_ngspice(sp, work)
    # a session killed from outside (the kernel's out-of-memory killer, say) leaves a log that just
    # stops: say so in it, so a bench's one-line error names the cause
    killed = (f"\nerror: ngspice was killed by signal {-p.returncode} (out of memory?)\n"
              if p.returncode < 0 else "")
    (work / f"{name}.log").write_text(p.stdout + p.stderr + killed)
    return p.stdout, round(time.time() - t0, 1)


def pmap(fn, items, workers: int | None = None) -> list:
    """fn over items in parallel threads (each call runs its own ngspice session), results in order."""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(max_workers=workers or max(1, min(len(items), os.cpu_count() or 2))) as ex:
        return list(ex.map(fn, items))


def cross(t, y, t0: float, rising: bool, level: float = 0.0) -> float | None:
    """First time after t0 at which y crosses `level` in the given direction (linear interpolation)."""
    k0 = int(np.searchsorted(t, t0))
    s = np.asarray(y[k0:]) - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(idx):
        return None
    k = k0 + int(idx[0])
    return float(t[k] + (t[k + 1] - t[k]) * (level - y[k]) / (y[k + 1] - y[k]))


def _window(t, y, a: float, b: float):
    """Samples of y inside [a, b] with the end points interpolated (a simulator's step may skip the window)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not (t[0] <= a < b <= t[-1]):
        raise ValueError(f"window [{a:g}, {b:g}] outside the trace [{t[0]:g}, {t[-1]:g}]")
    m = (t > a) & (t < b)
    return np.concatenate(([a], t[m], [b])), np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))


def mean(t, y, a: float, b: float) -> float:
    """Time average of y over [a, b] (trapezoid; end points interpolated)."""
    tw, yw = _window(t, y, a, b)
    return float(np.trapezoid(yw, tw) / (b - a))


def integral(t, y, a: float, b: float) -> float:
    """Integral of y over [a, b] (trapezoid; end points interpolated)."""
    tw, yw = _window(t, y, a, b)
    return float(np.trapezoid(yw, tw))
