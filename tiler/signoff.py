"""Build and sign off one slice: `make slice TABLE=<file or 16 hex digits> [NAME=<name>]`.

    python -m tiler slice --table tests/cases/slice/present.tbl [--name present] [--build build]

Writes build/slice/<name>/ (replaced whole at the end; a run that stops on an error leaves
nothing there, and bad input stops before anything is written):
  <name>.gds                    the macro (top cell <name>)
  <name>.cdl                    the slice's schematic from the table and the leaf CDLs
  <name>.lef                    macro LEF (pins read from the GDS)
  <name>__tt_025C_0v50.lib, <name>__ss_025C_0v50.lib   timing X -> Y from the extracted macro
  <name>.png                    floorplan and met3/met4 wiring (tiler/picture.py)
  <name>_layout.png             every layer, rendered by KLayout
  report.md, report.json        the sign-off and the measured figures
  work/                         tool runs (DRC, extraction, LVS, ngspice, OpenROAD, OpenSTA)
Checks: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) with zero errors;
netgen LVS of the Magic extraction against the table's CDL ("Circuits match uniquely", no
property errors, pins match); ngspice on the Magic-extracted macro (parasitic C) on its own
crs_bias at tt and ss (tiler/bench.py): all 16 outputs right with at least the stated swing;
the LEF's pins on their GDS shapes; OpenROAD places the LEF on -additional_sites rows;
OpenSTA reads the macro Liberty and times a path through it.
"""
from __future__ import annotations

import fcntl
import json
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from spice import merge_parallel_devices
from tiler import bench, views
from tiler.layout import Damage, build_layout
from tiler.netlist import Slice, build_slice, i_ref_total_a, n_bias, write_cdl
from tiler.picture import macro_png
from tiler.table import check_name, default_name, load_table, table_hex

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss")
RENDER = ROOT / "docs" / "render.py"


def say(msg: str, t0: float) -> None:
    dt = int(time.time() - t0)
    print(f"[{dt // 60:3d}:{dt % 60:02d}] {msg}", flush=True)


def lvs_summary(r) -> str:
    """'match', or netgen's reason in one line."""
    if r.passed:
        return "match"
    why = [r.final_result or "no result"]
    if r.property_errors:
        why.append("property errors")
    if not r.pins_match:
        why.append("pins do not match" + (": " + "; ".join(" ".join(m.split()) for m in r.pin_mismatches[:3])
                                          if r.pin_mismatches else ""))
    return "; ".join(why)


def signoff_slice(s: Slice, out: Path, *, damage: Damage | None = None, corners=CORNERS,
                  checks=("drc", "lvs", "sim", "views"), quiet: bool = False) -> dict:
    """Every check of slice `s` with its files in `out` (an existing, empty staging folder)."""
    from verify import klayout_drc, lvs, magic_drc, magic_extract

    t0 = time.time()
    log = (lambda m: None) if quiet else (lambda m: say(f"{s.name:12s} {m}", t0))
    work = out / "work"
    rep: dict = {"name": s.name, "table": table_hex(s.table), "corners": list(corners)}
    cdl = write_cdl(s, out / f"{s.name}.cdl")
    log("layout: placing and routing")
    lay = build_layout(s, out / f"{s.name}.gds", damage=damage, progress=log)
    gds = lay.gds
    rep.update({"width_um": lay.width, "height_um": lay.height, "area_um2": round(lay.width * lay.height, 2),
                "nets_routed": lay.routed_nets, "wire_um": round(sum(lay.wire_um.values()), 1),
                "layout_s": round(lay.runtime_s, 1), "n_bias": n_bias(s), "i_ref_a": i_ref_total_a(s),
                "cells": {c: sum(i.cell == c for i in s.insts) for c in sorted({i.cell for i in s.insts})},
                "fanout": s.fanout,
                "buffer_area_um2": round(sum(p.width for row in lay.floorplan.rows for p in row
                                             if p.cell == "crs_buf_x1") * lay.height / len(lay.floorplan.rows), 1)})
    log(f"layout: {lay.width:.2f} x {lay.height:.2f} um, {lay.routed_nets} nets, {rep['wire_um']} um of met3/met4")

    def drc_magic():
        r = magic_drc(gds, s.name, work / "drc_magic")
        return {"count": r.count, "errors": r.errors, "runtime_s": r.runtime_s}

    def drc_klayout():
        r = klayout_drc(gds, s.name, work / "drc_klayout")
        return {"count": r.count, "errors": r.errors, "runtime_s": r.runtime_s}

    def extract():
        t = time.time()
        lvs_net = magic_extract(gds, s.name, work / "ext", "lvs+pex")
        pex = lvs_net.with_name(f"{s.name}_pex.spice")
        # the simulated netlist: Magic's parasitic-C netlist with each device's parallel fingers as
        # one m-fold line (spice.merge_parallel_devices: exact; 4x fewer device evaluations)
        text, before, after = merge_parallel_devices(pex.read_text(), swap_sd=True)
        sim_net = pex.with_name(f"{s.name}_sim.spice")
        sim_net.write_text(text)
        rep["sim_netlist"] = {"device_lines_extracted": before, "device_lines_merged": after}
        return lvs_net, sim_net, time.time() - t

    with ThreadPoolExecutor(3) as ex:
        futs = {}
        if "drc" in checks:
            log("drc: Magic drc(full) and the KLayout deck")
            futs["drc_magic"] = ex.submit(drc_magic)
            futs["drc_klayout"] = ex.submit(drc_klayout)
        log("extract: Magic (lvs and parasitic C)")
        fext = ex.submit(extract)
        lvs_net, pex_net, ext_s = fext.result()
        rep["extract_s"] = round(ext_s, 1)
        log(f"extract: done in {ext_s:.0f} s")
        if "lvs" in checks:
            r = lvs(lvs_net, s.name, cdl, s.name, work / "lvs")
            rep["lvs"] = lvs_summary(r)
            rep["lvs_causes"] = list(r.causes)       # verify.netgen.CAUSES: why a failed run failed
            rep["lvs_net_pairs"] = [list(p) for p in r.net_pairs]   # the nets netgen could not match
            rep["lvs_report"] = str(r.report_path)
            log(f"lvs: {rep['lvs']}")
        if "sim" in checks:
            log(f"sim: ngspice on the extracted macro at {', '.join(corners)}")
            sims = bench.run_corners(pex_net, s.name, s.table, work / "sim", i_ref_a=i_ref_total_a(s), corners=corners)
            for c in corners:
                rep[c] = sims[c]
                r = sims[c]
                worst = "-" if r["worst_delay_ns"] is None else f"{r['worst_delay_ns']:.0f} ns"
                log(f"sim {c}: outputs {r['outputs']} (want {rep['table']}), min swing {r['min_swing_v']:.3f} V, "
                    f"supply spread {100 * r['supply_spread']:.2f} %, worst delay {worst}: "
                    f"{'pass' if r['pass'] else 'FAIL'}")
        for k, f in futs.items():
            rep[k + "_detail"] = f.result()
            rep[k] = rep[k + "_detail"]["count"]
            log(f"{k}: {rep[k]} errors")

    if "views" in checks and "sim" in checks:
        views_of(s, out, rep, corners, log, lay.floorplan)
    rep["runtime_s"] = round(time.time() - t0, 1)
    rep["pass"] = verdict(rep, checks)
    return rep


def views_of(s: Slice, out: Path, rep: dict, corners, log, fp) -> None:
    """Macro LEF, Liberty per corner, the OpenROAD and OpenSTA checks, the pictures: <name>.png
    (floorplan and wiring, tiler/picture.py) and <name>_layout.png (every layer, KLayout)."""
    work = out / "work"
    gds = out / f"{s.name}.gds"
    dirs, uses = views.slice_pins(s.ports)
    lef_text = views.macro_lef(gds, s.name, dirs, uses)
    lef = out / f"{s.name}.lef"
    lef.write_text(lef_text)
    bad = views.check_pins_on_shapes(lef_text, gds, s.name)
    rep["lef_pins_on_shapes"] = not bad
    if bad:
        rep["lef_pin_problems"] = bad[:10]
    libs = {}
    for c in corners:
        p = out / views.liberty_file_name(s.name, c)
        p.write_text(views.macro_liberty(s.name, c, rep[c], rep["area_um2"], table=s.table))
        libs[c] = p
    place = views.openroad_place_check(lef, work / "openroad")
    rep["openroad_place"] = bool(place["placed"])
    log(f"views: LEF pins on shapes {rep['lef_pins_on_shapes']}, OpenROAD placement "
        f"{'legal' if rep['openroad_place'] else 'FAILED'}")
    rep["sta"] = {}
    for c in corners:
        st = views.sta_check(libs[c], work / f"sta_{c}")
        if st.get("no_arc"):
            # every output bit constant: the Liberty has no arc, OpenSTA reads it and finds no path
            ok = bool(st["clean"])
        else:
            ok = bool(st["clean"] and st["delay_ns"] and st["delay_ns"] > 0)
        rep["sta"][c] = {"clean": ok, "delay_ns": st["delay_ns"], "liberty_ns": st["liberty_ns"],
                         "from": st["from"], "to": st["to"], "no_arc": bool(st.get("no_arc"))}
        log(f"views: OpenSTA at {c}: " + (f"no X -> Y arc (constant outputs), {'read and linked' if ok else 'FAILED'}"
                                          if st.get("no_arc") else
                                          f"{st['from']} -> {st['to']} {st['delay_ns']} ns through the macro"))
    png = out / f"{s.name}.png"
    macro_png(gds, s.name, fp, png, f"slice {s.name} (table {rep['table']}): floorplan and met3/met4 wiring")
    rep["png"] = png.name
    full = out / f"{s.name}_layout.png"
    try:
        subprocess.run(["klayout", "-zz", "-r", str(RENDER), "-rd", f"gds={gds}", "-rd", f"out={full}",
                        "-rd", "w=1400", "-rd", f"h={int(1400 * rep['height_um'] / rep['width_um']) + 40}"],
                       check=True, capture_output=True)
        rep["png_layout"] = full.name
    except (subprocess.SubprocessError, OSError) as e:
        rep["png_layout"] = None
        rep["png_error"] = str(e)[:200]


def verdict(rep: dict, checks) -> bool:
    ok = True
    if "drc" in checks:
        ok &= rep.get("drc_magic") == 0 and rep.get("drc_klayout") == 0
    if "lvs" in checks:
        ok &= rep.get("lvs") == "match"
    if "sim" in checks:
        ok &= all(rep[c]["pass"] for c in rep["corners"])
    if "views" in checks and "sim" in checks:
        ok &= bool(rep.get("lef_pins_on_shapes") and rep.get("openroad_place")
                   and all(v["clean"] for v in rep.get("sta", {}).values()))
    return bool(ok)


# ------------------------------------------------------------------ report

def write_reports(out: Path, rep: dict) -> None:
    (out / "report.json").write_text(json.dumps(rep, indent=1, default=str) + "\n")
    (out / "report.md").write_text(report_md(rep))


def report_md(rep: dict) -> str:
    n = rep["name"]
    L = [f"# Slice {n}: table {rep['table']}", ""]
    L.append(f"Result: **{'pass' if rep['pass'] else 'FAIL'}** (built and signed off in {rep['runtime_s']:.0f} s).")
    L.append("")
    L.append("| figure | value |")
    L.append("|---|---|")
    L.append(f"| area | {rep['width_um']:.2f} x {rep['height_um']:.2f} um = {rep['area_um2']:.0f} um2 |")
    cells = ", ".join(f"{v} {k}" for k, v in rep["cells"].items())
    L.append(f"| cells | {cells} (+ crs_tapdh between cells, fillers) |")
    L.append(f"| I_REF (into the I_REF pin) | {1e9 * rep['i_ref_a']:.0f} nA ({rep['n_bias']} crs_bias x 300 nA) |")
    for c in rep["corners"]:
        r = rep.get(c)
        if not r:
            continue
        L.append(f"| total supply current, {c} (I_REF included) | {1e6 * r['supply_mean_a']:.3f} uA |")
        L.append(f"| static-current spread over the 16 inputs, {c} | {100 * r['supply_spread']:.3f} % |")
        worst = "none measured" if r["worst_delay_ns"] is None else f"{r['worst_delay_ns']:.1f} ns"
        L.append(f"| worst X -> Y delay, {c} (load {r['load_ff']:g} fF per rail) | {worst} |")
        L.append(f"| outputs, {c} (input 0 first) | {r['outputs']} (table {rep['table']}) |")
        L.append(f"| min swing, {c} | {r['min_swing_v']:.3f} V (stated {r['stated_swing_v']:.2f} V) |")
    L.append(f"| Magic drc(full) / KLayout deck | {rep.get('drc_magic')} / {rep.get('drc_klayout')} errors |")
    L.append(f"| LVS (netgen, Magic extraction vs table CDL) | {rep.get('lvs')} |")
    if "openroad_place" in rep:
        L.append(f"| LEF pins on GDS shapes / OpenROAD placement | {rep['lef_pins_on_shapes']} / "
                 f"{'legal' if rep['openroad_place'] else 'failed'} |")
        for c, v in rep.get("sta", {}).items():
            if v.get("no_arc"):
                L.append(f"| OpenSTA {c} | constant outputs: no X -> Y arc; the Liberty reads and links, no path "
                         f"({'ok' if v['clean'] else 'FAILED'}) |")
            else:
                L.append(f"| OpenSTA {c}: {v['from']} -> {v['to']} | {v['delay_ns']} ns (Liberty {v['liberty_ns']} ns) |")
    L.append(f"| routing | {rep['nets_routed']} nets, {rep['wire_um']:.0f} um of met3/met4 |")
    if "buffer_area_um2" in rep:
        L.append(f"| select and output buffers (crs_buf_x1) | {rep['cells'].get('crs_buf_x1', 0)} cells, "
                 f"{rep['buffer_area_um2']:.0f} um2 ({100 * rep['buffer_area_um2'] / rep['area_um2']:.0f} % of the macro) |")
    fan = rep.get("fanout", {}).get("bits", {})
    if fan:
        L.append("")
        L.append("Select fan-out (from the Liberty: a driver's pin load at most 75 % of its max_capacitance):")
        L.append("")
        L.append("| select | leaf crs_buf_x1 (one per mux, S ~96 fF) | row buffers | upper buffers | c2d drives |")
        L.append("|---|---|---|---|---|")
        for l, f in sorted(fan.items(), key=lambda kv: int(kv[0])):
            L.append(f"| X{l} | {f['leaves']} | {f['row_buffers']} | {f['upper_buffers']} | {f['c2d_loads']} |")
    if rep.get("png"):
        L += ["", f"![{n}: floorplan and wiring]({rep['png']})"]
    if rep.get("png_layout"):
        L += ["", f"Every layer (KLayout): [{rep['png_layout']}]({rep['png_layout']})"]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ entry point

@contextmanager
def slice_lock(build: Path, name: str):
    """One writer (or a reader that must not see it replaced) of build/slice/<name>/ at a time."""
    d = Path(build) / "slice"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f".{name}.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def make_slice(spec: str, name: str | None, build: Path, *, corners=CORNERS) -> tuple[int, Path]:
    """Validate, build into a staging folder, then replace build/slice/<name>/ with it."""
    tbl = load_table(spec)                      # TableError before anything is written
    name = check_name(name or default_name(spec))
    s = build_slice(name, tbl)
    with slice_lock(build, name):
        return build_into(s, Path(build) / "slice" / name, corners)


def build_into(s: Slice, dest: Path, corners) -> tuple[int, Path]:
    name = s.name
    stage = dest.parent / f".{name}.part{os.getpid()}"
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir(parents=True)
    try:
        rep = signoff_slice(s, stage, corners=corners)
        write_reports(stage, rep)
        if dest.exists():
            shutil.rmtree(dest)
        os.replace(stage, dest)
    except BaseException:
        shutil.rmtree(stage, ignore_errors=True)
        raise
    return (0 if rep["pass"] else 1), dest


def ns(v) -> str:
    """A delay in ns, or '-' where none was measured (a constant table's outputs never move)."""
    return "-" if v is None else f"{v:.0f}"


def summary_md(build: Path, names: list[str]) -> str:
    """reports/slice.md: the measured figures of the slices built under build/slice/ (one row each)."""
    L = ["# Substitution slices (tiler/, `make slice`): measured", "",
         "Each row: `make slice TABLE=tests/cases/slice/<name>.tbl`, Magic-extracted macro (parasitic C) on its",
         "own crs_bias cells, only I_REF ideal, 0.5 V, 25 C, 5 fF on every Y rail (tiler/bench.py). Supply:",
         "the macro's VPWR current plus I_REF, static, mean over the 16 inputs; spread: (max - min) / mean",
         "over the 16 inputs; delay: worst X -> Y over every measured transition; sign-off time: the wall",
         "time of the build and every check where the slices were built (in `make test` they share the",
         "machine with the rest of the suite; one slice alone on 2 cores: README, Run times).", "",
         "| slice | table | area (um2) | DRC Magic / KLayout | LVS | supply tt / ss (uA) | spread tt / ss | "
         "min swing tt / ss (V) | worst X->Y tt / ss (ns) | sign-off time (s) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        p = Path(build) / "slice" / n / "report.json"
        if not p.is_file():
            raise FileNotFoundError(f"{p}: build the slice first (make slice TABLE=...)")
        r = json.loads(p.read_text())
        tt, ss = r["tt"], r["ss"]
        L.append(f"| {n} | {r['table']} | {r['area_um2']:.0f} | {r['drc_magic']} / {r['drc_klayout']} | {r['lvs']} | "
                 f"{1e6 * tt['supply_mean_a']:.2f} / {1e6 * ss['supply_mean_a']:.2f} | "
                 f"{100 * tt['supply_spread']:.3f} % / {100 * ss['supply_spread']:.3f} % | "
                 f"{tt['min_swing_v']:.3f} / {ss['min_swing_v']:.3f} | {ns(tt['worst_delay_ns'])} / {ns(ss['worst_delay_ns'])} | "
                 f"{r['runtime_s']:.0f} |")
    r0 = json.loads((Path(build) / "slice" / names[0] / "report.json").read_text())
    cells = ", ".join(f"{v} {k}" for k, v in r0["cells"].items())
    L += ["", f"Every slice: {r0['width_um']:.2f} x {r0['height_um']:.2f} um, {cells}, I_REF "
          f"{1e9 * r0['i_ref_a']:.0f} nA; {r0['nets_routed']} nets on met3/met4. The structure is the same for "
          "every table (tests/test_slice_netlist.py): only the level-0 legs' ties differ."]
    return "\n".join(L) + "\n"


def write_summary(build: Path, names: list[str], out: Path) -> None:
    """reports/slice.md (summary_md) and, beside it, the first slice's picture as slice.png."""
    text = summary_md(build, names)
    png = Path(build) / "slice" / names[0] / f"{names[0]}.png"
    if png.is_file():
        shutil.copyfile(png, out.with_suffix(".png"))
        text += (f"\n![{names[0]}: floorplan (cells by kind, rows by tree node) and met3/met4 wiring]"
                 f"({out.with_suffix('.png').name})\n")
    out.write_text(text)
