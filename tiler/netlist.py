"""The slice's netlist from its truth table alone: instances, nets, ports, and its CDL.

Structure (the same for every table: only the ties of the level-0 data legs change):

- four 16:1 trees of crs_mux2tt_x1, one per output bit b: level l (0..3) mux k has
  S = X_l, A = its child (l-1, 2k+1), B = its child (l-1, 2k), so Y = S ? A : B;
  level-0 legs A/B carry the table's bits for inputs 2k+1 / 2k, tied to VPWR/VGND
  (A = 1: A on VPWR, A_N on VGND). No leg is pruned or merged for a constant or repeated
  entry, so every table gives the same cells, tails and timing paths.
- selects: X_l (CMOS, single rail) through one crs_c2d, then a buffer tree of crs_buf_x1
  sized from the Liberty tables (select_tree()): one leaf buffer beside every mux (the
  mux's S pin alone is ~96 fF of the 100 fF max_capacitance) and, per quad row, one
  "row" buffer driving the row's four leaves; X0's eight row buffers hang on two
  "upper" buffers.
- outputs: each tree's root mux drives one crs_buf_x1 whose outputs are Y_b / Y_b_N: inside
  the tree a mux's inputs swing only what the mux below gives (0.15-0.17 V: the off pairs'
  residual, Low-Voltage MOS Current Mode Logic Multiplexer eq. 5a, moves the high level with the
  data the mux does not select); the buffer
  restores the library's stated swing (crs_buf_x1's) and drives the pins. A driver's pin load stays within PIN_LOAD_SHARE of max_capacitance,
  the rest is left to the wire (measured after routing).
- bias: ceil(tail units / GATES_PER_BIAS) crs_bias cells on one VBN/VBP; the macro's
  I_REF pin is the VBN net (the reference current enters there, n_bias x I_REF of one cell).

The CDL (cdl_text) is written from this netlist and the leaf cells' CDL (netlist.cdl),
never from layout.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from netlist.cdl import cdl_text as leaf_cdl_text
from sizer import table as sizer_table
from testbench.bias import GATES_PER_BIAS
from testbench.deck import tail_units
from tiler.table import BITS, ENTRIES, output_bit, table_hex

ROOT = Path(__file__).resolve().parent.parent
LIBERTY_TT = ROOT / "lib" / "crtail__tt_025C_0v50.lib"

MUX = "crs_mux2tt_x1"
BUF = "crs_buf_x1"
C2D = "crs_c2d"
BIAS = "crs_bias"
LEVELS = 4
TREES = 4
PIN_LOAD_SHARE = 0.75   # a driver's pin capacitance <= 75 % of its max_capacitance; the rest is wire
GLOBALS = ("VPWR", "VGND", "VBN", "VBP")
IREF_PORT = "I_REF"     # the macro pin of the VBN net


class SliceError(ValueError):
    """The slice cannot be built as asked (one line)."""


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict[str, str]          # pin -> net
    role: str = ""                # mux / leaf / row / upper / c2d / bias (placement and reports)
    tree: int = -1
    level: int = -1
    index: int = -1


@dataclass
class Slice:
    name: str
    table: tuple[int, ...]
    insts: list[Inst] = field(default_factory=list)
    fanout: dict = field(default_factory=dict)     # select_tree() figures, for the report

    @property
    def ports(self) -> list[str]:
        return ([f"X{i}" for i in range(BITS)] + [f"Y{b}{s}" for b in range(TREES) for s in ("", "_N")]
                + [IREF_PORT, "VPWR", "VGND"])

    def inst(self, name: str) -> Inst:
        for i in self.insts:
            if i.name == name:
                return i
        raise SliceError(f"{self.name}: no instance {name}")

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """net -> [(instance, pin)] over every instance (globals included)."""
        out: dict[str, list[tuple[str, str]]] = {}
        for i in self.insts:
            for p, n in i.pins.items():
                out.setdefault(n, []).append((i.name, p))
        return out

    def tail_units(self) -> float:
        return sum(tail_units(i.cell) for i in self.insts if i.cell != BIAS)


def mux_name(b: int, l: int, k: int) -> str:
    return f"t{b}_l{l}_{k}"


def leaf_name(b: int, l: int, k: int) -> str:
    return f"s{b}_l{l}_{k}"


def row_buf_name(l: int, k: int) -> str:
    return f"r_l{l}_{k}"


def out_nets(b: int, l: int, k: int) -> tuple[str, str]:
    n = mux_name(b, l, k)
    return f"{n}_Y", f"{n}_Y_N"


def out_buf_name(b: int) -> str:
    return f"o{b}"


# ------------------------------------------------------------------ select fan-out from the Liberty

@lru_cache(maxsize=4)
def liberty_caps(path: Path = LIBERTY_TT) -> dict:
    """Pin capacitances and output max_capacitance (fF) of the cells the slice uses, from the Liberty."""
    if not Path(path).is_file():
        raise SliceError(f"{path} is missing: the select tree is sized from the library's Liberty (run make)")
    text = Path(path).read_text()
    out = {}
    for cell in (MUX, BUF, C2D):
        m = re.search(r"\n\s*cell \(%s\) \{(.*?)\n  \}\n" % cell, text, re.S)
        if not m:
            raise SliceError(f"{path}: no cell {cell}")
        body = m.group(1)
        caps = {p: float(c) for p, c in re.findall(
            r"pin \((\w+)\) \{\s*direction : input;\s*(?:complementary_pin : \"\w+\";\s*)?capacitance : ([\d.eE+-]+);", body)}
        maxc = [float(c) for c in re.findall(r"max_capacitance : ([\d.eE+-]+);", body)]
        if not maxc:
            raise SliceError(f"{path}: {cell} has no max_capacitance")
        out[cell] = {"in": caps, "max_cap": min(maxc)}
    return out


def select_tree(caps: dict | None = None) -> dict:
    """Per select bit: leaves, row buffers, upper buffers and what the c2d drives (fF, from the Liberty).

    Rule: every driver's pin load <= PIN_LOAD_SHARE x its max_capacitance; a mux S pin needs a
    buffer of its own if two do not fit (they do not: ~96 fF each)."""
    caps = caps or liberty_caps()
    s_cap = max(caps[MUX]["in"]["S"], caps[MUX]["in"]["S_N"])
    buf_in = max(caps[BUF]["in"]["A"], caps[BUF]["in"]["A_N"])
    buf_max, c2d_max = caps[BUF]["max_cap"], caps[C2D]["max_cap"]
    if s_cap > buf_max:
        raise SliceError(f"{MUX} S ({s_cap} fF) exceeds {BUF}'s max_capacitance ({buf_max} fF)")
    per_buf = int(PIN_LOAD_SHARE * buf_max // buf_in)
    per_c2d = int(PIN_LOAD_SHARE * c2d_max // buf_in)
    if per_buf < TREES:
        raise SliceError(f"{BUF} drives {per_buf} buffer inputs within {PIN_LOAD_SHARE:.0%} of max_capacitance; "
                         f"a quad row needs {TREES}")
    out = {"s_cap_ff": s_cap, "buf_in_ff": buf_in, "buf_max_ff": buf_max, "c2d_max_ff": c2d_max,
           "per_buf": per_buf, "per_c2d": per_c2d, "bits": {}}
    for l in range(LEVELS):
        rows = 2 ** (LEVELS - 1 - l)            # quad rows of level l, one row buffer each
        uppers = 0 if rows <= per_c2d else math.ceil(rows / per_buf)
        if uppers > per_c2d:
            raise SliceError(f"X{l}: {uppers} upper buffers exceed what {C2D} drives ({per_c2d})")
        out["bits"][l] = {"leaves": rows * TREES, "row_buffers": rows, "upper_buffers": uppers,
                          "c2d_loads": uppers or rows, "stages": 3 + (1 if uppers else 0),
                          "leaf_load_ff": s_cap, "row_load_ff": TREES * buf_in,
                          "c2d_load_ff": (uppers or rows) * buf_in}
    return out


# ------------------------------------------------------------------ the netlist

def build_slice(name: str, tbl: tuple[int, ...]) -> Slice:
    """Every instance of the slice for table `tbl` (16 entries), nets named by their driver."""
    if len(tbl) != ENTRIES or any(not 0 <= v < 16 for v in tbl):
        raise SliceError(f"{name}: a table is {ENTRIES} values 0..15, got {tbl!r}")
    s = Slice(name, tuple(tbl))
    fan = select_tree()
    s.fanout = fan
    ins = s.insts

    def g(extra: dict) -> dict:
        return {"VBN": "VBN", "VBP": "VBP", "VPWR": "VPWR", "VGND": "VGND", **extra}

    for l in range(LEVELS):
        bit = fan["bits"][l]
        d, dn = f"x{l}_d", f"x{l}_d_N"
        ins.append(Inst(f"c2d_x{l}", C2D, g({"A": f"X{l}", "Y": d, "Y_N": dn}), "c2d", level=l))
        uppers = bit["upper_buffers"]
        for u in range(uppers):
            ins.append(Inst(f"u_l{l}_{u}", BUF, g({"A": d, "A_N": dn, "Y": f"u_l{l}_{u}_Y",
                                                    "Y_N": f"u_l{l}_{u}_Y_N"}), "upper", level=l, index=u))
        rows = bit["row_buffers"]
        for k in range(rows):
            if uppers:
                u = k * uppers // rows
                src = (f"u_l{l}_{u}_Y", f"u_l{l}_{u}_Y_N")
            else:
                src = (d, dn)
            rn = row_buf_name(l, k)
            ins.append(Inst(rn, BUF, g({"A": src[0], "A_N": src[1], "Y": f"{rn}_Y", "Y_N": f"{rn}_Y_N"}),
                            "row", level=l, index=k))
            for b in range(TREES):
                ln = leaf_name(b, l, k)
                ins.append(Inst(ln, BUF, g({"A": f"{rn}_Y", "A_N": f"{rn}_Y_N", "Y": f"{ln}_S", "Y_N": f"{ln}_S_N"}),
                                "leaf", tree=b, level=l, index=k))
    for b in range(TREES):
        for l in range(LEVELS):
            for k in range(2 ** (LEVELS - 1 - l)):
                y, yn = out_nets(b, l, k)
                ln = leaf_name(b, l, k)
                pins = {"S": f"{ln}_S", "S_N": f"{ln}_S_N", "Y": y, "Y_N": yn}
                if l == 0:
                    for pin, x in (("A", 2 * k + 1), ("B", 2 * k)):
                        one = output_bit(tbl, b, x)
                        pins[pin] = "VPWR" if one else "VGND"
                        pins[pin + "_N"] = "VGND" if one else "VPWR"
                else:
                    a, an = out_nets(b, l - 1, 2 * k + 1)
                    c, cn = out_nets(b, l - 1, 2 * k)
                    pins.update({"A": a, "A_N": an, "B": c, "B_N": cn})
                ins.append(Inst(mux_name(b, l, k), MUX, g(pins), "mux", tree=b, level=l, index=k))
        # the output buffer restores the swing the tree loses to the off pairs' residual (eq. 5a)
        # and drives the pin: Y_b has crs_buf_x1's stated swing and drive
        y, yn = out_nets(b, LEVELS - 1, 0)
        ins.append(Inst(out_buf_name(b), BUF, g({"A": y, "A_N": yn, "Y": f"Y{b}", "Y_N": f"Y{b}_N"}), "out", tree=b))
    n_bias = math.ceil(s.tail_units() / GATES_PER_BIAS - 1e-9)
    for j in range(n_bias):
        ins.append(Inst(f"bias{j}", BIAS, g({}), "bias", index=j))
    check_pins(s)
    return s


def n_bias(s: Slice) -> int:
    return sum(i.cell == BIAS for i in s.insts)


def i_ref_total_a(s: Slice) -> float:
    """The current the macro's I_REF pin takes: one crs_bias reference per bias cell."""
    return n_bias(s) * sizer_table.cell(BIAS).iss_a


def check_pins(s: Slice) -> None:
    """Every instance names each pin of its cell once; every signal net has one driver."""
    for i in s.insts:
        want = set(sizer_table.cell(i.cell).pins)
        if set(i.pins) != want:
            raise SliceError(f"{s.name}: {i.name} ({i.cell}) pins {sorted(i.pins)} != {sorted(want)}")
    for net, ends in s.nets().items():
        if net in GLOBALS:
            continue
        drivers = [e for e in ends if e[1] in ("Y", "Y_N")]
        if net.startswith("X") and net[1:].isdigit():
            if drivers:
                raise SliceError(f"{s.name}: input port {net} driven by {drivers}")
            continue
        if len(drivers) != 1:
            raise SliceError(f"{s.name}: net {net} has {len(drivers)} drivers {drivers}")


# ------------------------------------------------------------------ CDL

def cdl_ports(cell: str) -> list[str]:
    for line in leaf_cdl_text(cell).splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            return t[2:]
    raise SliceError(f"no .SUBCKT {cell} in its CDL")


def top_net(n: str) -> str:
    """The macro's name of a net: VBN is the I_REF pin."""
    return IREF_PORT if n == "VBN" else n


def cdl_text(s: Slice) -> str:
    """The slice's schematic: the leaf cells' CDL, then .SUBCKT <name> with one X line per instance."""
    cells = list(dict.fromkeys(i.cell for i in s.insts))
    out = [f"* {s.name}: substitution slice for table {table_hex(s.table)} (tiler/netlist.py, from the table "
           f"and the leaf cells' CDL)"]
    for c in cells:
        out.append(leaf_cdl_text(c).rstrip())
    out.append(f".SUBCKT {s.name} {' '.join(s.ports)}")
    for i in s.insts:
        out.append(f"X{i.name} {' '.join(top_net(i.pins[p]) for p in cdl_ports(i.cell))} {i.cell}")
    out.append(f".ENDS {s.name}")
    return "\n".join(out) + "\n"


def write_cdl(s: Slice, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.{os.getpid()}.part")
    part.write_text(cdl_text(s))
    os.replace(part, path)
    return path
