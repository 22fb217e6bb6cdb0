"""The routed block's schematic for netgen: OpenROAD's powered Verilog (write_verilog -include_pwr_gnd,
after taps and fill) as SPICE, with the subcircuits of every cell it uses: crtail cells from their
CDL (netlist/cdl.py, from the sizer tables), sky130_fd_sc_hd cells from the kit's CDL with its M lines
rewritten as X lines with the full model names (netgen matches the kit's cells only so: the kit's CDL has short model names);
conb_1's two poly resistors, R lines without w/l in the CDL, as X lines with the w/l of the kit's
SPICE netlist (libs.ref/sky130_fd_sc_hd/spice).
"""
from __future__ import annotations

import re
from pathlib import Path

from block.netlist import BlockError, parse_verilog
from sizer import table

PHYSICAL = {c for c in table.load_cells() if table.cell(c).kind == "physical"}

KIT_MODELS = {  # the kit CDL's short model names -> the device names Magic extracts
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
KEEP = ("w", "l", "m")


def subckts(text: str) -> dict[str, list[str]]:
    """name -> lines (continuations joined) of every .SUBCKT in a SPICE/CDL text."""
    out, cur, name = {}, None, None
    for raw in text.splitlines():
        if raw.startswith("+") and cur is not None:
            cur[-1] += " " + raw[1:].strip()
            continue
        t = raw.split()
        if t and t[0].upper() == ".SUBCKT":
            name, cur = t[1], [raw.strip()]
        elif t and t[0].upper() == ".ENDS" and cur is not None:
            cur.append(raw.strip())
            out[name] = cur
            cur, name = None, None
        elif cur is not None and raw.strip():
            cur.append(raw.strip())
    return out


def ports(lines: list[str]) -> list[str]:
    return [p for p in lines[0].split()[2:] if "=" not in p]


def _um(v: str) -> str:
    """A length of the kit's SPICE netlist ("480000u": its lengths carry a 1e-6 scale) in um."""
    if not v.endswith("u"):
        raise BlockError(f"kit SPICE length not understood: {v}")
    return f"{float(v[:-1]) * 1e-6:g}"


def kit_cell(lines: list[str], spice_lines: list[str] | None = None) -> list[str]:
    """A kit CDL subcircuit with M lines as X lines (full model name, W/L/m only, microns) and its
    sky130_fd_pr__res_* R lines as X lines."""
    out = []
    for ln in lines:
        t = ln.split()
        if t and t[0][0] in "Mm" and not ln.startswith("*"):
            if len(t) < 6 or t[5] not in KIT_MODELS:
                raise BlockError(f"kit CDL line not understood: {ln[:80]}")
            props = {k.lower(): v for k, v in (p.split("=", 1) for p in t[6:] if "=" in p)}
            kept = " ".join(f"{k}={props[k]}" for k in KEEP if k in props)
            out.append(f"X{t[0]} {' '.join(t[1:5])} {KIT_MODELS[t[5]]} {kept}".rstrip())
        elif t and t[0][0] in "Rr" and len(t) >= 4 and t[3].startswith("sky130_fd_pr__res"):
            # conb_1's poly links: Magic extracts them as X devices of the same model with w/l; the
            # kit's CDL has no w/l for them, its SPICE netlist has (same terminals, same model)
            wl = ""
            for sl in spice_lines or []:
                st = sl.split()
                if len(st) >= 4 and st[1:4] == t[1:4]:
                    props = dict(p.split("=", 1) for p in st[4:] if "=" in p)
                    wl = f" w={_um(props['w'])} l={_um(props['l'])}"
                    break
            if not wl:
                raise BlockError(f"no w/l for kit resistor line {ln!r} in the kit's SPICE netlist")
            out.append(f"X{t[0]} {t[1]} {t[2]} {t[3]}{wl}")
        else:
            out.append(ln)
    return out


def schematic(verilog: Path, crtail_cdl_dir: Path, kit_cdl: Path, kit_spice: Path,
              abutted: dict[str, dict[str, str]] | None = None) -> tuple[str, str, dict]:
    """(SPICE text, top name, figures) for the powered Verilog.

    abutted: {physical instance: {VBN/VBP: net}} (block/abut.py): the bias nets a physical cell's
    tracks join by abutment; its VBN / VBP are not in the Verilog."""
    abutted = abutted or {}
    top, top_ports, insts = parse_verilog(Path(verilog).read_text())
    kit = subckts(Path(kit_cdl).read_text())
    kit_sp = {k.lower(): v for k, v in subckts(Path(kit_spice).read_text()).items()}
    defs: dict[str, list[str]] = {}
    for cell in dict.fromkeys(c for c, _, _ in insts):
        if cell.startswith("sky130_fd_sc_hd__"):
            if cell not in kit:
                raise BlockError(f"{cell} not in the kit CDL {kit_cdl}")
            defs[cell] = kit_cell(kit[cell], kit_sp.get(cell.lower()))
        else:
            f = Path(crtail_cdl_dir) / f"{cell}.cdl"
            if not f.is_file():
                raise BlockError(f"no CDL for {cell} ({f})")
            got = subckts(f.read_text())
            if cell not in got:
                raise BlockError(f"{f} has no .SUBCKT {cell}")
            defs[cell] = got[cell]
    out = [f"* {top}: schematic from OpenROAD's powered Verilog {Path(verilog).name} (block/spice.py)"]
    for cell, lines in defs.items():
        out += lines + [""]
    out.append(f".SUBCKT {top} {' '.join(top_ports)}")
    for cell, name, pins in insts:
        order = ports(defs[cell])
        pins = {**abutted.get(name, {}), **pins} if cell in PHYSICAL else pins
        missing = [p for p in order if p not in pins]
        if missing:
            raise BlockError(f"{name} ({cell}): pins {missing} unconnected in {Path(verilog).name}")
        nets = [pins[p] for p in order]
        out.append(f"X{_safe(name)} {' '.join(_safe(n) for n in nets)} {cell}")
    out.append(f".ENDS {top}")
    return "\n".join(out) + "\n", top, {"instances": len(insts), "cells": len(defs)}


def _safe(n: str) -> str:
    if not re.fullmatch(r"[A-Za-z0-9_\[\]\.$/:<>-]+", n):
        raise BlockError(f"net or instance name not writable in SPICE: {n!r}")
    return n
