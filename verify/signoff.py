"""Sign-off of one cell: build, DRC (Magic, KLayout) in context, LVS, extracted simulation, kit XOR.

signoff_cell(cell, build) runs every check; each writes build/reports/<cell>/<check>.json.
Every cell in parallel, the summary table and the views: `make` / `python -m flow` (flow/make.py).
"""
from __future__ import annotations

import inspect
import json
import os
import shutil
import time
from pathlib import Path

from layout.gds import write_gds
from netlist.cdl import write_cdl
from sizer import table
from spec import value as spec_value
from verify import klayout_drc, lvs, magic_drc, magic_extract
from verify.harness import TAP, build_harnesses
from verify.kit_xor import check_not_kit_copy

CHECKS = ("drc_magic", "drc_klayout", "lvs", "pex_sim", "xor")


def _write(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, default=str))
    os.replace(tmp, path)


def build_cell(cell: str, build: Path) -> tuple[Path, Path]:
    """Write build/gds/<cell>.gds and build/cdl/<cell>.cdl."""
    import cells

    gds = write_gds(cells.builder(cell), build / "gds" / f"{cell}.gds")
    cdl = write_cdl(cell, build / "cdl")
    return gds, cdl


def cell_area(gds: Path, cell: str) -> tuple[float, float]:
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(235, 4)
    bb = db.Region(ly.cell(cell).begin_shapes_rec(li)).bbox()
    return bb.width() * ly.dbu, bb.height() * ly.dbu


def compare_deviceless(ext: Path, cell: str, pins: tuple[str, ...]) -> dict:
    """LVS for a cell with no devices: no device in the extracted netlist, same pin set."""
    from verify.magic import subckt_ports

    ports = subckt_ports(ext, cell)
    body = ext.read_text().splitlines()
    devices = [l for l in body if l[:1] and l[0].upper() in "XMCRDQ"]
    ok = not devices and sorted(ports) == sorted(pins) and len(set(ports)) == len(ports)
    return {"passed": ok, "method": "no devices: extracted pin set vs CDL pin set",
            "extracted_ports": ports, "cdl_pins": list(pins), "extracted_devices": devices}


def _drc(fn, gds: Path, cell: str, tap_gds: Path, work: Path, name: str) -> dict:
    harn = build_harnesses(gds, cell, tap_gds, work / "harness")
    data, ok = {}, True
    for kind, p in harn.items():
        r = fn(p, p.stem, work / f"{name}_{kind}")
        data[kind] = {"count": r.count, "errors": r.errors, "report": r.report_path}
        ok &= r.count == 0
    data["passed"] = ok
    return data


def check_drc_magic(gds: Path, cell: str, tap_gds: Path, work: Path) -> dict:
    """Magic drc(full) on the cell between two taps and in the abutment array: zero errors."""
    return _drc(magic_drc, gds, cell, tap_gds, work, "drc_magic")


def check_drc_klayout(gds: Path, cell: str, tap_gds: Path, work: Path) -> dict:
    """The kit's KLayout deck (feol, beol, offgrid) on the same layouts: zero errors."""
    return _drc(klayout_drc, gds, cell, tap_gds, work, "drc_klayout")


def check_lvs(gds: Path, cell: str, cdl: Path, work: Path) -> dict:
    """Magic-extracted netlist of the lone cell against the sizer's CDL."""
    ext = magic_extract(gds, cell, work / "ext_lvs", "lvs")
    if table.devices(cell):
        r = lvs(ext, cell, cdl, cell, work / "lvs")
        return {"passed": r.passed, "method": "netgen", "match": r.match, "unique": r.unique,
                "property_errors": r.property_errors, "pins_match": r.pins_match,
                "final_result": r.final_result, "report": r.report_path}
    # netgen does not compare a cell without devices ("Not checked"): compare what
    # there is — no device extracted, and every pin a net of its own (a short merges two)
    return compare_deviceless(ext, cell, table.cell(cell).pins)


def _call_bench(fn, cell: str, pex: Path, work: Path, bias_of):
    """A bench function of cells/<cell>/bench.py: fn(cell, pex, work[, bias=LibraryBias])."""
    if "bias" in inspect.signature(fn).parameters:
        return fn(cell, pex, work, bias=bias_of())
    return fn(cell, pex, work)


def check_pex_sim(gds: Path, cell: str, work: Path, bias_of) -> dict:
    """ngspice on the extracted netlist with parasitic C, tt and ss (cells with a bench), on the library's
    bias (bias_of() -> testbench.bias.LibraryBias of the build tree the sign-off runs in)."""
    from verify import pexsim

    if not pexsim.has_bench(cell):
        return {"passed": None, "note": f"{table.cell(cell).kind} cell: no logic to simulate"}
    pex = magic_extract(gds, cell, work / "ext_pex", "pex")
    own = getattr(pexsim.bench(cell), "pex_sim", None)  # a cell that is not a DC-solvable MCML gate
    if own is not None:
        return _call_bench(own, cell, pex, work / "sim", bias_of)
    return pexsim.run(cell, pex, work / "sim", bias_of())


BENCH_FNS = ("delay", "residual", "vmin", "mc")


def _quiet(check: str, event: str, seconds: float = 0.0, passed: bool | None = None) -> None:
    """The default progress callback: says nothing."""


def check_benches(gds: Path, cell: str, work: Path, rep: Path, bias_of, on_check=_quiet) -> dict[str, bool]:
    """The cell's extra extracted benches (cells/<cell>/bench.py: BENCHES), one JSON each, on the library's bias."""
    from verify import mcml_bench as mb
    from verify import pexsim

    if not pexsim.has_bench(cell):
        return {}
    bench = pexsim.bench(cell)
    wanted = getattr(bench, "BENCHES", ())
    if not wanted:
        return {}
    pex = work / "ext_pex" / f"{cell}_pex.spice"
    if not pex.exists():
        pex = magic_extract(gds, cell, work / "ext_pex", "pex")
    runs = {"delay": lambda: mb.delay_energy(cell, pex, work / "b_delay", bias=bias_of()),
            "residual": lambda: mb.off_pair_residual(cell, pex, work / "b_residual", bias=bias_of()),
            "vmin": lambda: mb.min_supply(cell, pex, work / "b_vmin", bias=bias_of()),
            "mc": lambda: mb.monte_carlo(cell, pex, work / "b_mc", samples=spec_value("mc.samples"),
                                         margin_v=spec_value("mc.margin_v"), bias=bias_of())}
    out = {}
    for name in wanted:
        own = getattr(bench, f"bench_{name}", None)  # a cell's own extracted bench: bench_<name>(cell, pex, work[, bias])
        on_check(f"bench {name}", "start")
        ts = time.time()
        if own is not None:
            data = _call_bench(own, cell, pex, work / f"b_{name}", bias_of)
        elif name in runs:
            data = runs[name]()
        else:
            raise ValueError(f"{cell}: unknown bench {name!r} (known: {', '.join(runs)}, or define bench_{name} in cells/{cell}/bench.py)")
        _write(rep / f"bench_{name}.json", data)
        out[f"bench_{name}"] = bool(data["passed"])
        on_check(f"bench {name}", "end", time.time() - ts, out[f"bench_{name}"])
    return out


def _bias_getter(build: Path):
    """bias_of(): verify.library.library_bias(build), made on first use (cells without a bench never build it)."""
    made = []

    def bias_of():
        if not made:
            from verify.library import library_bias

            made.append(library_bias(build))
        return made[0]

    return bias_of


def signoff_cell(cell: str, build: Path, on_check=_quiet) -> dict:
    """Run every check on one cell; return {check: passed} and write the JSON reports.

    on_check(check, "start") before and on_check(check, "end", seconds, passed) after each check
    and bench (flow/ prints them as progress lines)."""
    t0 = time.time()

    def step(check: str, fn, *args):
        on_check(check, "start")
        ts = time.time()
        data = fn(*args)
        ok = data.passed if hasattr(data, "passed") else (data.get("passed") if isinstance(data, dict) else None)
        on_check(check, "end", time.time() - ts, ok)
        return data

    rep = build / "reports" / cell
    if rep.exists():
        shutil.rmtree(rep)  # no stale report may pass for a fresh one
    work = build / "work" / cell
    if work.exists():
        shutil.rmtree(work)
    gds, cdl = build_cell(cell, build)
    if cell != TAP:
        tap_gds = build / "gds" / f"{TAP}.gds"
        if not tap_gds.exists():
            build_cell(TAP, build)
    else:
        tap_gds = gds
    w, h = cell_area(gds, cell)
    _write(rep / "build.json", {"cell": cell, "gds": gds, "cdl": cdl, "width_um": w, "height_um": h,
                                "area_um2": round(w * h, 4), "sites": round(w / 0.46)})
    results: dict[str, bool] = {}
    for check, fn in (("drc_magic", check_drc_magic), ("drc_klayout", check_drc_klayout)):
        data = step(check, fn, gds, cell, tap_gds, work)
        _write(rep / f"{check}.json", data)
        results[check] = data["passed"]
    data = step("lvs", check_lvs, gds, cell, cdl, work)
    _write(rep / "lvs.json", data)
    results["lvs"] = data["passed"]
    bias_of = _bias_getter(build)
    data = step("pex_sim", check_pex_sim, gds, cell, work, bias_of)
    _write(rep / "pex_sim.json", data)
    if data["passed"] is not None:
        results["pex_sim"] = data["passed"]
    x = step("xor", check_not_kit_copy, gds, cell, rep / "xor.json")
    results["xor"] = x.passed
    results.update(check_benches(gds, cell, work, rep, bias_of, on_check))
    _write(rep / "signoff.json", {"cell": cell, "results": results, "runtime_s": round(time.time() - t0, 1)})
    return results
