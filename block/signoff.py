"""`make block` / `python -m block`: the routed block and its sign-off, everything under one folder.

Steps (progress line each): cell GDS + CDL written fresh from cells/ and netlist/ (so a regenerated
library is picked up), block Verilog and floorplan (block/netlist.py), OpenROAD (block/flow.tcl:
floorplan, PDN with the double-height-rows fix, placement, hd taps, routing, fill, check_power_grid,
extraction), the VPWR/VGND overlap check (block/pgcheck.py), merged GDS (block/merge.py), Magic
drc(full), the kit's KLayout deck (feol, beol, offgrid), Magic extraction + netgen LVS against the
powered Verilog as SPICE (block/spice.py), OpenSTA at tt and ss, each corner on its own SPEF
(block/sta.tcl), PNG, report.json and report.md.

Every limit, SDC value, derate and RC rules file comes from spec/crtail.toml: [block] (the sign-off
limits), [timing.sdc.block] (the SDC block/sta.tcl applies), [timing.derate.<corner>] (cell-delay
derates), [timing.rc] (tt timed on the extraction with the kit's nominal RC rules, block_tt.spef;
ss on the maximum-RC rules, block_ss.spef).

The run writes into a staging folder beside OUT and moves it to OUT at the end (also when a
sign-off figure fails: the report says which); a tool error or bad input removes the staging
folder and exits 2 with one line. Exit 0: every sign-off figure passes; 1: one fails.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from block import abut
from block import netlist as bn
from spec import value as spec_value

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
TOOLS = ("openroad", "sta", "magic", "netgen", "klayout")
CORNERS = ("tt", "ss")
SDC_ENV = {"PERIOD_NS": "period_ns", "CLOCK_TRANSITION_NS": "clock_transition_ns", "INPUT_DELAY_NS": "input_delay_ns",
           "OUTPUT_DELAY_NS": "output_delay_ns", "INPUT_TRANSITION_NS": "input_transition_ns", "LOAD_FF": "load_ff"}


class Stop(RuntimeError):
    """Bad input or a tool that could not run: one line, exit 2."""


def log(t0: float, msg: str) -> None:
    print(f"[{time.time() - t0:7.1f} s] {msg}", flush=True)


def kit() -> dict:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Stop("PDK_ROOT is not set (the kit is $PDK_ROOT/sky130A)")
    k = Path(root) / "sky130A"
    hd = k / "libs.ref" / "sky130_fd_sc_hd"
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    plat = Path(flow) / "platforms" / "sky130hd"
    paths = {
        "tech_lef": hd / "techlef" / "sky130_fd_sc_hd__nom.tlef",
        "hd_lef": hd / "lef" / "sky130_fd_sc_hd.lef",
        "hd_gds": hd / "gds" / "sky130_fd_sc_hd.gds",
        "hd_cdl": hd / "cdl" / "sky130_fd_sc_hd.cdl",
        "hd_spice": hd / "spice" / "sky130_fd_sc_hd.spice",
        "hd_lib": hd / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib",
        "platform": plat,
        **{f"rcx_{c}": p for c, p in rc_rules(Path(root)).items()},
        "lyt": plat / "sky130hd.lyt",
        "lyp": plat / "sky130hd.lyp",
        "make_tracks": plat / "make_tracks.tcl",
        "crtail_lef": ROOT / "lib" / "crtail.lef",
        "crtail_lib_tt": ROOT / "lib" / "crtail__tt_025C_0v50.lib",
        "crtail_lib_ss": ROOT / "lib" / "crtail__ss_025C_0v50.lib",
    }
    for name, p in paths.items():
        if not p.exists():
            raise Stop(f"missing {name}: {p} (set PDK_ROOT / FLOW_HOME, or run `make` for lib/)")
    for t in TOOLS:
        if shutil.which(t) is None:
            raise Stop(f"required tool '{t}' not found on PATH")
    return paths


def rc_rules(pdk_root: Path) -> dict[str, Path]:
    """{corner: the kit's OpenRCX rules file its block extraction uses} (spec [timing.rc] block_<corner>)."""
    d = Path(pdk_root) / spec_value("timing.rc.kit_rules_dir")
    return {c: d / spec_value(f"timing.rc.block_{c}") for c in CORNERS}


def spef_path(stage: Path, corner: str) -> Path:
    """The corner's own extraction (block/flow.tcl writes block_<corner>.spef from RCX_RULES_<corner>)."""
    return stage / f"block_{corner}.spef"


def spef_total_cap_pf(path: Path) -> float:
    """Sum of the *D_NET total capacitances of a SPEF, in pF (its *C_UNIT)."""
    text = Path(path).read_text()
    m = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF)\b", text, re.M)
    if not m:
        raise Stop(f"{path}: no *C_UNIT line")
    scale = float(m.group(1)) * (1e-3 if m.group(2) == "FF" else 1.0)
    return sum(float(v) for v in re.findall(r"^\*D_NET\s+\S+\s+([\d.eE+-]+)", text, re.M)) * scale


def threads() -> int:
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def run(cmd: list[str], cwd: Path, logname: str, t0: float, env: dict | None = None,
        echo: re.Pattern | None = None) -> str:
    """Run a tool, its output to cwd/logname; lines matching `echo` printed as progress. No wall-clock
    limit: the OpenROAD flow is bounded by counts (global_route -congestion_iterations; detailed_route's
    end iteration, --drt-end-iter or else the router's own default of 64)."""
    logf = cwd / logname
    out = []
    with open(logf, "w") as fh:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, text=True, errors="replace")
        for line in p.stdout:
            fh.write(line)
            out.append(line)
            if echo and echo.search(line):
                log(t0, "  " + line.rstrip())
        p.wait()
    if p.returncode != 0:
        tail = "".join(out[-5:]).strip().splitlines()
        raise Stop(f"{Path(cmd[0]).name} exited with status {p.returncode}: "
                   f"{tail[-1] if tail else ''} (log: {logf})")
    return "".join(out)


OR_ECHO = re.compile(r"^@@|\[ERROR|DRT-0195|Complete \d+ (unique inst|groups)|Start (pin access|detail routing)|"
                     r"Number of violations|Total wire length =")


def openroad_env(stage: Path, paths: dict, fp: dict, rows_fix: bool, stop_after: str,
                 drt_end_iter: int | None) -> dict:
    """The environment block/flow.tcl runs in (RC_CORNERS and RCX_RULES_<corner>: one extraction each)."""
    env = dict(os.environ,
               PLATFORM_DIR=str(paths["platform"]), TECH_LEF=str(paths["tech_lef"]), HD_LEF=str(paths["hd_lef"]),
               CRTAIL_LEF=str(paths["crtail_lef"]), NETLIST=str(stage / "block.v"), TOP=bn.TOP,
               DIE=" ".join(f"{v:.3f}" for v in fp["die"]), CORE=" ".join(f"{v:.3f}" for v in fp["core"]),
               THREADS=str(threads()), OUT=str(stage), ROWS_FIX="1" if rows_fix else "0", STOP_AFTER=stop_after,
               RC_CORNERS=" ".join(CORNERS), **{f"RCX_RULES_{c}": str(paths[f"rcx_{c}"]) for c in CORNERS})
    if drt_end_iter is not None:
        env["DRT_END_ITER"] = str(drt_end_iter)
    return env


def openroad_flow(stage: Path, paths: dict, fp: dict, rows_fix: bool, stop_after: str, t0: float,
                  drt_end_iter: int | None) -> dict:
    env = openroad_env(stage, paths, fp, rows_fix, stop_after, drt_end_iter)
    out = run(["openroad", "-exit", "-no_init", str(HERE / "flow.tcl")], stage, "openroad.log", t0, env, OR_ECHO)
    errs = [l for l in out.splitlines() if l.startswith("@@ERROR")]
    if errs:
        raise Stop(errs[0][2:])
    steps = {m.group(1): float(m.group(2)) for m in re.finditer(r"^@@STEP (\S+) ([\d.]+)", out, re.M)}
    metrics = {m.group(1): m.group(2).strip() for m in re.finditer(r"^@@METRIC (\S+) (.*)$", out, re.M)}
    wl = re.findall(r"Total wire length = ([\d.]+) um", out)
    viol = re.findall(r"Number of violations = (\d+)", out)
    return {"steps_s": steps, "metrics": metrics, "wirelength_um": float(wl[-1]) if wl else None,
            "drt_violations_log": int(viol[-1]) if viol else None, "log": out}


def limit(key: str) -> float:
    """A sign-off limit of the block (spec/crtail.toml [block])."""
    return spec_value(f"block.{key}")


def drt_violations(rpt: Path) -> int:
    """Violations in detailed_route's -output_drc report (one 'violation type:' line each)."""
    if not rpt.is_file():
        raise Stop(f"detailed_route wrote no violation report {rpt}")
    return sum(1 for l in rpt.read_text().splitlines() if l.lstrip().lower().startswith("violation type"))


def pg_check(stage: Path, t0: float) -> dict:
    p = subprocess.run(["openroad", "-python", "-exit", str(HERE / "pgcheck.py"), str(stage / "block.odb"),
                        str(stage / "pgcheck.json")], cwd=stage, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (stage / "pgcheck.log").write_text(p.stdout + p.stderr)
    if p.returncode not in (0, 1) or not (stage / "pgcheck.json").is_file():
        raise Stop(f"pgcheck.py failed (status {p.returncode}, log: {stage / 'pgcheck.log'})")
    return json.loads((stage / "pgcheck.json").read_text())


def inst_figures(stage: Path) -> dict:
    """Cell counts and areas from the final DEF (COMPONENTS) and the LEF sizes."""
    text = (stage / "block.def").read_text()
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)\s+\+\s+(?:PLACED|FIXED|FIRM)", text, re.M)
    return {"components": comps}


def sta_env(stage: Path, paths: dict, mode: str, corner: str, period: float | None = None) -> dict:
    """The environment block/sta.tcl runs in at `corner`: the corner's Liberty and SPEF, the SDC values
    of spec [timing.sdc.block] (period: --period-ns, default the spec's) and the corner's derates."""
    sdc = {k: spec_value(f"timing.sdc.block.{v}") for k, v in SDC_ENV.items()}
    if period is not None:
        sdc["PERIOD_NS"] = period
    return dict(os.environ, CRTAIL_LIB=str(paths[f"crtail_lib_{corner}"]), HD_LIB=str(paths["hd_lib"]),
                NETLIST=str(stage / "block.v"), TOP=bn.TOP, SPEF=str(spef_path(stage, corner)), HD_MODE=mode,
                DERATE_EARLY=str(spec_value(f"timing.derate.{corner}.cell_early_factor")),
                DERATE_LATE=str(spec_value(f"timing.derate.{corner}.cell_late_factor")),
                **{k: f"{float(v):g}" for k, v in sdc.items()})


def drv_pins(out: str) -> dict[str, list[str]]:
    """{"max_slew": [pin], "max_capacitance": [pin]}: the violators report_check_types lists
    (between block/sta.tcl's @@DRV_BEGIN and @@DRV_END)."""
    body = out.split("@@DRV_BEGIN", 1)[-1].split("@@DRV_END", 1)[0]
    slew, _, cap = body.partition("\nmax capacitance")
    pat = re.compile(r"^(\S+)\s+[-\d.]+\s+[-\d.]+\s+-[\d.]+ \(VIOLATED\)", re.M)
    return {"max_slew": pat.findall(slew), "max_capacitance": pat.findall(cap)}


def drv_summary(by: dict[str, list[str]]) -> str:
    """'<max_slew count> / <max_capacitance count> [pins]' of a {check: [pin]} map (drv_pins)."""
    return f"{len(by['max_slew'])} / {len(by['max_capacitance'])} {sorted(set(by['max_slew']) | set(by['max_capacitance']))}"


def crtail_pins(pins: list[str], crtail_insts: set[str]) -> list[str]:
    """The pins (inst/pin) of crtail instances among `pins` (ports and the kit's hd cells left out)."""
    return sorted({p for p in pins if "/" in p and p.rsplit("/", 1)[0] in crtail_insts})


def sta(stage: Path, paths: dict, mode: str, corner: str, period: float, t0: float) -> dict:
    env = sta_env(stage, paths, mode, corner, period)
    out = run(["sta", "-no_init", "-exit", str(HERE / "sta.tcl")], stage, f"sta_{corner}_{mode}.log", t0, env)
    def num(tag):
        m = re.search(rf"^@@{tag} (\S+)", out, re.M)
        return float(m.group(1)) if m and m.group(1) not in ("INF", "-INF") else None
    if re.search(r"^Error|^\[ERROR|Warning: .*not found", out, re.M):
        bad = re.search(r"^(Error.*|\[ERROR.*|Warning: .*not found.*)$", out, re.M).group(1)
        raise Stop(f"sta: {bad} (log: {stage / f'sta_{corner}_{mode}.log'})")
    borrow = re.findall(r"actual time borrow\s+([\d.]+)", out)
    return {"wns_ns": num("WNS"), "tns_ns": num("TNS"), "hold_wns_ns": num("WNS_MIN"),
            "latch_borrow_ns": max((float(b) for b in borrow), default=0.0), "drv_pins": drv_pins(out),
            "spef": Path(env["SPEF"]).name, "derate_early": float(env["DERATE_EARLY"]),
            "derate_late": float(env["DERATE_LATE"]),
            "disabled": re.findall(r"^@@DISABLED (\S+)", out, re.M),
            "spef_warnings": len(re.findall(r"SPEF", out))}


PNG_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, int(w), int(h))
"""


def png(stage: Path, gds: Path, lyp: Path, out: Path) -> int:
    script = stage / "png.py"
    script.write_text(PNG_SCRIPT)
    for w in (1400, 1100, 800, 600):
        h = int(w * 0.55)
        subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"lyp={lyp}", "-rd", f"png={out}",
                        "-rd", f"w={w}", "-rd", f"h={h}", "-r", str(script)], cwd=stage,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if out.is_file() and out.stat().st_size < 200_000:
            return out.stat().st_size
    raise Stop(f"klayout wrote no PNG under 200 KB ({out})")


def parser() -> argparse.ArgumentParser:
    """python -m block's options (--period-ns: the SDC period block/sta.tcl applies)."""
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "block")
    ap.add_argument("--utilisation", type=float, default=0.5)
    ap.add_argument("--period-ns", type=float, default=float(spec_value("timing.sdc.block.period_ns")),
                    help="clock ck's period (default: spec/crtail.toml timing.sdc.block.period_ns)")
    ap.add_argument("--no-rows-fix", action="store_true",
                    help="damage run: pdngen with the crs_dh rows in place (the pgcheck must fail)")
    ap.add_argument("--stop-after", choices=("place", "route"), default="route",
                    help="place: floorplan, PDN, placement and taps, then the overlap check only")
    ap.add_argument("--drt-end-iter", type=int, default=None)
    ap.add_argument("--report", action="store_true",
                    help="also copy report.md and block.png to reports/block.md, reports/block.png (committed)")
    return ap


def main(argv: list[str] | None = None) -> int:
    a = parser().parse_args(argv)
    t0 = time.time()
    try:
        return _main(a, t0)
    except (Stop, bn.BlockError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def _main(a, t0: float) -> int:
    from block import merge, spice

    if a.period_ns <= 0:
        raise Stop(f"--period-ns must be positive, got {a.period_ns}")
    if not 0.05 <= a.utilisation <= 0.9:
        raise Stop(f"--utilisation must be within 0.05 .. 0.9, got {a.utilisation}")
    if a.drt_end_iter is not None and a.drt_end_iter < 1:
        raise Stop(f"--drt-end-iter must be at least 1, got {a.drt_end_iter}")
    paths = kit()
    out = a.out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    stage = out.parent / f".{out.name}.staging.{os.getpid()}"
    if stage.exists():
        shutil.rmtree(stage)
    stage.mkdir()
    ok = False
    try:
        res = _flow(a, t0, paths, stage, merge, spice)
        ok = True
    finally:
        if not ok:  # no half-written OUT: the staging folder becomes OUT.failed (logs to read)
            failed = out.parent / f"{out.name}.failed"
            shutil.rmtree(failed, ignore_errors=True)
            os.replace(stage, failed)
            print(f"error: logs of the failed run in {failed}", file=sys.stderr)
    shutil.rmtree(out.parent / f"{out.name}.failed", ignore_errors=True)
    old = out.parent / f".{out.name}.old.{os.getpid()}"
    if out.exists():
        os.replace(out, old)
    os.replace(stage, out)
    shutil.rmtree(old, ignore_errors=True)
    log(t0, f"{'PASS' if res['passed'] else 'FAIL'}: {out / 'report.md'}")
    if a.report:
        rep_dir = ROOT / "reports"
        for src, dst in ((out / "report.md", rep_dir / "block.md"), (out / "block.png", rep_dir / "block.png")):
            if src.exists():
                tmp = dst.with_suffix(dst.suffix + ".tmp")
                shutil.copyfile(src, tmp)
                os.replace(tmp, dst)
        log(t0, f"wrote {rep_dir / 'block.md'}")
    return 0 if res["passed"] else 1


def _flow(a, t0, paths, stage, merge, spice) -> dict:
    import cells as cellmod
    from layout.gds import write_gds
    from netlist.cdl import write_cdl
    from verify.klayout_drc import klayout_drc
    from verify.magic import magic_drc, magic_extract
    from verify.netgen import lvs as netgen_lvs

    times: dict[str, float] = {}

    def mark(name, t):
        times[name] = round(time.time() - t, 1)

    t = time.time()
    ins = bn.build()
    leaf = sorted({i.cell for i in ins if i.crtail})
    celldir = stage / "cells"
    for c in leaf:
        write_gds(cellmod.builder(c), celldir / f"{c}.gds")
        write_cdl(c, celldir)
    bn.write_verilog(ins, stage / "block.v")
    sizes = bn.lef_sizes(paths["crtail_lef"], paths["hd_lef"])
    fp = bn.floorplan(ins, sizes, a.utilisation)
    mark("netlist", t)
    log(t0, f"netlist: {len(ins)} instances ({len(leaf)} crtail cells), {bn.tail_total(ins):.1f} tail units, "
            f"{sum(i.cell == 'crs_bias' for i in ins)} crs_bias; core {fp['core']} um, {fp['dh_rows']} crs_dh rows")

    t = time.time()
    log(t0, f"OpenROAD ({threads()} threads, rows fix {'off' if a.no_rows_fix else 'on'}, until {a.stop_after}) ...")
    orr = openroad_flow(stage, paths, fp, not a.no_rows_fix, a.stop_after, t0, a.drt_end_iter)
    mark("openroad", t)
    t = time.time()
    pg = pg_check(stage, t0)
    mark("pgcheck", t)
    log(t0, f"VPWR/VGND overlaps: {pg['pg_overlaps']}")
    rep = {"top": bn.TOP, "rows_fix": not a.no_rows_fix, "stop_after": a.stop_after, "threads": threads(),
           "floorplan": fp, "pg_overlaps": pg["pg_overlaps"], "pg_first": pg["first"][:5],
           "openroad_steps_s": orr["steps_s"], "openroad_metrics": orr["metrics"]}
    comps = inst_figures(stage)["components"]
    rep["instances"] = len(comps)
    rep["by_master"] = {}
    for _, m in comps:
        rep["by_master"][m] = rep["by_master"].get(m, 0) + 1
    phys = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd)")
    logic_area = sum(sizes[m][0] * sizes[m][1] for _, m in comps if not phys.match(m))
    rep["cell_area_um2"] = round(logic_area, 1)
    rep["core_area_um2"] = fp["core_area_um2"]
    rep["die_area_um2"] = round((fp["die"][2] - fp["die"][0]) * (fp["die"][3] - fp["die"][1]), 1)
    rep["utilisation"] = round(logic_area / fp["core_area_um2"], 4)
    checks = {"pg_overlaps": pg["pg_overlaps"] <= limit("pg_overlaps_max")}
    if a.stop_after == "place":
        rep["times_s"] = times
        rep["passed"] = all(checks.values())
        rep["checks"] = checks
        _write_reports(stage, rep)
        return rep

    rep["drt_violations"] = drt_violations(stage / "drt.rpt")
    if rep["drt_violations"]:
        dp = subprocess.run(["openroad", "-python", "-exit", str(HERE / "drcpins.py"), str(stage / "block.odb"),
                             str(stage / "drt.rpt"), str(stage / "drt_pins.json")], cwd=stage, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
        (stage / "drcpins.log").write_text(dp.stdout + dp.stderr)
        if dp.returncode != 0 or not (stage / "drt_pins.json").is_file():
            raise Stop(f"drcpins.py failed (status {dp.returncode})")
        rep["drt_violation_pins"] = [
            {k: v for k, v in d.items() if k in ("type", "layer", "bbox_um", "pin", "master", "orient", "distance_um")}
            for d in json.loads((stage / "drt_pins.json").read_text())]
    rep["drt_violations_log"] = orr["drt_violations_log"]
    rep["wirelength_um"] = orr["wirelength_um"]
    rep["route_time_s"] = round(orr["steps_s"].get("global_route", 0) + orr["steps_s"].get("detailed_route", 0), 1)
    cpg = {n: orr["metrics"].get(f"check_power_grid_{n}", "not run") for n in ("VPWR", "VGND")}
    rep["check_power_grid"] = "pass" if all(v == "pass" for v in cpg.values()) else \
        "; ".join(f"{n}: {v}" for n, v in cpg.items() if v != "pass")
    checks["drt_violations"] = rep["drt_violations"] <= limit("drt_violations_max")
    checks["check_power_grid"] = rep["check_power_grid"] == "pass"

    t = time.time()
    ma = subprocess.run(["openroad", "-python", "-exit", str(HERE / "minarea.py"), str(stage / "block.odb"),
                         str(stage / "minarea.json")], cwd=stage, capture_output=True, text=True,
                        stdin=subprocess.DEVNULL)
    (stage / "minarea.log").write_text(ma.stdout + ma.stderr)
    if ma.returncode != 0 or not (stage / "minarea.json").is_file():
        raise Stop(f"minarea.py failed (status {ma.returncode}, log: {stage / 'minarea.log'})")
    mina = json.loads((stage / "minarea.json").read_text())
    rep["min_area_patches"] = len(mina["patches"])
    rep["min_area_unplaced"] = len(mina["unplaced"])
    mark("minarea", t)
    log(t0, f"minimum-area pieces left by the router: {mina['small_pieces']} "
            f"({len(mina['patches'])} patched, {len(mina['unplaced'])} without room)")
    t = time.time()
    gds = stage / f"{bn.TOP}.gds"
    lefs = [paths["tech_lef"], paths["hd_lef"], paths["crtail_lef"]]
    try:
        rep["merge"] = merge.merge(stage / "block.def", lefs, [paths["hd_gds"]] + sorted(celldir.glob("*.gds")),
                                   bn.TOP, gds, paths["lyt"], mina["patches"])
    except merge.MergeError as e:
        raise Stop(f"merge: {e}") from None
    mark("merge", t)
    log(t0, f"merged GDS: {gds.name} ({rep['merge']['cells']} cells)")

    results = {}

    def job(name, fn):
        tt = time.time()
        try:
            results[name] = fn()
        except Exception as e:  # noqa: BLE001 - reported as a tool error below
            results[name] = e
        times[name] = round(time.time() - tt, 1)
        log(t0, f"{name} done ({times[name]} s)")

    log(t0, "Magic drc(full), KLayout deck, Magic extraction (in parallel) ...")
    jobs = [threading.Thread(target=job, args=("drc_magic", lambda: magic_drc(gds, bn.TOP, stage / "drc_magic"))),
            threading.Thread(target=job, args=("drc_klayout", lambda: klayout_drc(gds, bn.TOP, stage / "drc_klayout",
                                                                                     threads=threads()))),
            threading.Thread(target=job, args=("extract", lambda: magic_extract(gds, bn.TOP, stage / "lvs",
                                                                                 "lvs")))]
    for j in jobs:
        j.start()
    for j in jobs:
        j.join()
    for k, v in results.items():
        if isinstance(v, Exception):
            raise Stop(f"{k}: {v}")
    dm, dk = results["drc_magic"], results["drc_klayout"]
    rep["drc_magic"] = dm.count
    rep["drc_magic_rules"] = dict(dm.errors)
    rep["drc_klayout"] = dk.count
    rep["drc_klayout_rules"] = dict(dk.errors)
    checks["drc_magic"] = dm.count <= limit("drc_magic_errors_max")
    checks["drc_klayout"] = dk.count <= limit("drc_klayout_errors_max")

    t = time.time()
    sizes = bn.lef_sizes(paths["crtail_lef"], paths["hd_lef"])
    logic_pins = {i.name: i.pins for i in ins if i.crtail and not bn.physical(i.cell)}
    phys = {c for c in sizes if c.startswith("crs_") and bn.physical(c)}
    dtext = (stage / "block.def").read_text()
    abutted = abut.bias_nets(dtext, abut.def_units(dtext), {m: w for m, (w, _) in sizes.items()}, phys, logic_pins)
    text, top, fig = spice.schematic(stage / "block_pwr.v", celldir, paths["hd_cdl"], paths["hd_spice"], abutted)
    sch = stage / f"{bn.TOP}_sch.spice"
    sch.write_text(text)
    lv = netgen_lvs(results["extract"], bn.TOP, sch, top, stage / "lvs")
    mark("lvs", t)
    rep["lvs"] = "match" if lv.passed else f"fail: {lv.final_result}; causes {', '.join(lv.causes) or '-'}"
    rep["lvs_schematic"] = fig
    checks["lvs"] = lv.passed
    log(t0, f"LVS: {rep['lvs']}")

    t = time.time()
    rep["sta"] = {}
    rep["spef_total_cap_pf"] = {c: round(spef_total_cap_pf(spef_path(stage, c)), 6) for c in CORNERS}
    rep["rc_rules"] = {c: paths[f"rcx_{c}"].name for c in CORNERS}
    # the maximum-RC extraction (ss) holds more capacitance than the nominal one (tt): each read its own rules
    checks["rc_corners"] = rep["spef_total_cap_pf"]["ss"] > rep["spef_total_cap_pf"]["tt"]
    log(t0, "SPEF total capacitance: " + ", ".join(f"{c} {rep['spef_total_cap_pf'][c]:.4f} pF ({rep['rc_rules'][c]})"
                                                   for c in CORNERS))
    for corner in CORNERS:
        for mode in ("exclude", "1v8"):
            rep["sta"][f"{corner}_{mode}"] = sta(stage, paths, mode, corner, a.period_ns, t0)
    mark("sta", t)
    rep["period_ns"] = a.period_ns
    rep["wns_ns"] = rep["sta"]["tt_exclude"]["wns_ns"]
    rep["wns_ns_ss"] = rep["sta"]["ss_exclude"]["wns_ns"]
    rep["hd_timing"] = ("wns_ns: crtail at 0.5 V (tt), hd cells' arcs disabled (no 0.5 V Liberty in the kit; "
                        "inv_1 make CMOS control rails, conb_1 is constant); sta.tt_1v8/ss_1v8: hd cells timed "
                        "with tt_025C_1v80, optimistic at 0.5 V")
    checks["wns"] = all(rep[k] is not None and rep[k] >= limit("wns_min_ns") for k in ("wns_ns", "wns_ns_ss"))
    # max_slew / max_capacitance at crtail pins: reported against the spec's limits; a count over them is
    # a figure of reports/unmet.md (tests/test_block.py judges it), not a sign-off failure
    crtail = {i.name for i in ins if i.crtail}
    rep["drv_crtail"] = {c: {k: crtail_pins(v, crtail) for k, v in rep["sta"][f"{c}_exclude"]["drv_pins"].items()}
                         for c in CORNERS}
    rep["drv_crtail_limits"] = {k: limit(f"{k}_violations_max") for k in ("max_slew", "max_capacitance")}
    log(t0, f"STA: WNS {rep['wns_ns']} ns (tt), {rep['wns_ns_ss']} ns (ss), period {a.period_ns} ns")

    t = time.time()
    rep["png_bytes"] = png(stage, gds, paths["lyp"], stage / "block.png")
    mark("png", t)
    rep["times_s"] = times
    rep["checks"] = checks
    rep["passed"] = all(checks.values())
    _write_reports(stage, rep)
    return rep


def _write_reports(stage: Path, rep: dict) -> None:
    (stage / "report.json").write_text(json.dumps(rep, indent=1, default=str))
    (stage / "report.md").write_text(report_md(rep))


def report_md(r: dict) -> str:
    L = [f"# {r['top']}: routed crtail block", ""]
    L.append(f"Sign-off: **{'PASS' if r['passed'] else 'FAIL'}** "
             f"({', '.join(k for k, v in r['checks'].items() if not v) or 'every check passed'})")
    L += ["", "| figure | value |", "|---|---|"]
    fp = r["floorplan"]
    rows = [("instances (with taps and fill)", r["instances"]),
            ("die / core (um)", f"{fp['die'][2]:.2f} x {fp['die'][3]:.2f} / "
                                f"{fp['core'][2] - fp['core'][0]:.2f} x {fp['core'][3] - fp['core'][1]:.2f}"),
            ("cell area (no taps/fill), um2", r["cell_area_um2"]),
            ("utilisation", f"{100 * r['utilisation']:.1f} %"),
            ("VPWR/VGND overlaps (pgcheck)", r["pg_overlaps"])]
    if r.get("stop_after") == "route":
        rows += [("wirelength, um", r["wirelength_um"]),
                 ("route time (global + detailed), s", r["route_time_s"]),
                 ("detailed-route violations", r["drt_violations"]),
                 ("met3/met4 minimum-area patches (block/minarea.py)", r.get("min_area_patches")),
                 ("check_power_grid VPWR, VGND", r["check_power_grid"]),
                 ("Magic drc(full) errors", f"{r['drc_magic']} {r['drc_magic_rules'] or ''}"),
                 ("KLayout deck errors (feol, beol, offgrid)", f"{r['drc_klayout']} {r['drc_klayout_rules'] or ''}"),
                 ("netgen LVS", r["lvs"]),
                 ("RC rules tt / ss (SPEF total capacitance, pF)",
                  " / ".join(f"{r['rc_rules'][c]} ({r['spef_total_cap_pf'][c]:.4f})" for c in ("tt", "ss"))),
                 ("cell-delay derates early / late, tt; ss",
                  "; ".join(f"{r['sta'][c + '_exclude']['derate_early']:g} / {r['sta'][c + '_exclude']['derate_late']:g}"
                            for c in ("tt", "ss"))),
                 (f"WNS at {r['period_ns']:g} ns, tt / ss (hd arcs disabled)", f"{r['wns_ns']} / {r['wns_ns_ss']} ns"),
                 ("WNS tt / ss with hd at 1.8 V Liberty (optimistic)",
                  f"{r['sta']['tt_1v8']['wns_ns']} / {r['sta']['ss_1v8']['wns_ns']} ns"),
                 ("latch time borrowed tt / ss (a slack of 0 at its D)",
                  f"{r['sta']['tt_exclude']['latch_borrow_ns']} / {r['sta']['ss_exclude']['latch_borrow_ns']} ns"),
                 ("hold WNS tt / ss", f"{r['sta']['tt_exclude']['hold_wns_ns']} / {r['sta']['ss_exclude']['hold_wns_ns']} ns"),
                 *[(f"max slew / max capacitance violations {c}, all pins (pins)", drv_summary(r["sta"][c + "_exclude"]["drv_pins"]))
                   for c in ("tt", "ss")],
                 *[(f"max slew / max capacitance violations {c} at crtail pins (limit "
                    f"{r['drv_crtail_limits']['max_slew']:g} / {r['drv_crtail_limits']['max_capacitance']:g})",
                    drv_summary(r["drv_crtail"][c]))
                   for c in ("tt", "ss")]]
    L += [f"| {k} | {v} |" for k, v in rows]
    if r.get("drt_violation_pins"):
        L += ["", "Detailed-route violations, each with the nearest pin of the nets it names (block/drcpins.py):", "",
              "| type | layer | at (um) | nearest pin | master | distance (um) |", "|---|---|---|---|---|---|"]
        L += [f"| {d['type']} | {d['layer']} | {d['bbox_um'][0]:.2f}, {d['bbox_um'][1]:.2f} | {d.get('pin', '-')} | "
              f"{d.get('master', '-')} {d.get('orient', '')} | {d.get('distance_um', '-')} |" for d in r["drt_violation_pins"]]
    L += ["", "Cells: " + ", ".join(f"{m} {n}" for m, n in sorted(r["by_master"].items())), ""]
    L.append("OpenROAD steps (s): " + ", ".join(f"{k} {v}" for k, v in r["openroad_steps_s"].items()))
    L.append("")
    L.append("Sign-off steps (s): " + ", ".join(f"{k} {v}" for k, v in r["times_s"].items()))
    if r.get("hd_timing"):
        L += ["", "Timing of the hd cells: " + r["hd_timing"]]
    if r.get("stop_after") == "route":
        L += ["", "![block](block.png)"]
    return "\n".join(L) + "\n"
