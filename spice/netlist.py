"""Reading SPICE netlists (CDL or Magic-extracted) and the kit's model library."""
from __future__ import annotations

import os
from pathlib import Path


class NetlistError(ValueError):
    """A netlist lacks the subcircuit asked for, or the kit's model library is missing."""


def kit_lib() -> Path:
    """The kit's combined ngspice model library (loads several times faster than libs.tech/ngspice's)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set (need $PDK_ROOT/sky130A)")
    p = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not p.is_file():
        raise NetlistError(f"kit model library {p} is missing")
    return p


def _joined(netlist: Path) -> list[str]:
    joined: list[str] = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell` (handles '+' continuations; parameters dropped)."""
    for line in _joined(netlist):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return [p for p in t[2:] if "=" not in p]
    raise NetlistError(f"no .subckt {cell} in {netlist}")


def subckt_lines(netlist: Path, cell: str) -> list[str]:
    """Body lines of `.subckt cell` with '+' continuations joined."""
    body, inside = [], False
    for line in _joined(netlist):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = True
            continue
        if inside and t[0].lower() == ".ends":
            break
        if inside:
            body.append(line)
    if not body:
        raise NetlistError(f"no .subckt {cell} body in {netlist}")
    return body


def parse_echo(stdout: str, tag: str) -> list[list[str]]:
    """Fields after `tag` of every stdout line that starts with it (decks `echo` their results)."""
    out = []
    for line in stdout.splitlines():
        t = line.split()
        if t and t[0] == tag:
            out.append(t[1:])
    return out
