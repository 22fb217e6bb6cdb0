"""Re-simulation of one Liberty table point, written independently of the characterisation.

Everything about the arc comes from the Liberty file itself (read with liberty-parser):
the cell, the timing group (output pin, related pin, `when`, timing sense), the table indices
(input transition, load), the slew thresholds, VDD, temperature and the corner (the library
name). The stated conventions of the file's header are applied here with code of our own:

- a pin with `complementary_pin` is a differential pair, driven true rail VDD-0.2 <-> VDD and
  complement the opposite (a pair the header calls a CMOS clock: 0 <-> VDD); any other input pin
  is a single rail, 0 <-> VDD; inputs not named in `when` are held at 0 (their true rail low);
- an output pin whose function is the negation of another output's (or the latch's IQ / IQN)
  is read differentially, v(pin) - v(partner), delay at 0; any other output is a single rail,
  delay at the middle of its levels before and after the event;
- delay from the input's 50 % point (the middle of its linear ramp; for a pair the differential
  crossing) to the output's; transition between the file's slew thresholds of the output swing;
  the input ramp's 20-80 % (the file's thresholds) time equals the table's input transition;
- the load (index_2) on every output pin of the cell, to ground.

The deck is one DUT on the library's own bias (testbench.bias.LibraryBias: extracted crs_bias,
ideal I_REF, the rest of the block as load), the DUT on a supply of its own; one transient with
the related pin rising then falling; the waveforms are read back and measured with numpy here.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from spice import run_ngspice, subckt_ports
from testbench.bias import LibraryBias, deck_head

MCML_SWING_V = 0.2              # the header's differential input levels: VDD - 0.2 V <-> VDD
MIN_WINDOW_NS = 1000.0
WINDOW_PER_DELAY = 8.0          # window after each event: this many times the point's delay + transition
T_FIRST_NS = 100.0
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _s(v) -> str | None:
    return None if v is None else str(v).strip('"')


@dataclass
class Point:
    """One table point of one timing group, and how to drive and read it."""

    cell: str
    corner: str                  # kit corner: tt / ss
    temp_c: float
    vdd: float
    pin: str                     # the output pin of the timing group
    related: str                 # its related_pin
    when: dict[str, int]
    sense: str                   # positive_unate / negative_unate
    si: int
    li: int
    slew_ns: float
    load_ff: float
    lo_th: float                 # slew thresholds (fractions)
    hi_th: float
    inputs: list[tuple[str, ...]]        # (true, complement) pairs and (rail,) singles
    cmos_pairs: set[str]
    outputs: list[str]
    partner: str | None                  # the output read differentially against `pin`
    liberty: dict[str, float] = field(default_factory=dict)   # the file's values at the point

    def key(self) -> str:
        w = ",".join(f"{k}={v}" for k, v in self.when.items())
        return f"{self.cell} {self.corner} {self.related}->{self.pin}" + (f" when {w}" if w else "") + \
            f" at {self.slew_ns:g} ns, {self.load_ff:g} fF"


def parse(text: str):
    from liberty.parser import parse_liberty

    return parse_liberty(text)


def _when(expr: str | None) -> dict[str, int]:
    if not expr:
        return {}
    out = {}
    for term in expr.split("&"):
        term = term.strip()
        out[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return out


def timing_groups(lib, cell: str) -> list[tuple[str, object]]:
    """(output pin, timing group) of every combinational timing group of the cell."""
    c = next(g for g in lib.get_groups("cell") if _s(g.args[0]) == cell)
    out = []
    for p in c.get_groups("pin"):
        if _s(p["direction"]) != "output":
            continue
        for t in p.get_groups("timing"):
            if _s(t["timing_type"]) in (None, "combinational") and _s(t["timing_sense"]) in ("positive_unate",
                                                                                               "negative_unate"):
                out.append((_s(p.args[0]), t))
    return out


def cells_with_timing(lib) -> list[str]:
    return sorted(_s(c.args[0]) for c in lib.get_groups("cell") if timing_groups(lib, _s(c.args[0])))


def point(text: str, cell: str, rng) -> Point:
    """A random combinational timing group of `cell` and a random table point of it."""
    lib = parse(text)
    name = _s(lib.args[0])
    corner = name.split("__", 1)[1].split("_", 1)[0]
    c = next(g for g in lib.get_groups("cell") if _s(g.args[0]) == cell)
    pins = {_s(p.args[0]): p for p in c.get_groups("pin")}
    ins = [n for n, p in pins.items() if _s(p["direction"]) == "input" and n not in ("VBN", "VBP")]
    comps = {_s(pins[n]["complementary_pin"]) for n in ins if pins[n]["complementary_pin"]}
    inputs = [(n, _s(pins[n]["complementary_pin"])) if pins[n]["complementary_pin"] else (n,)
              for n in ins if n not in comps]
    clocks = set()
    for m in re.finditer(r"\* (\w+) \([^)]*?(\w+)/(\w+) a CMOS clock", text):
        if m.group(1) == cell:
            clocks.add(m.group(2))
    outs = [n for n, p in pins.items() if _s(p["direction"]) == "output"]
    latch = c.get_groups("latch")
    latch_names = {_s(a) for a in latch[0].args} if latch else set()
    fn = {n: _s(pins[n]["function"]) for n in outs}

    def partner(o):
        for q in outs:
            if q == o or fn[o] is None or fn[q] is None:
                continue
            if fn[q] == f"!({fn[o]})" or fn[o] == f"!({fn[q]})" or ({fn[o], fn[q]} == latch_names and len(latch_names) == 2):
                return q
        return None

    pin, t = rng.choice(timing_groups(lib, cell))
    tpl = {_s(g.args[0]): g for g in lib.get_groups("lu_table_template")}
    tab = t.get_groups("cell_rise")[0]
    idx = tpl[_s(tab.args[0])]
    slews, loads = idx.get_array("index_1")[0], idx.get_array("index_2")[0]
    si, li = rng.randrange(len(slews)), rng.randrange(len(loads))
    p = Point(cell=cell, corner=corner, temp_c=float(lib["nom_temperature"]), vdd=float(lib["nom_voltage"]),
              pin=pin, related=_s(t["related_pin"]), when=_when(_s(t["when"])), sense=_s(t["timing_sense"]),
              si=si, li=li, slew_ns=float(slews[si]), load_ff=float(loads[li]),
              lo_th=float(lib["slew_lower_threshold_pct_rise"]) / 100, hi_th=float(lib["slew_upper_threshold_pct_rise"]) / 100,
              inputs=inputs, cmos_pairs=clocks, outputs=outs, partner=partner(pin))
    p.liberty = values(text, p)
    return p


def values(text: str, p: Point) -> dict[str, float]:
    """The file's four tables at the point, for the point's timing group."""
    lib = parse(text)
    want_when = "&".join(k if v else f"!{k}" for k, v in p.when.items())
    for pin, t in timing_groups(lib, p.cell):
        if pin == p.pin and _s(t["related_pin"]) == p.related and (_s(t["when"]) or "") == want_when:
            return {k: float(t.get_groups(k)[0].get_array("values")[p.si][p.li]) for k in TABLES}
    raise KeyError(f"{p.key()}: timing group not in the file")


# ----------------------------------------------------------------------------- the deck
def _levels(p: Point, group: tuple[str, ...]) -> tuple[float, float]:
    if len(group) == 2 and group[0] not in p.cmos_pairs:
        return p.vdd - MCML_SWING_V, p.vdd
    return 0.0, p.vdd


def _instance(netlist: Path, cell: str) -> str:
    nodes = []
    for q in subckt_ports(netlist, cell):
        if q in ("VPWR", "VPB"):
            nodes.append("DUT_VPWR")
        elif q in ("VGND", "VSUBS", "VNB"):
            nodes.append("VGND")
        elif q in ("VBN", "VBP"):
            nodes.append(q)
        else:
            nodes.append(f"d_{q}")
    return f"Xdut {' '.join(nodes)} {cell}"


def window_ns(p: Point) -> float:
    worst = max(p.liberty["cell_rise"] + p.liberty["rise_transition"], p.liberty["cell_fall"] + p.liberty["fall_transition"])
    return max(MIN_WINDOW_NS, WINDOW_PER_DELAY * worst)


def deck(p: Point, netlist: Path, bias: LibraryBias, gates: int, wrdata: Path) -> str:
    """The related pin rises at T_FIRST_NS and falls one window later; other inputs per `when`."""
    w = window_ns(p)
    ramp = p.slew_ns / (p.hi_th - p.lo_th)
    e1, e2 = T_FIRST_NS, T_FIRST_NS + w
    L = deck_head(f"{p.key()} (tests/liberty_resim.py)", p.corner, [netlist], bias) + [f".temp {p.temp_c:g}"]
    L += bias.lines(p.vdd, dut_gates=gates)
    L += [f"VDUT DUT_VPWR 0 {p.vdd}", _instance(netlist, p.cell)]
    for g in p.inputs:
        lo, hi = _levels(p, g)
        if p.related in g:
            up = p.related == g[0]  # the related pin's own rail rises first; its complement falls
            for rail, rising in zip(g, (up, not up)):
                a, b = (lo, hi) if rising else (hi, lo)
                L.append(f"V{rail} d_{rail} 0 PWL(0 {a} {e1}n {a} {e1 + ramp:.6g}n {b} {e2}n {b} {e2 + ramp:.6g}n {a})")
        else:
            bit = p.when.get(g[0], 0)
            L.append(f"V{g[0]} d_{g[0]} 0 {hi if bit else lo}")
            if len(g) == 2:
                L.append(f"V{g[1]} d_{g[1]} 0 {lo if bit else hi}")
    for o in p.outputs:
        L.append(f"C{o} d_{o} 0 {p.load_ff:g}f")
    vec = f"v(d_{p.pin})" + (f" v(d_{p.partner})" if p.partner else "")
    tstop = e2 + w
    L += [".control", "set noaskquit", "set wr_singlescale", "option numdgt=9",
          f"tran {min(0.5, ramp / 20):.4g}n {tstop:.6g}n 0 {min(2.0, w / 1000):.4g}n",
          f"wrdata {wrdata} {vec}", "echo RESIM_DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _cross(t, y, t0, level, rising):
    k0 = int(np.searchsorted(t, t0))
    for k in range(k0, len(t) - 1):
        if (y[k] < level <= y[k + 1]) if rising else (y[k] > level >= y[k + 1]):
            return t[k] + (t[k + 1] - t[k]) * (level - y[k]) / (y[k + 1] - y[k])
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V after {t0:g} ns")


def measure(p: Point, t: np.ndarray, y: np.ndarray) -> dict[str, float]:
    """The four table values from the output waveform y (ns, V)."""
    w = window_ns(p)
    ramp = p.slew_ns / (p.hi_th - p.lo_th)
    out = {}
    for ev, in_rising in ((T_FIRST_NS, True), (T_FIRST_NS + w, False)):
        before = float(np.mean(y[(t > ev - 50.0) & (t < ev)]))
        end = ev + w
        after = float(np.mean(y[(t > end - 0.02 * w) & (t <= end)]))
        rising = after > before
        if rising != (in_rising == (p.sense == "positive_unate")) or abs(after - before) < 0.25 * MCML_SWING_V:
            raise RuntimeError(f"{p.key()}: output went {before:.3f} -> {after:.3f} V on the "
                               f"{'rising' if in_rising else 'falling'} input")
        mid = 0.0 if p.partner else (before + after) / 2
        t_in = ev + ramp / 2
        t_out = _cross(t, y, ev, mid, rising)
        t_lo = _cross(t, y, ev, before + p.lo_th * (after - before), rising)
        t_hi = _cross(t, y, ev, before + p.hi_th * (after - before), rising)
        edge = "rise" if rising else "fall"
        out[f"cell_{edge}"] = t_out - t_in
        out[f"{edge}_transition"] = t_hi - t_lo
    return out


def resimulate(p: Point, netlist: Path, bias: LibraryBias, gates: int, work: Path) -> dict[str, float]:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    dat = work / "resim.dat"
    sp = work / "resim.sp"
    sp.write_text(deck(p, netlist, bias, gates, dat))
    r = run_ngspice(sp, work)
    (work / "resim.log").write_text(r.stdout + r.stderr)
    if "RESIM_DONE" not in r.stdout or not dat.exists():
        raise RuntimeError(f"{p.key()}: ngspice failed, see {work / 'resim.log'}")
    d = np.loadtxt(dat)
    t = d[:, 0] * 1e9
    y = d[:, 1] - (d[:, 2] if p.partner else 0.0)  # wr_singlescale: time, then the vectors
    return measure(p, t, y)
