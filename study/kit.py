"""The kit comparison: the same 4-bit lookup as a substitution slice, synthesised into the kit's
sky130_fd_sc_hd standard cells, timed at 1.8 V by OpenSTA and simulated at 0.5 V by ngspice.

synthesise(tbl, work)
    A Verilog module `kit_lut_<HEX>` (inputs X[3:0], outputs Y[3:0], Y = table[X], a case statement)
    through Yosys: `synth -top -flatten; dfflibmap; abc -liberty <hd tt_025C_1v80> -dont_use ...;
    hilomap (constants from sky130_fd_sc_hd__conb_1); opt_clean -purge`, written with
    `write_verilog -noattr -noexpr`. abc may not use DONT_USE: the lpflow cells (extra supply
    pins, power-gating/isolation cells) and the probe cells. Cells, count and area are read from
    the mapped netlist and the Liberty's `area` attributes (Yosys's `stat -liberty` total is
    kept beside it as a check).

sta_1v8(netlist, work)
    OpenSTA at tt_025C_1v80 and, as the kit has no ss Liberty at 1.80 V (its ss files are
    ss_100C_1v40/1v60 and ss_n40C_1v28..1v76), at ss_100C_1v60 (LIB_SS). Inputs: ideal ramps of
    STA_SLEW_NS (20 ps, the 1.8 V ramp of verify/kitref.py), every output loaded by STA_LOAD_PF
    (5 fF, the slice bench's load). The worst X_i -> Y_b delay (max over rise/fall) per pair
    from find_timing_paths, and report_power at one evaluation per STA_PERIOD_NS (10 ns virtual
    clock) with every input toggling with probability 0.5 per evaluation
    (`set_power_activity -input -activity 0.5`, OpenSTA propagates it through the cell
    functions): energy per evaluation = total power x period. The SDC values are spec/crtail.toml
    [timing.sdc.kit_1v8]; the cell-delay derates [timing.derate.kit_1v8] are 1.0 (the kit
    Liberty's own delays: a reference figure, not a sign-off).

to_spice(netlist, out)
    A converter for Yosys's flat gate-level Verilog (ports, input/output/wire declarations with
    ranges, escaped names, named-pin cell instances, `assign` with bit/part selects,
    concatenation, replication and constants). One X line per instance, pins in the order of the
    kit's .subckt (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, copied verbatim into
    the file); VPWR/VPB on the VPWR port, VGND/VNB on VGND; constants on the rails; nets joined by
    `assign` become one node, and where an assign joins two ports (or a port and a rail) a 0 V
    source joins them. An unconnected output pin gets a node of its own; an unknown cell, an
    unconnected input pin, a pin the cell lacks, an x/z constant or a net driven by both rails
    is a ConvertError (one line).

simulate_0v5(netlist, tbl, corner, work)
    ngspice at 0.5 V (`.lib <kit combined> tt|ss`, .temp testbench.bias.TEMP_C = 25 C), the
    converted netlist on VPWR = VDD, VGND = 0, inputs X0..X3 from ideal CMOS PWL sources with
    linear edges of EDGE_S (10 ns, the slice bench's tiler.bench.EDGE_NS), 5 fF on every Y.
    One transient: window 0 holds input 0 (settling, not measured), then 16 windows of
    WINDOW_S[corner] in the slice bench's Gray order (tiler.bench.SEQUENCE: each window flips
    exactly one X bit; every input is measured once). Per window:
      - output bit = mean of v(Y_b) over the window's last quarter > VDD/2; settled: within
        SETTLE_BAND x VDD of its rail from before that last quarter to the end;
      - delay: for every Y_b whose value changed, the flipped X_i's 50 % crossing to the last
        50 % crossing of Y_b before the last quarter (a glitch counts at its final crossing);
        glitches on outputs that do not change are not delays;
      - charge: integral of the VPWR supply current over the window (the inputs' own sources
        are not counted, as in verify/kitref.py), E_window = VDD x charge;
      - leakage floor: the mean supply current over the window's last quarter (the settled state);
        E_dyn = E_window - VDD x I_leak(state) x T_window.
    Energy per evaluation (e_eval_j) = mean E_dyn + VDD x mean I_leak x worst delay: evaluations
    back to back at the worst delay, the same footing as the slice's figure below. A Gray window
    flips one input; a random input flips two on average. Step: at most window / STEPS_PER_WINDOW
    (1000); on PRESENT, 5000 steps moved the worst delays by < 0.05 % and E_dyn by 0.5 % (tt) /
    2 % (ss, where the 1 ms window's leakage is 2/3 of E_window) and took 64 s instead of 20 s.

compare(tbl, slice_report, work)
    All of the above (both 0.5 V corners in parallel, one ngspice session each) and, given a slice
    report.json dict, the ratios slice / kit: area; worst delay at 0.5 V (tt, ss); energy per
    evaluation, the slice's taken as its static supply current (supply_mean_a, including I_REF)
    x 0.5 V x its worst delay (an MCML slice draws the same current whether it evaluates or not).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from functools import lru_cache
from pathlib import Path

import numpy as np

from spec import sdc_text
from spec import value as spec_value
from spice import kit_lib, parse_echo
from testbench.bias import TEMP_C
from testbench.deck import cross, pmap, run_deck
from tiler.bench import EDGE_NS, SEQUENCE, flipped_bit, last_cross, window_mean
from tiler.table import BITS, ENTRIES, load_table, output_bit, table_hex

ROOT = Path(__file__).resolve().parent.parent
LIB = "sky130_fd_sc_hd"
LIB_TT = "tt_025C_1v80"
LIB_SS = "ss_100C_1v60"        # the kit has no ss Liberty at 1.80 V (ss_100C_1v40/1v60, ss_n40C_1v28..1v76)
DONT_USE = ("*lpflow*", "*probe*")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}

# the SDC of sta_1v8: spec/crtail.toml [timing.sdc.kit_1v8] (ns, pF: the kit Liberty's units), derates
# [timing.derate.kit_1v8]
STA_PERIOD_NS = spec_value("timing.sdc.kit_1v8.period_ns")            # one evaluation per period for report_power
STA_SLEW_NS = spec_value("timing.sdc.kit_1v8.input_transition_ns")    # verify/kitref.py's 20 ps 1.8 V ramp
STA_LOAD_PF = spec_value("timing.sdc.kit_1v8.load_pf")                # 5 fF on every output (the slice bench's load)
STA_ACTIVITY = 0.5             # input toggles per evaluation (a random new input flips a bit with p = 0.5)

VDD_V = 0.5
LOAD_F = 5e-15
EDGE_S = EDGE_NS * 1e-9        # 10 ns linear input edges, as the slice bench
WINDOW_S = {"tt": 100e-6, "ss": 1e-3}   # per input; see the module doc and the settle check
MEASURE_FRAC = 0.25            # the last quarter of a window is its settled state
SETTLE_BAND = 0.1              # settled: within 10 % of VDD of the rail
STEPS_PER_WINDOW = 1000        # ngspice's largest step = window / this
DONE_TAG = "@@KIT_DONE"


class KitError(RuntimeError):
    """A tool failed or a result cannot be measured (one line: what and where)."""


class ConvertError(ValueError):
    """The gate-level Verilog cannot be turned into a kit SPICE netlist (one line)."""


# ------------------------------------------------------------------ the kit's files

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (need $PDK_ROOT/sky130A)")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / "sky130A/libs.ref" / LIB


def liberty(corner: str = LIB_TT) -> Path:
    p = kit_dir() / "lib" / f"{LIB}__{corner}.lib"
    if not p.is_file():
        raise KitError(f"{p}: no such Liberty file")
    return p


def kit_spice() -> Path:
    p = kit_dir() / "spice" / f"{LIB}.spice"
    if not p.is_file():
        raise KitError(f"{p}: no such SPICE netlist")
    return p


@lru_cache(maxsize=4)
def liberty_cells(path: str) -> dict[str, dict]:
    """{cell: {"area": um2, "pins": {pin: direction}, "pg_pins": [..]}} from a Liberty file (line scan)."""
    cells: dict[str, dict] = {}
    cur = pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_re = re.compile(r'^\s*(pg_pin|pin)\s*\(\s*"?([^")\s]+)"?\s*\)')
    with open(path) as f:
        for line in f:
            m = cell_re.match(line)
            if m:
                cur = cells.setdefault(m.group(1), {"area": None, "pins": {}, "pg_pins": []})
                pin = None
                continue
            if cur is None:
                continue
            m = pin_re.match(line)
            if m:
                if m.group(1) == "pg_pin":
                    cur["pg_pins"].append(m.group(2))
                    pin = None
                else:
                    pin = m.group(2)
                    cur["pins"][pin] = None
                continue
            s = line.strip()
            if cur["area"] is None and re.match(r"area\s*:", s):
                cur["area"] = float(s.split(":", 1)[1].strip().rstrip(";").strip('"'))
            elif s.startswith("direction") and pin is not None and cur["pins"].get(pin) is None:
                cur["pins"][pin] = s.split(":", 1)[1].strip().rstrip(";").strip().strip('"')
    if not cells:
        raise KitError(f"{path}: no cell found")
    return cells


@lru_cache(maxsize=2)
def kit_subckts(path: str) -> dict[str, tuple[list[str], str]]:
    """{subckt name: (ports, verbatim text)} of every .subckt in the kit's SPICE file."""
    out: dict[str, tuple[list[str], str]] = {}
    name, body, head, in_head = None, [], [], False
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if name is None:
            if len(t) > 1 and t[0].lower() == ".subckt":
                name, body, head, in_head = t[1], [line], t[2:], True
            continue
        body.append(line)
        if in_head and line.startswith("+"):
            head += line[1:].split()
            continue
        in_head = False
        if t and t[0].lower() == ".ends":
            out[name] = ([p for p in head if "=" not in p], "\n".join(body))
            name = None
    return out


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise KitError(f"{name} not found on PATH")
    return p


# ------------------------------------------------------------------ 1. synthesis

def top_name(tbl) -> str:
    return f"kit_lut_{table_hex(tuple(tbl))}"


def lut_verilog(tbl, top: str) -> str:
    if len(tbl) != ENTRIES or any(not 0 <= v < (1 << BITS) for v in tbl):
        raise ValueError(f"a table has {ENTRIES} entries of {BITS} bits, got {tbl!r}")
    L = [f"// Y = table[X], table {table_hex(tuple(tbl))} (output for X = 0 .. 15); study/kit.py",
         f"module {top} (input [3:0] X, output reg [3:0] Y);", "  always @* begin", "    case (X)"]
    L += [f"      4'd{x}: Y = 4'd{v};" for x, v in enumerate(tbl)]
    L += ["      default: Y = 4'd0;", "    endcase", "  end", "endmodule", ""]
    return "\n".join(L)


def synthesise(tbl: tuple[int, ...], work: Path) -> dict:
    """Yosys onto the hd cells (tt_025C_1v80 Liberty); see the module doc."""
    tbl = tuple(tbl)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    top = top_name(tbl)
    src, mapped, log, stat = (work / f"{top}.v", work / f"{top}_mapped.v", work / f"{top}_yosys.log",
                              work / f"{top}_stat.txt")
    src.write_text(lut_verilog(tbl, top))
    lib = liberty(LIB_TT)
    dont = " ".join(f"-dont_use {d}" for d in DONT_USE)
    script = "; ".join([
        f"read_liberty -lib {lib}", f"read_verilog {src}", f"synth -top {top} -flatten", f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib} {dont}", "opt_clean -purge",
        f"hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO", "opt_clean -purge",
        "check -assert", f"tee -q -o {stat} stat -liberty {lib}",
        f"write_verilog -noattr -noexpr -nohex -nodec {mapped}"])
    env = dict(os.environ, TMPDIR="/tmp")       # abc hangs on a long TMPDIR (machine notes)
    env.setdefault("TERM", "xterm")
    t0 = time.time()
    p = subprocess.run([_tool("yosys"), "-q", "-l", str(log), "-p", script], capture_output=True,
                       text=True, env=env, cwd=work, stdin=subprocess.DEVNULL)
    dt = round(time.time() - t0, 2)
    if p.returncode != 0 or not mapped.is_file():
        last = (p.stderr or p.stdout).strip().splitlines()[-1:] or ["no message"]
        raise KitError(f"yosys failed on {src}: {last[0]} (log {log})")
    net = parse_verilog(mapped.read_text(), top)
    cells_lib = liberty_cells(str(lib))
    counts: dict[str, int] = {}
    for inst in net["instances"]:
        counts[inst["cell"]] = counts.get(inst["cell"], 0) + 1
    foreign = [c for c in counts if c not in cells_lib]
    if foreign:
        raise KitError(f"{mapped}: cells not in {lib.name}: {' '.join(sorted(foreign))}")
    area = sum(n * cells_lib[c]["area"] for c, n in counts.items())
    m = re.search(r"Chip area for (?:top )?module\s+'?\\?[^:]*:\s*([0-9.]+)", stat.read_text()) if stat.is_file() else None
    return {"top": top, "table": table_hex(tbl), "netlist": str(mapped), "source": str(src),
            "liberty": lib.name, "dont_use": list(DONT_USE),
            "cells": dict(sorted(counts.items())), "cell_count": sum(counts.values()),
            "area_um2": round(area, 4), "area_yosys_um2": float(m.group(1)) if m else None,
            "yosys_s": dt}


# ------------------------------------------------------------------ gate-level Verilog reader

_TOK = re.compile(r"""(?P<ws>\s+)|(?P<com>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))|(?P<esc>\\\S+)|
    (?P<num>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\d+)|(?P<id>[A-Za-z_][A-Za-z0-9_$]*)|
    (?P<p>[()\[\]{}.,;:=#])""", re.S | re.X)
CONST0, CONST1 = "1'b0", "1'b1"
DECL = {"input", "output", "inout", "wire", "reg", "tri"}


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise ConvertError(f"Verilog: cannot read {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.lastgroup in ("ws", "com"):
            continue
        tok = m.group()
        if m.lastgroup == "esc":
            tok = "\\" + tok[1:]           # keep the escape mark: an escaped name is one identifier
        out.append(re.sub(r"\s+", "", tok) if m.lastgroup == "num" else tok)
    return out


def _const_bits(tok: str) -> list[str]:
    """MSB-first bits of a sized constant (CONST0/CONST1); x or z is an error."""
    if "'" not in tok:
        v, width, base, digits = int(tok), 32, "d", tok
    else:
        w, rest = tok.split("'", 1)
        rest = rest.lstrip("sS")
        base, digits = rest[0].lower(), rest[1:].replace("_", "")
        width = int(w) if w else 32
    if re.search(r"[xXzZ?]", digits):
        raise ConvertError(f"constant {tok}: x/z bits cannot be simulated (run setundef first)")
    v = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    return [CONST1 if (v >> i) & 1 else CONST0 for i in range(width - 1, -1, -1)]


def _plain(name: str) -> str:
    return name[1:] if name.startswith("\\") else name


class _Reader:
    def __init__(self, toks: list[str]):
        self.t, self.i = toks, 0

    def peek(self, k: int = 0) -> str | None:
        return self.t[self.i + k] if self.i + k < len(self.t) else None

    def take(self, want: str | None = None) -> str:
        tok = self.peek()
        if tok is None:
            raise ConvertError(f"Verilog: unexpected end of file (wanted {want or 'more'})")
        if want is not None and tok != want:
            raise ConvertError(f"Verilog: expected {want!r}, got {tok!r} (token {self.i})")
        self.i += 1
        return tok


def parse_verilog(text: str, top: str | None = None) -> dict:
    """A flat gate-level module: {"top", "ports": [(dir, name, [bits MSB first])],
    "instances": [{"cell", "name", "pins": {pin: bit or None}}], "assigns": [(lhs bit, rhs bit)]}.
    Bits are names like X[3] (a vector's bit), n (a scalar) or CONST0/CONST1."""
    r = _Reader(_tokens(text))
    modules = []
    while r.peek() is not None:
        if r.peek() != "module":
            raise ConvertError(f"Verilog: expected 'module', got {r.peek()!r}")
        modules.append(_module(r))
    if not modules:
        raise ConvertError("Verilog: no module")
    if top is None:
        if len(modules) != 1:
            raise ConvertError(f"Verilog: {len(modules)} modules, name the top ({' '.join(m['top'] for m in modules)})")
        return modules[0]
    for m in modules:
        if m["top"] == top:
            return m
    raise ConvertError(f"Verilog: no module {top} (found {' '.join(m['top'] for m in modules)})")


def _range(r: _Reader) -> tuple[int, int] | None:
    if r.peek() != "[":
        return None
    r.take("[")
    msb = int(r.take())
    r.take(":")
    lsb = int(r.take())
    r.take("]")
    return msb, lsb


def _bits_of(name: str, rng) -> list[str]:
    if rng is None:
        return [name]
    msb, lsb = rng
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def _module(r: _Reader) -> dict:
    r.take("module")
    top = _plain(r.take())
    order: list[str] = []
    nets: dict[str, tuple[int, int] | None] = {}
    dirs: dict[str, str] = {}
    if r.peek() == "(":
        r.take("(")
        kind = rng = None
        while r.peek() != ")":
            tok = r.take()
            if tok == ",":
                continue
            if tok in ("input", "output", "inout"):      # ANSI-style header: input [3:0] X, ...
                kind = tok
                if r.peek() in DECL:
                    r.take()
                rng = _range(r)
                tok = r.take()
            name = _plain(tok)
            order.append(name)
            if kind:
                nets[name], dirs[name] = rng, kind
        r.take(")")
    r.take(";")
    instances, assigns = [], []

    def expr() -> list[str]:
        tok = r.take()
        if tok == "{":
            if r.peek(1) == "{" and re.fullmatch(r"\d+", r.peek() or ""):
                n = int(r.take())
                inner = expr_list_braced()
                r.take("}")
                return inner * n
            bits = []
            while True:
                bits += expr()
                if r.peek() == ",":
                    r.take(",")
                    continue
                r.take("}")
                return bits
        if tok[0].isdigit() or tok[0] == "'":
            return _const_bits(tok)
        if not (tok[0].isalpha() or tok[0] in "_\\"):
            raise ConvertError(f"Verilog: unexpected {tok!r} in an expression")
        name = _plain(tok)
        if name not in nets:
            nets[name] = None                # an implicit 1-bit net
        rng = nets[name]
        if r.peek() == "[":
            r.take("[")
            hi = int(r.take())
            if r.peek() == ":":
                r.take(":")
                lo = int(r.take())
            else:
                lo = hi
            r.take("]")
            if rng is None:
                raise ConvertError(f"Verilog: {name} is a scalar, selected as {name}[{hi}:{lo}]")
            step = -1 if hi >= lo else 1
            for i in (hi, lo):
                if not min(rng) <= i <= max(rng):
                    raise ConvertError(f"Verilog: {name}[{i}] is outside {name}[{rng[0]}:{rng[1]}]")
            return [f"{name}[{i}]" for i in range(hi, lo + step, step)]
        return _bits_of(name, rng)

    def expr_list_braced() -> list[str]:
        r.take("{")
        bits = []
        while True:
            bits += expr()
            if r.peek() == ",":
                r.take(",")
                continue
            r.take("}")
            return bits

    while True:
        tok = r.take()
        if tok == "endmodule":
            break
        if tok in DECL:
            if r.peek() in DECL:
                r.take()
            rng = _range(r)
            while True:
                name = _plain(r.take())
                if name in nets and nets[name] != rng and tok in ("wire", "reg"):
                    raise ConvertError(f"Verilog: {name} declared with two ranges")
                nets[name] = rng
                if tok in ("input", "output", "inout"):
                    dirs[name] = tok
                if r.peek() == ",":
                    r.take(",")
                    continue
                r.take(";")
                break
            continue
        if tok == "assign":
            lhs = expr()
            r.take("=")
            rhs = expr()
            r.take(";")
            if len(lhs) != len(rhs):
                raise ConvertError(f"Verilog: assign of {len(rhs)} bits to {len(lhs)} bits ({lhs[0]} ..)")
            assigns += list(zip(lhs, rhs))
            continue
        if tok in ("always", "initial", "parameter", "localparam", "defparam", "function", "task", "generate"):
            raise ConvertError(f"Verilog: {tok!r} in a gate-level netlist (only cells and assigns are read)")
        # a cell instance: CELL [#(...)] NAME ( .PIN(expr), ... );
        cell = _plain(tok)
        if r.peek() == "#":
            raise ConvertError(f"Verilog: parameters on instance of {cell} are not supported")
        name = _plain(r.take())
        r.take("(")
        pins: dict[str, str | None] = {}
        while r.peek() != ")":
            if r.peek() == ",":
                r.take(",")
                continue
            if r.peek() != ".":
                raise ConvertError(f"Verilog: instance {name} of {cell}: positional connections are not supported")
            r.take(".")
            pin = _plain(r.take())
            r.take("(")
            if r.peek() == ")":
                bits = []
            else:
                bits = expr()
            r.take(")")
            if len(bits) > 1:
                raise ConvertError(f"Verilog: instance {name} of {cell}: pin {pin} gets {len(bits)} bits")
            if pin in pins:
                raise ConvertError(f"Verilog: instance {name} of {cell}: pin {pin} connected twice")
            pins[pin] = bits[0] if bits else None
        r.take(")")
        r.take(";")
        instances.append({"cell": cell, "name": name, "pins": pins})
    if not order:
        order = [n for n in dirs]
    missing = [p for p in order if p not in dirs]
    if missing:
        raise ConvertError(f"Verilog: port(s) {' '.join(missing)} of {top} have no direction")
    ports = [(dirs[p], p, _bits_of(p, nets.get(p))) for p in order]
    return {"top": top, "ports": ports, "instances": instances, "assigns": assigns}


# ------------------------------------------------------------------ SPICE writer

def _clean(name: str) -> str:
    s = re.sub(r"\[(\d+)\]$", r"_\1", name)
    s = re.sub(r"[^A-Za-z0-9_]", "_", s)
    return s if s[:1].isalpha() else "n" + s


def to_spice(netlist: Path, out: Path, top: str | None = None) -> dict:
    """Write `out`: the used kit subckts (verbatim) and `.subckt <top> <input bits> <output bits> VPWR VGND`.
    Returns {"top", "spice", "inputs": {bit: node}, "outputs": {bit: node}, "ports": [...], "cells": n}."""
    netlist, out = Path(netlist), Path(out)
    net = parse_verilog(netlist.read_text(), top)
    subs = kit_subckts(str(kit_spice()))
    lib = liberty_cells(str(liberty(LIB_TT)))
    # union-find over bits joined by assigns
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for a, b in net["assigns"]:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    groups: dict[str, list[str]] = {}
    for a in list(parent):
        groups.setdefault(find(a), []).append(a)
    port_bits = [(d, b) for d, _, bits in net["ports"] for b in bits]
    used = {"0", "gnd", "vpwr", "vgnd"}
    node_of: dict[str, str] = {CONST0: "VGND", CONST1: "VPWR"}

    def fresh(base: str) -> str:
        n, k = base, 1
        while n.lower() in used:
            k += 1
            n = f"{base}_{k}"
        used.add(n.lower())
        return n

    for _, b in port_bits:
        if b in node_of:
            raise ConvertError(f"{netlist}: port bit {b} declared twice")
        node_of[b] = fresh(_clean(b))
    extra = []                           # 0 V sources joining ports/rails of one group
    for root, members in groups.items():
        consts = {m for m in members if m in (CONST0, CONST1)}
        if len(consts) > 1:
            raise ConvertError(f"{netlist}: nets {' '.join(sorted(members))} are tied to both 0 and 1")
        fixed = [m for m in members if m in consts] + [b for _, b in port_bits if b in members]
        rep = fixed[0] if fixed else sorted(members)[0]
        if rep not in node_of:
            node_of[rep] = fresh(_clean(rep))
        for m in members:
            if m == rep:
                continue
            if m in node_of:             # another port (or rail) in the group
                extra.append((node_of[m], node_of[rep]))
            else:
                node_of[m] = node_of[rep]

    def node(bit: str) -> str:
        if bit not in node_of:
            node_of[bit] = fresh(_clean(bit))
        return node_of[bit]

    lines, used_cells = [], []
    for inst in net["instances"]:
        cell, name = inst["cell"], inst["name"]
        if cell not in subs:
            raise ConvertError(f"{netlist}: instance {name}: unknown cell {cell} "
                               f"(no .subckt {cell} in {kit_spice().name})")
        ports, _ = subs[cell]
        dirs = lib.get(cell, {}).get("pins", {})
        bad = [p for p in inst["pins"] if p not in ports or p in POWER_PINS]
        if bad:
            raise ConvertError(f"{netlist}: instance {name} of {cell}: no signal pin {' '.join(bad)} "
                               f"(the subckt's pins: {' '.join(ports)})")
        conn = []
        for p in ports:
            if p in POWER_PINS:
                conn.append(POWER_PINS[p])
            elif inst["pins"].get(p) is not None:
                conn.append(node(inst["pins"][p]))
            elif dirs.get(p) == "output":
                conn.append(fresh(_clean(f"nc_{name}_{p}")))
            else:
                raise ConvertError(f"{netlist}: instance {name} of {cell}: input pin {p} is not connected")
        lines.append(f"X{_clean(name)} {' '.join(conn)} {cell}")
        if cell not in used_cells:
            used_cells.append(cell)
    inputs = {b: node_of[b] for d, b in port_bits if d == "input"}
    outputs = {b: node_of[b] for d, b in port_bits if d == "output"}
    others = [b for d, b in port_bits if d not in ("input", "output")]
    if others:
        raise ConvertError(f"{netlist}: inout port bits {' '.join(others)} are not supported")
    sub_ports = list(inputs.values()) + list(outputs.values()) + ["VPWR", "VGND"]
    text = [f"* {net['top']}: kit gate-level netlist from {netlist.name} (study/kit.py to_spice)",
            f"* kit subckts copied verbatim from {kit_spice()}"]
    for c in sorted(used_cells):
        text += [subs[c][1], ""]
    text.append(f".subckt {net['top']} {' '.join(sub_ports)}")
    text += lines
    text += [f"Vjoin{k} {a} {b} 0" for k, (a, b) in enumerate(extra)]
    text += [f".ends {net['top']}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return {"top": net["top"], "spice": str(out), "inputs": inputs, "outputs": outputs,
            "ports": sub_ports, "cells": len(lines), "joins": len(extra)}


# ------------------------------------------------------------------ 2. OpenSTA at 1.8 V

def sta_script(netlist: Path, top: str, lib: Path, ins: list[str], outs: list[str]) -> str:
    L = [f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {top}",
         *sdc_text("kit_1v8", "kit_1v8").splitlines()]
    for i in ins:
        for o in outs:
            L.append(f"foreach p [find_timing_paths -from [get_ports {{{i}}}] -to [get_ports {{{o}}}] "
                     f"-path_delay max -group_path_count 1] {{ puts \"@@ARC {i} {o} [$p data_arrival_time]\" }}")
    L += ["report_checks -path_delay max -digits 4",
          f"set_power_activity -input -activity {STA_ACTIVITY:g}", "report_power -digits 6",
          "puts @@STA_DONE", "exit"]
    return "\n".join(L) + "\n"


def sta_1v8(netlist: Path, work: Path) -> dict:
    """Worst X -> Y delay and report_power at tt_025C_1v80 and ss_100C_1v60 (OpenSTA); see the module doc."""
    netlist = Path(netlist).resolve()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    net = parse_verilog(netlist.read_text())
    ins = [b for d, _, bits in net["ports"] if d == "input" for b in bits]
    outs = [b for d, _, bits in net["ports"] if d == "output" for b in bits]
    res = {"input_transition_ns": STA_SLEW_NS, "load_pf": STA_LOAD_PF, "period_ns": STA_PERIOD_NS,
           "input_activity": STA_ACTIVITY, "corners": {}}
    sta = _tool("sta")
    for key, corner in (("tt", LIB_TT), ("ss", LIB_SS)):
        lib = liberty(corner)
        tcl = work / f"sta_{key}.tcl"
        tcl.write_text(sta_script(netlist, net["top"], lib, ins, outs))
        t0 = time.time()
        p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                           cwd=work, stdin=subprocess.DEVNULL)
        (work / f"sta_{key}.log").write_text(p.stdout + p.stderr)
        if "@@STA_DONE" not in p.stdout:
            err = next((l for l in (p.stdout + p.stderr).splitlines() if "rror" in l), "no error line")
            raise KitError(f"OpenSTA {corner} on {netlist.name}: {err.strip()} (log {work / f'sta_{key}.log'})")
        arcs: dict[str, float] = {}
        for f in parse_echo(p.stdout, "@@ARC"):
            arcs[f"{f[0]}->{f[1]}"] = float(f[2]) * 1e9      # OpenSTA's Tcl values are in s
        m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", p.stdout, re.M)
        power = None
        if m:
            internal, switching, leakage, total = (float(v) for v in m.groups())
            power = {"internal_w": internal, "switching_w": switching, "leakage_w": leakage, "total_w": total,
                     "energy_per_eval_j": total * STA_PERIOD_NS * 1e-9}
        worst = max(arcs.values()) if arcs else None
        res["corners"][key] = {"liberty": lib.name, "arcs_ns": arcs,
                               "worst_delay_ns": worst,
                               "worst_arc": max(arcs, key=arcs.get) if arcs else None,
                               "power": power, "runtime_s": round(time.time() - t0, 2)}
    return res


# ------------------------------------------------------------------ 3. ngspice at 0.5 V

def _pwl(bit: int, vdd: float, window: float, edge: float) -> str:
    level = 0                            # window 0 (settling) holds input 0
    pts = [(0.0, 0)]
    for k, x in enumerate(SEQUENCE):
        v = (x >> bit) & 1
        if v != level:
            t0 = (k + 1) * window
            pts += [(t0, level), (t0 + edge, v)]
            level = v
    return " ".join(f"{t:.9g} {vdd * v:.6g}" for t, v in pts)


def _port_nodes(conv: dict, name: str, direction: str) -> list[str]:
    bits = conv["inputs"] if direction == "input" else conv["outputs"]
    nodes = []
    for i in range(BITS):
        for cand in (f"{name}[{i}]", f"{name}{i}", f"{name}_{i}"):
            if cand in bits:
                nodes.append(bits[cand])
                break
        else:
            raise KitError(f"{conv['spice']}: no {direction} {name}[{i}] (ports: {' '.join(bits)})")
    return nodes


def simulate_0v5(netlist: Path, tbl: tuple[int, ...], corner: str, work: Path, *, vdd: float = VDD_V,
                 load_f: float = LOAD_F, window_s: float | None = None, edge_s: float = EDGE_S) -> dict:
    """One ngspice session: all 16 inputs in one transient at `corner`, 0.5 V; see the module doc."""
    tbl = tuple(tbl)
    if len(tbl) != ENTRIES:
        raise KitError(f"a table has {ENTRIES} entries, got {len(tbl)}")
    window = window_s or WINDOW_S.get(corner)
    if window is None:
        raise KitError(f"no input window stated for corner {corner!r} (WINDOW_S: {' '.join(WINDOW_S)})")
    work = Path(work).resolve() / corner
    work.mkdir(parents=True, exist_ok=True)
    conv = to_spice(Path(netlist), work / "kit_netlist.spice")
    xs, ys = _port_nodes(conv, "X", "input"), _port_nodes(conv, "Y", "output")
    n_win = 1 + len(SEQUENCE)
    t_stop = n_win * window
    tmax = window / STEPS_PER_WINDOW
    wr = work / "kit_tran.txt"
    if wr.exists():
        wr.unlink()
    L = [f"* kit netlist {conv['top']} at {corner}, {vdd:g} V (study/kit.py)",
         f".lib {kit_lib()} {corner}", f".temp {TEMP_C:g}", f".include {conv['spice']}",
         ".option method=gear", ".option klu",
         f"VPWR VDD 0 {vdd:g}", "VGND VGND 0 0"]
    for i, n in enumerate(xs):
        L.append(f"VX{i} {n} 0 pwl({_pwl(i, vdd, window, edge_s)})")
    for b, n in enumerate(ys):
        L.append(f"CL{b} {n} 0 {load_f:g}")
    rail = {"VPWR": "VDD", "VGND": "VGND"}
    L.append(f"Xkit {' '.join(rail.get(p, p) for p in conv['ports'])} {conv['top']}")
    vecs = [f"v({n})" for n in xs + ys] + ["i(VPWR)"]
    L += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "save " + " ".join(vecs),
          f"tran {edge_s / 10:.4g} {t_stop:.6g} 0 {tmax:.4g}",
          f"wrdata {wr} " + " ".join(vecs), f"echo {DONE_TAG} ok", "quit", ".endc", ".end"]
    t0 = time.time()
    try:
        out, _ = run_deck("\n".join(L) + "\n", work, "kit")
    except OSError as e:
        raise KitError(f"ngspice {corner}: cannot run ({e})") from None
    runtime = round(time.time() - t0, 1)
    if not parse_echo(out, DONE_TAG) or not wr.is_file():
        log = work / "kit.log"
        first = next((l.strip() for l in log.read_text().splitlines() if "error" in l.lower()), "no error line")
        raise KitError(f"ngspice {corner}: the transient did not finish ({first}); see {log}")
    data = np.loadtxt(wr, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * BITS + 1:
        raise KitError(f"{wr}: {data.shape[1]} columns, expected {2 + 2 * BITS}")
    t = data[:, 0]
    x = [data[:, 1 + i] for i in range(BITS)]
    y = [data[:, 1 + BITS + b] for b in range(BITS)]
    i_sup = -data[:, 1 + 2 * BITS]       # ngspice: current through VPWR from + to -: delivered = -i
    res = measure_0v5(t, x, y, i_sup, tbl, vdd=vdd, window=window)
    res.update({"corner": corner, "vdd_v": vdd, "temp_c": TEMP_C, "load_f": load_f, "edge_s": edge_s,
                "window_s": window, "tstep_max_s": tmax, "runtime_s": runtime, "cells": conv["cells"],
                "sequence": list(SEQUENCE), "deck": str(work / "kit.sp")})
    return res


def measure_0v5(t, x, y, i_sup, tbl, *, vdd: float, window: float) -> dict:
    """Figures of the 16 measured windows (window k+1 holds SEQUENCE[k]) from sampled traces."""
    t = np.asarray(t, float)
    prev, windows = 0, []
    a0 = (1 - MEASURE_FRAC) * window
    prev_bits = [window_mean(t, y[b], a0, window) > vdd / 2 for b in range(BITS)]
    arcs: dict[str, float] = {}
    delays = []
    settled_all = True
    for k, xin in enumerate(SEQUENCE):
        w0, w1 = (k + 1) * window, (k + 2) * window
        m0 = w1 - MEASURE_FRAC * window
        bit = flipped_bit(prev, xin)
        rising = bool((xin >> bit) & 1)
        te = cross(t, x[bit], w0 - 1e-15, rising, 0.5 * vdd)
        if te is None or te > m0:
            raise KitError(f"window {k} (input {xin}): X{bit} does not cross VDD/2")
        bits, levels, settle = [], [], []
        for b in range(BITS):
            lv = window_mean(t, y[b], m0, w1)
            one = lv > vdd / 2
            sel = (t >= m0) & (t <= w1)
            target = vdd if one else 0.0
            ok = bool(np.all(np.abs(y[b][sel] - target) <= SETTLE_BAND * vdd))
            settled_all &= ok
            bits.append(int(one))
            levels.append(round(float(lv), 5))
            if one != prev_bits[b]:
                tc = last_cross(t, np.asarray(y[b]) - vdd / 2, w0, m0)
                if tc is None:
                    raise KitError(f"window {k} (input {xin}): Y{b} changed but has no VDD/2 crossing")
                d = tc - te
                delays.append({"window": k, "input": xin, "from": f"X{bit}", "to": f"Y{b}",
                               "out": "rise" if one else "fall", "delay_s": d})
                key = f"X{bit}->Y{b}"
                arcs[key] = max(arcs.get(key, 0.0), d)
            settle.append(ok)
            prev_bits[b] = one
        sel = (t >= w0) & (t <= w1)
        tq = np.concatenate(([w0], t[sel], [w1]))
        iq = np.concatenate(([np.interp(w0, t, i_sup)], np.asarray(i_sup)[sel], [np.interp(w1, t, i_sup)]))
        q = float(np.trapezoid(iq, tq))
        i_leak = window_mean(t, i_sup, m0, w1)
        windows.append({"input": xin, "flipped": f"X{bit}",
                        "output": sum(v << b for b, v in enumerate(bits)), "levels_v": levels,
                        "settled": all(settle), "q_c": q, "e_window_j": vdd * q, "i_leak_a": i_leak,
                        "e_dyn_j": vdd * (q - i_leak * window)})
        prev = xin
    by_in = {w["input"]: w for w in windows}
    outs = tuple(by_in[v]["output"] for v in range(ENTRIES))
    expected = table_hex(tuple(tbl))
    il = [w["i_leak_a"] for w in windows]
    ew = [w["e_window_j"] for w in windows]
    ed = [w["e_dyn_j"] for w in windows]
    worst = max((d["delay_s"] for d in delays), default=None)
    e_dyn = float(np.mean(ed))
    i_leak = float(np.mean(il))
    res = {"outputs": table_hex(outs), "expected": expected,
           "bits_ok": sum(output_bit(tbl, b, v) == ((outs[v] >> b) & 1) for v in range(ENTRIES) for b in range(BITS)),
           "settled": settled_all, "worst_delay_s": worst,
           "worst_arc": max(arcs, key=arcs.get) if arcs else None, "arcs_s": arcs, "delays": delays,
           "e_window_mean_j": float(np.mean(ew)), "e_window_min_j": float(min(ew)), "e_window_max_j": float(max(ew)),
           "e_dyn_mean_j": e_dyn, "e_dyn_min_j": float(min(ed)), "e_dyn_max_j": float(max(ed)),
           "i_leak_mean_a": i_leak, "i_leak_min_a": float(min(il)), "i_leak_max_a": float(max(il)),
           "p_leak_w": vdd * i_leak,
           "e_leak_per_window_j": vdd * i_leak * window,
           "e_eval_j": e_dyn + vdd * i_leak * (worst or 0.0),
           "windows": windows}
    res["pass"] = bool(res["outputs"] == expected and settled_all)
    return res


# ------------------------------------------------------------------ Icarus check of the mapped netlist

def simulate_verilog(netlist: Path, top: str, work: Path) -> str:
    """The mapped netlist in Icarus Verilog with the kit's functional models: the 16 outputs as table hex."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdir = kit_dir() / "verilog"
    tb = work / f"{top}_tb.v"
    tb.write_text("\n".join([
        "`timescale 1ns/1ps", "module tb;", "  reg [3:0] X; wire [3:0] Y; integer i;",
        f"  {top} dut (.X(X), .Y(Y));",
        "  initial begin", "    for (i = 0; i < 16; i = i + 1) begin",
        "      X = i; #10; $display(\"@@VEC %0d %h\", i, Y);", "    end", "    $finish;", "  end",
        "endmodule", ""]))
    exe = work / f"{top}_sim.vvp"
    p = subprocess.run([_tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(exe),
                        "-s", "tb", str(vdir / "primitives.v"), str(vdir / f"{LIB}.v"), str(netlist), str(tb)],
                       capture_output=True, text=True, cwd=work)
    if p.returncode != 0:
        raise KitError(f"iverilog on {netlist}: {(p.stderr or p.stdout).strip().splitlines()[:1]}")
    p = subprocess.run([_tool("vvp"), "-n", str(exe)], capture_output=True, text=True, cwd=work,
                       stdin=subprocess.DEVNULL)
    vec = {int(a): b for a, b in parse_echo(p.stdout, "@@VEC")}
    if sorted(vec) != list(range(ENTRIES)):
        raise KitError(f"vvp {exe}: got {len(vec)} of {ENTRIES} vectors ({p.stderr.strip()[:200]})")
    return "".join(vec[i].upper() for i in range(ENTRIES))


# ------------------------------------------------------------------ 4. the comparison

def slice_energy_j(corner_report: dict) -> float:
    """The slice's energy per evaluation: static supply current (incl. I_REF) x VDD x worst delay."""
    return corner_report["supply_mean_a"] * corner_report.get("vdd_v", VDD_V) * corner_report["worst_delay_ns"] * 1e-9


def compare(tbl: tuple[int, ...], slice_report: dict | None, work: Path) -> dict:
    tbl = tuple(tbl)
    work = Path(work).resolve()
    t0 = time.time()
    syn = synthesise(tbl, work / "synth")
    sta = sta_1v8(Path(syn["netlist"]), work / "sta")
    sims = dict(zip(("tt", "ss"), pmap(lambda c: simulate_0v5(Path(syn["netlist"]), tbl, c, work / "spice"),
                                       ("tt", "ss"), workers=2)))
    out = {"table": table_hex(tbl),
           "kit": {"top": syn["top"], "netlist": syn["netlist"], "liberty": syn["liberty"],
                   "area_um2": syn["area_um2"], "area_yosys_um2": syn["area_yosys_um2"],
                   "cells": syn["cells"], "cell_count": syn["cell_count"], "yosys_s": syn["yosys_s"],
                   "sta_1v8": {"input_transition_ns": sta["input_transition_ns"], "load_pf": sta["load_pf"],
                               "period_ns": sta["period_ns"], "input_activity": sta["input_activity"],
                               **{k: {"liberty": c["liberty"], "worst_delay_ns": c["worst_delay_ns"],
                                      "worst_arc": c["worst_arc"],
                                      "energy_per_eval_j": c["power"]["energy_per_eval_j"] if c["power"] else None,
                                      "power": c["power"]}
                                  for k, c in sta["corners"].items()}},
                   "spice_0v5": {k: {key: s[key] for key in (
                       "pass", "outputs", "expected", "settled", "worst_delay_s", "worst_arc", "e_eval_j",
                       "e_dyn_mean_j", "e_window_mean_j", "i_leak_mean_a", "i_leak_min_a", "i_leak_max_a",
                       "p_leak_w", "window_s", "edge_s", "load_f", "temp_c", "runtime_s")}
                       for k, s in sims.items()}},
           "definitions": {
               "kit_e_eval": "mean over the 16 Gray windows of (VDD x supply charge - leakage floor x window) "
                             "+ VDD x leakage floor x worst delay",
               "slice_e_eval": "slice supply_mean_a (incl. I_REF) x 0.5 V x its worst_delay_ns",
               "ratios": "slice / kit"}}
    if slice_report:
        r = {"area": slice_report["area_um2"] / syn["area_um2"]}
        for c in ("tt", "ss"):
            sr, ks = slice_report.get(c), sims[c]
            if not sr:
                continue
            e_sl = slice_energy_j(sr)
            out.setdefault("slice", {})[c] = {"worst_delay_ns": sr["worst_delay_ns"],
                                              "supply_mean_a": sr["supply_mean_a"], "e_eval_j": e_sl}
            r[f"delay_0v5_{c}"] = (sr["worst_delay_ns"] * 1e-9 / ks["worst_delay_s"]) if ks["worst_delay_s"] else None
            r[f"energy_0v5_{c}"] = e_sl / ks["e_eval_j"] if ks["e_eval_j"] > 0 else None
        out.setdefault("slice", {})["area_um2"] = slice_report["area_um2"]
        out["ratios"] = r
    out["runtime_s"] = round(time.time() - t0, 1)
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m study.kit", description=__doc__.splitlines()[0])
    ap.add_argument("--table", default=str(ROOT / "tests/cases/slice/present.tbl"))
    ap.add_argument("--slice", default=None, help="a slice's report.json (default build/slice/<stem>/report.json)")
    ap.add_argument("--work", default=None)
    a = ap.parse_args(argv)
    tbl = load_table(a.table)
    stem = Path(a.table).stem if Path(a.table).exists() else table_hex(tbl)
    rep = Path(a.slice) if a.slice else ROOT / "build/slice" / stem / "report.json"
    slice_report = json.loads(rep.read_text()) if rep.is_file() else None
    work = Path(a.work) if a.work else ROOT / "build/study/kit" / stem
    res = compare(tbl, slice_report, work)
    (work / "compare.json").write_text(json.dumps(res, indent=1))
    print(json.dumps(res, indent=1))
    return 0 if all(s["pass"] for s in res["kit"]["spice_0v5"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
