"""`make study [TABLE=<file or 16 hex digits>] [NAME=<name>]`: build/study/<name>/study.json.

    python -m study [--table tests/cases/slice/present.tbl] [--name present] [--corners tt,ss]
                    [--parts signature,mc,eq26,kit] [--jobs N]

signature: every circuit (study/circuits.py) at every corner, one ngspice session each over the
  256-pair walk (study/bench.py): NED, NSD, mean energy, cycle, TVLA; the crtail slice is built
  (tiler) if build/slice/<name>/ is missing or holds another table.
mc: the crtail slice at tt_mm, MC_SAMPLES (the specification's mc.slice_samples) sessions, session s
  seeded MC_SEED_BASE + s (mc_seeds: fixed, the same on every machine), over the 16-transition
  Gray walk at the tt operating period (256 pairs x 30 samples would take ~8 CPU-hours).
eq26: the delay model of Low-Voltage MOS Current Mode Logic Multiplexer, eq. 26, fitted to the extracted crs_mux2tt_x1 (study/eq26.py).
kit: the same table synthesised by yosys/abc into sky130_fd_sc_hd cells (study/kit.py).

Operating periods (cycle): crtail: CRTAIL_CYCLE (2, the rule's limit) x its worst X -> Y delay at
that corner from the slice's own bench (build/slice/<name>/report.json); the others: CYCLE_S
below, set from their measured worst delays. Every run reports whether worst delay < cycle <=
2 x worst delay held (cycle_rule_ok; WDDL: on the evaluate half).
"""
from __future__ import annotations

import json
import math
import os
import shutil
import time
from pathlib import Path

from spec import value as spec_value
from study import bench, circuits
from study.sequence import pair_walk
from testbench.deck import pmap
from tiler.netlist import build_slice, i_ref_total_a
from tiler.table import check_name, default_name, load_table, table_hex

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss")
CRTAIL_CYCLE = 2.0
# stated operating periods (s) of the CMOS trees, ~2 x their measured worst delay (pre-layout,
# PRESENT): mux2_1 0.5 V 12 us (tt), 1.8 V 0.91 ns (tt); WDDL: each half (precharge, evaluate)
# ~2 x the worst evaluate delay, 0.85 us at tt
CYCLE_S = {("mux2_1_0v50", "tt"): 22e-6, ("mux2_1_0v50", "ss"): 150e-6,
           ("mux2_1_1v80", "tt"): 1.8e-9, ("mux2_1_1v80", "ss"): 2.2e-9,
           ("wddl", "tt"): 3.2e-6, ("wddl", "ss"): 16e-6}
MC_SAMPLES = spec_value("mc.slice_samples")
MC_SEED_BASE = 1000           # sample s of the study's Monte Carlo: ngspice's `.option seed=MC_SEED_BASE + s`
GRAY = (0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8, 0)
KEYS = ("crtail", "mux2_1_0v50", "mux2_1_1v80", "wddl")


def log(msg: str, t0: float) -> None:
    dt = int(time.time() - t0)
    print(f"[{dt // 60:3d}:{dt % 60:02d}] study {msg}", flush=True)


def slice_for(name: str, tbl, build: Path, work: Path, t0: float) -> tuple[dict, Path]:
    """The slice's report and a private copy of its simulation netlist, building the slice (tiler)
    when it is missing or of another table; under the slice's lock, so a concurrent rebuild
    (make test builds the same slice) neither races nor pulls the netlist away mid-run."""
    from tiler.signoff import build_into, slice_lock
    rep_p = build / "slice" / name / "report.json"
    with slice_lock(build, name):
        rep = json.loads(rep_p.read_text()) if rep_p.is_file() else None
        if rep is None or rep.get("table") != table_hex(tbl):
            log(f"building the slice {name} (tiler)", t0)
            build_into(build_slice(name, tbl), build / "slice" / name, ("tt", "ss"))
            rep = json.loads(rep_p.read_text())
        if not rep.get("pass"):
            raise bench.StudyError(f"slice {name} did not pass its sign-off ({rep_p}); the study needs a good slice")
        src = build / "slice" / name / "work" / "ext" / f"{name}_sim.spice"
        dst = work / "crtail" / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
    return rep, dst


def wddl_netlists(work: Path, build: Path = ROOT / "build") -> tuple[Path, Path]:
    """The extracted WDDL cells (parasitic C), from the library's shared, locked extraction."""
    from verify.library import library_netlist
    return library_netlist(circuits.WDDL_AND, build), library_netlist(circuits.WDDL_OR, build)


def build_circuits(name, tbl, build: Path, work: Path, keys, t0) -> tuple[dict, dict]:
    out, rep = {}, None
    if "crtail" in keys:
        rep, sim = slice_for(name, tbl, build, work, t0)
        out["crtail"] = circuits.crtail(sim, name, i_ref_total_a(build_slice(name, tbl)))
    if "mux2_1_0v50" in keys:
        out["mux2_1_0v50"] = circuits.mux2_1_tree(tbl, 0.5, work)
    if "mux2_1_1v80" in keys:
        out["mux2_1_1v80"] = circuits.mux2_1_tree(tbl, 1.8, work)
    if "wddl" in keys:
        a, o = wddl_netlists(work, build)
        out["wddl"] = circuits.wddl_tree(tbl, a, o, work)
    return out, rep


def cycle_of(key: str, corner: str, slice_rep: dict | None) -> float:
    if key == "crtail":
        worst_ns = slice_rep[corner]["worst_delay_ns"]
        return math.ceil(CRTAIL_CYCLE * worst_ns / 10) * 10e-9
    return CYCLE_S[(key, corner)]


def signature(name, tbl, build: Path, work: Path, corners, keys, jobs: int, t0: float) -> dict:
    circ, rep = build_circuits(name, tbl, build, work, keys, t0)
    # the slowest sessions first (WDDL, then crtail), so a pool of workers ends together
    slow = {"wddl": 0, "crtail": 1}
    jobs_list = sorted(((k, c) for k in keys for c in corners), key=lambda kc: slow.get(kc[0], 2))
    log(f"{len(jobs_list)} sessions over the {len(pair_walk()) - 1}-pair walk: "
        + ", ".join(f"{k}/{c}" for k, c in jobs_list), t0)

    def one(kc):
        k, c = kc
        r = bench.run(circ[k], c, tbl, cycle_of(k, c, rep), work)
        log(f"{k} {c}: NED {r['ned']:.4g}, NSD {r['nsd']:.4g}, E {r['e_mean_j']:.4g} J, cycle {r['cycle_s']:.3g} s, "
            f"worst delay {r['worst_delay_s']:.3g} s, TVLA max |t| {r['tvla_max_t']:.3g}, {r['runtime_s']:.0f} s", t0)
        return r

    res = pmap(one, jobs_list, workers=jobs)
    out: dict = {}
    for (k, c), r in zip(jobs_list, res):
        out.setdefault(k, {})[c] = r
    return out


def ratios(sig: dict, corners) -> dict:
    """crtail's NED and NSD over each other circuit's (below 1: crtail lower)."""
    out = {}
    for k in sig:
        if k == "crtail":
            continue
        for c in corners:
            if c in sig.get("crtail", {}) and c in sig[k]:
                out[f"{k}/{c}"] = {f: sig["crtail"][c][f] / sig[k][c][f] for f in ("ned", "nsd")}
    return out


def compact(r: dict) -> dict:
    """study.json's per-circuit entry: the study's five headline figures first (NED, NSD, mean energy, cycle, TVLA t), then the rest."""
    head = {k: r[k] for k in ("ned", "nsd", "e_mean_j", "cycle_s", "tvla_max_t")}
    rest = {k: v for k, v in r.items() if k not in head}
    return head | rest


def mc_seeds(samples: int = MC_SAMPLES) -> list[int]:
    """ngspice's seed of each sample (one session each) of the study's Monte Carlo."""
    return [MC_SEED_BASE + s for s in range(samples)]


def mc(name, tbl, build: Path, work: Path, jobs: int, t0: float, samples: int = MC_SAMPLES) -> dict:
    rep, sim = slice_for(name, tbl, build, work, t0)
    c = circuits.crtail(sim, name, i_ref_total_a(build_slice(name, tbl)))
    cyc = cycle_of("crtail", "tt", rep)
    log(f"mc: {samples} samples at tt_mm over the Gray walk (16 transitions), cycle {cyc:.3g} s", t0)

    seeds = mc_seeds(samples)

    def one(s):
        r = bench.run(c, "tt_mm", tbl, cyc, work / "mc" / f"s{s:02d}", walk=list(GRAY), seed=seeds[s])
        return {"seed": seeds[s], "ned": r["ned"], "nsd": r["nsd"], "outputs_right": r["outputs_right"],
                "e_mean_j": r["e_mean_j"], "i_mean_a": r["i_mean_a"]}

    rs = pmap(one, list(range(samples)), workers=jobs)
    neds = sorted(r["ned"] for r in rs)
    nsds = sorted(r["nsd"] for r in rs)
    means = [r["i_mean_a"] for r in rs]
    return {"samples": rs, "n": len(rs), "walk": list(GRAY), "cycle_s": cyc,
            "ned_median": neds[len(neds) // 2], "ned_worst": neds[-1], "nsd_median": nsds[len(nsds) // 2],
            "nsd_worst": nsds[-1], "all_outputs_right": all(r["outputs_right"] for r in rs),
            "distinct_draws": len({round(m, 15) for m in means})}


def study(spec: str | None, name: str | None, build: Path, *, corners=CORNERS, parts=("signature",),
          keys=KEYS, jobs: int | None = None) -> Path:
    t0 = time.time()
    spec = spec or str(ROOT / "tests" / "cases" / "slice" / "present.tbl")
    tbl = load_table(spec)
    name = check_name(name or default_name(spec))
    jobs = jobs or os.cpu_count() or 2
    out_dir = build / "study" / name
    work = out_dir / "work"
    work.mkdir(parents=True, exist_ok=True)
    path = out_dir / "study.json"
    data = json.loads(path.read_text()) if path.is_file() else {}
    if data.get("table") != table_hex(tbl):
        data = {}
    data.update({"name": name, "table": table_hex(tbl), "walk": pair_walk()})
    if "signature" in parts:
        sig = signature(name, tbl, build, work, corners, keys, jobs, t0)
        for k, v in sig.items():
            data.setdefault(k, {}).update({c: compact(r) for c, r in v.items()})
        data["ratios"] = ratios({k: data[k] for k in KEYS if k in data}, corners)
    if "mc" in parts:
        data["mc"] = mc(name, tbl, build, work, jobs, t0)
    if "eq26" in parts:
        from study import eq26
        log("eq26: fitting the delay model of equation 26", t0)
        data["eq26"] = eq26.run_eq26(work / "eq26")
    if "kit" in parts:
        from study import kit
        log("kit: yosys/abc into sky130_fd_sc_hd", t0)
        rep_p = build / "slice" / name / "report.json"
        data["kit"] = kit.compare(tbl, json.loads(rep_p.read_text()) if rep_p.is_file() else None, work / "kit")
    tmp = path.with_name(f".study.{os.getpid()}.json")
    tmp.write_text(json.dumps(data, indent=1, default=str) + "\n")
    os.replace(tmp, path)
    log(f"wrote {path}", t0)
    return path
