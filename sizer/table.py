"""The sizer's committed tables: sizer/cells.csv (one row a cell) and
sizer/devices.csv (one row a device). The CDL writer reads only these; layout
scripts read device sizes from here and nothing else."""
from __future__ import annotations

import csv
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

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
    swing_v: float | None  # stated single-ended swing (min guaranteed), V
    iss_a: float | None  # tail current, A
    vdd_v: float
    description: str


def _f(x: str) -> float | None:
    x = x.strip()
    return float(x) if x else None


@lru_cache(maxsize=None)
def load_cells(path: Path = CELLS_CSV) -> dict[str, CellSpec]:
    out: dict[str, CellSpec] = {}
    with open(path, newline="") as fh:
        for row in csv.DictReader(fh):
            c = CellSpec(row["cell"], row["kind"], tuple(row["pins"].split()), _f(row["swing_v"]),
                         _f(row["iss_a"]), float(row["vdd_v"]), row["description"])
            if c.name in out:
                raise ValueError(f"{path}: duplicate cell {c.name}")
            out[c.name] = c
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


def devices(name: str) -> list[Device]:
    cell(name)
    return load_devices()[name]


def device(cell_name: str, dev: str) -> Device:
    for d in devices(cell_name):
        if d.name == dev:
            return d
    raise KeyError(f"{cell_name}: no device {dev!r} in {DEVICES_CSV.name}")
