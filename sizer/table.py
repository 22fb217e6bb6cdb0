"""The sizer's committed tables: sizer/cells.csv (one row a cell) and
sizer/devices.csv (one row a device). The CDL writer reads only these; layout
scripts read device sizes from here and nothing else.

Pin directions and uses (pin_table) come from here too, the one source the LEF (views/lef.py),
the Liberty (views/liberty.py) and the Verilog (netlist/verilog_models.py) all read: cells.csv's
`directions` column names the pins a cell drives (`Y:output`, `VBN:inout`); every other pin is an
input, except VPWR / VGND (inout, USE POWER / GROUND). VBN / VBP are USE ANALOG (bias), the rest
USE SIGNAL. So an MCML cell's VBN / VBP are bias inputs; crs_bias drives VBP (output) and takes
the block's reference current I_REF on VBN, its diode-connected node (inout).

A cell's stated limits are not here: CellSpec.swing_v and CellSpec.vdd_min_v come from the
specification (spec/crtail.toml [cells.<cell>] swing_min_v, vdd_min_v; None where it states none),
so table.cell(x).swing_v is the one stated figure every check reads."""
from __future__ import annotations

import csv
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from spec import SpecError
from spec import cell as spec_cell
from spec import load as spec_load

HERE = Path(__file__).parent
CELLS_CSV = HERE / "cells.csv"
DEVICES_CSV = HERE / "devices.csv"

MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"}


class UnknownCell(KeyError):
    def __str__(self) -> str:
        return (f"unknown cell {self.args[0]!r}; known cells: "
                f"{', '.join(sorted(load_cells()))}")


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # um per finger
    l: float  # um
    nf: int  # fingers drawn side by side
    m: int  # copies of the nf-finger device

    @property
    def total_w(self) -> float:
        return self.w * self.nf * self.m


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str  # mcml | physical
    pins: tuple[str, ...]
    swing_v: float | None  # stated swing |Y - Y_N| (min guaranteed), V: spec [cells.<name>] swing_min_v
    iss_a: float | None  # tail current, A
    vdd_v: float
    description: str
    directions: str = ""  # cells.csv `directions`: "PIN:output PIN:inout ..." (the pins the cell drives)
    vdd_min_v: float | None = None  # stated minimum supply, V: spec [cells.<name>] vdd_min_v


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input | output | inout
    use: str  # signal | analog | power | ground


SUPPLIES = {"VPWR": "power", "VGND": "ground"}
BIASES = ("VBN", "VBP")
DRIVEN = ("output", "inout")


def _f(x: str) -> float | None:
    x = x.strip()
    return float(x) if x else None


def _stated(name: str, key: str) -> float | None:
    v = spec_cell(name).get(key)
    return None if v is None else float(v)


@lru_cache(maxsize=None)
def load_cells(path: Path = CELLS_CSV) -> dict[str, CellSpec]:
    """Every row of cells.csv, with the swing and minimum supply the specification states for it.

    A [cells.<name>] table of the specification that names no cell of the library's cells.csv raises
    spec.SpecError."""
    out: dict[str, CellSpec] = {}
    with open(path, newline="") as fh:
        for row in csv.DictReader(fh):
            name = row["cell"]
            c = CellSpec(name, row["kind"], tuple(row["pins"].split()), _stated(name, "swing_min_v"),
                         _f(row["iss_a"]), float(row["vdd_v"]), row["description"],
                         (row.get("directions") or "").strip(), _stated(name, "vdd_min_v"))
            if c.name in out:
                raise ValueError(f"{path}: duplicate cell {c.name}")
            out[c.name] = c
    stray = sorted(set(spec_load().get("cells", {})) - set(out))
    if stray and Path(path) == CELLS_CSV:
        raise SpecError(f"spec/crtail.toml states limits of {', '.join(stray)}: no such cell in {path.name}")
    return out


@lru_cache(maxsize=None)
def load_devices(path: Path = DEVICES_CSV) -> dict[str, list[Device]]:
    cells = load_cells()
    out: dict[str, list[Device]] = {c: [] for c in cells}
    with open(path, newline="") as fh:
        for n, row in enumerate(csv.DictReader(fh), start=2):
            d = Device(row["cell"], row["device"], row["model"], row["d"], row["g"], row["s"], row["b"],
                       float(row["w"]), float(row["l"]), int(row["nf"]), int(row["m"]))
            if d.cell not in cells:
                raise ValueError(f"{path}:{n}: device {d.name} of unknown cell {d.cell}")
            if d.model not in MODELS:
                raise ValueError(f"{path}:{n}: unknown model {d.model}")
            if any(t != t.strip() or not t for t in (d.d, d.g, d.s, d.b)):
                raise ValueError(f"{path}:{n}: empty terminal")
            out[d.cell].append(d)
    return out


def cell(name: str) -> CellSpec:
    cells = load_cells()
    if name not in cells:
        raise UnknownCell(name)
    return cells[name]


def selected(names: list[str]) -> list[str]:
    """The cells named (all of sizer/cells.csv, sorted, if none); raises UnknownCell on an unknown name."""
    known = load_cells()
    for n in names:
        if n not in known:
            raise UnknownCell(n)
    return list(names) or sorted(known)


def pin_table(name: str) -> dict[str, Pin]:
    """{pin: Pin} in the cell's pin order (cells.csv `pins`), directions from its `directions` column.

    Raises ValueError for a `directions` entry that is malformed, names no pin of the cell, gives a
    direction other than output / inout, or gives one to VPWR / VGND."""
    spec = cell(name)
    driven: dict[str, str] = {}
    for item in spec.directions.split():
        pin, sep, d = item.partition(":")
        if not sep or d not in DRIVEN:
            raise ValueError(f"{CELLS_CSV.name}: {name}: directions entry {item!r} is not PIN:output or PIN:inout")
        if pin not in spec.pins:
            raise ValueError(f"{CELLS_CSV.name}: {name}: directions names {pin!r}, not a pin of the cell")
        if pin in SUPPLIES:
            raise ValueError(f"{CELLS_CSV.name}: {name}: {pin} is a supply (always inout)")
        if pin in driven:
            raise ValueError(f"{CELLS_CSV.name}: {name}: {pin} given twice in directions")
        driven[pin] = d
    out = {}
    for p in spec.pins:
        if p in SUPPLIES:
            out[p] = Pin(p, "inout", SUPPLIES[p])
        else:
            out[p] = Pin(p, driven.get(p, "input"), "analog" if p in BIASES else "signal")
    return out


def devices(name: str) -> list[Device]:
    cell(name)
    return load_devices()[name]


def device(cell_name: str, dev: str) -> Device:
    for d in devices(cell_name):
        if d.name == dev:
            return d
    raise KeyError(f"{cell_name}: no device {dev!r} in {DEVICES_CSV.name}")
