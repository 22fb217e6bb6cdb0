"""The sign-off summary table, made only from build/reports/<cell>/*.json."""
from __future__ import annotations

import json
from pathlib import Path


def load_report(p: Path) -> dict | None:
    """A JSON report, or None if it is missing or unreadable."""
    try:
        return json.loads(p.read_text())
    except (OSError, ValueError):
        return None


def _mark(d: dict | None) -> str:
    if d is None:
        return "missing"
    if d.get("passed") is None:
        return "n/a"
    return "pass" if d["passed"] else "FAIL"


def summary_table(reports: Path, cells: list[str]) -> str:
    head = ["cell", "DRC Magic", "DRC KLayout", "LVS", "extracted sim", "kit XOR", "benches", "area um2"]
    rows = [head]
    for c in cells:
        r = reports / c
        b = load_report(r / "build.json") or {}
        benches = sorted(r.glob("bench_*.json"))
        marks = [_mark(load_report(p)) for p in benches]
        bench = ("FAIL" if "FAIL" in marks or "missing" in marks else "pass " + "/".join(p.stem[6:] for p in benches)) \
            if benches else "n/a"
        rows.append([c] + [_mark(load_report(r / f"{k}.json")) for k in
                           ("drc_magic", "drc_klayout", "lvs", "pex_sim", "xor")] + [bench, str(b.get("area_um2", "?"))])
    w = [max(len(row[i]) for row in rows) for i in range(len(head))]
    lines = ["| " + " | ".join(x.ljust(w[i]) for i, x in enumerate(row)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (n + 2) for n in w) + "|")
    return "\n".join(lines)


def _ns(s: float | None) -> str:
    return "-" if s is None else f"{s * 1e9:.0f}"


def figures(reports: Path, cells: list[str]) -> str:
    """Measured figures per cell (from the same JSON reports), for reports/signoff.md."""
    out = []
    for c in cells:
        r = reports / c
        b = load_report(r / "build.json") or {}
        x = load_report(r / "xor.json") or {}
        out.append(f"- **{c}**: {b.get('width_um', '?'):.2f} x {b.get('height_um', '?'):.2f} um "
                   f"({b.get('sites', '?')} sites), kit XOR comparisons {x.get('comparisons', 0)}, "
                   f"equal to {x.get('equal_to') or 'none'}")
        sim = load_report(r / "pex_sim.json") or {}
        if sim.get("kind") == "wddl":  # transient precharge/evaluate bench (verify/wddl_bench.py)
            for corner, cr in sim["corners"].items():
                x = cr["loads"][f"{sim['loads_f'][0] * 1e15:g}fF"]
                out.append(f"  - extracted, {corner}, VDD {sim['vdd_v']} V, {sim['loads_f'][0] * 1e15:g} fF: function "
                           f"{'pass' if x['passed'] else 'FAIL'}, eval delay <= {x['delay_eval_s']['max'] * 1e9:.0f} ns, "
                           f"charge per cycle {x['q_dyn_cycle_c']['mean'] * 1e15:.2f} fC "
                           f"(spread over data {x['q_dyn_cycle_c']['spread'] * 1e15:.3f} fC), "
                           f"leakage <= {max(cr['leakage_a'].values()) * 1e12:.1f} pA")
            continue
        if sim.get("kind") == "latch":  # verify/latch_bench.py
            for corner, cr in sim["corners"].items():
                dq = max(x for v in cr["delays_s"].values() for x in v if x)
                out.append(f"  - extracted, {corner}, VDD {sim['vdd_v']} V: transparent and hold phases "
                           f"{'pass' if all(c['ok'] for c in cr['checks']) else 'FAIL'}, worst |Q - Q_N| "
                           f"{min(abs(c['vq_diff_v']) for c in cr['checks']):.3f} V (stated {sim['stated_swing_v']} V), "
                           f"D/CK -> Q <= {dq * 1e9:.1f} ns, setup {_ns(cr['setup_time_s'])} ns, "
                           f"hold held {_ns(cr['hold_survives_s'])} ns")
            continue
        if sim.get("kind") == "precharged":  # verify/dmux_bench.py
            for corner, cr in sim["corners"].items():
                out.append(f"  - extracted, {corner}, VDD {sim['vdd_v']} V: precharge to >= {cr['precharge_worst_v']:.3f} V "
                           f"(rails within {cr['precharge_mismatch_worst_v'] * 1e3:.1f} mV), evaluation >= "
                           f"{cr['eval_worst_v']:.3f} V, CK -> Y <= {cr['ck_to_y_s'][1] * 1e9:.1f} ns, charge per cycle "
                           f"{cr['q_cycle_mean_c'] * 1e15:.2f} fC, spread over data {cr['q_cycle_spread_c'] * 1e18:.1f} aC "
                           f"({cr['q_cycle_spread_rel'] * 100:.3f} %)")
            continue
        if sim.get("corners") and "rows" not in next(iter(sim["corners"].values())):
            out += _xcell_figures(sim)  # crs_bias / crs_c2d / crs_d2c report formats
            continue
        for corner, cr in (sim.get("corners") or {}).items():
            rows = cr["rows"]
            i = max(abs(row["i_supply_a"]) for row in rows)
            out.append(f"  - extracted, {corner}, VDD {sim['vdd_v']} V: worst swing {cr['worst_swing_v']:.4f} V "
                       f"(stated {sim['stated_swing_v']} V), VBN {rows[0]['vbn']:.3f} V, VBP {rows[0]['vbp']:.3f} V, "
                       f"cell supply current {i * 1e9:.0f} nA (I_SS ref {sim['iss_a'] * 1e9:.0f} nA)")
    return "\n".join(out)


def _xcell_figures(sim: dict) -> list[str]:
    """One line per corner for the bias cell (DC points) and the interface cells (verify/xbench.py)."""
    out = []
    for corner, cr in sim["corners"].items():
        if "points" in cr:  # crs_bias
            pts = [p for p in cr["points"] if p["input_row"] == 1]
            out.append(f"  - extracted, {corner}, VDD " + ", ".join(
                f"{p['vdd_v']:.2f} V: VBN {p['vbn_v']:.3f}, VBP {p['vbp_v']:.3f}, tail {p['i_tail_min_a'] * 1e9:.0f} nA, "
                f"swing {p['swing_v']:.3f} V" for p in pts) + f" ({sim.get('n_gates')} gates)")
        elif "vdd" in cr:  # crs_c2d / crs_d2c
            for vdd, v in cr["vdd"].items():
                out.append(f"  - extracted, {corner}, VDD {vdd} V: worst margin to the stated limits "
                           f"{v['worst_margin_v']:.3f} V, supply current <= {v['i_static_max_a'] * 1e9:.0f} nA")
    return out


def _corner_figures(sim: dict, corner: str) -> dict | None:
    """Worst swing, static-current spread and mean current of one corner of a pex_sim report
    (the DC row check, xbench's DC at the cell's VDD, the latch and dmux benches)."""
    c = (sim.get("corners") or {}).get(corner)
    if c is None:
        return None
    if "vdd" in c:  # xbench: per supply point
        c = c["vdd"].get(str(sim.get("vdd_v")), next(iter(c["vdd"].values())))
    if "i_supply_spread_rel" not in c:
        return None
    swing = c.get("worst_swing_v")
    if swing is None and c.get("rows") and isinstance(c["rows"][0], dict) and "outputs" in c["rows"][0]:
        diffs = [abs(o["diff_v"]) for r in c["rows"] for o in r["outputs"] if "diff_v" in o]
        swing = min(diffs) if diffs else None
    return {"swing": swing, "spread": c["i_supply_spread_rel"], "bound": c.get("i_supply_spread_max"),
            "i_mean": c.get("i_supply_mean_a")}


def bias_table(reports: Path, cells: list[str]) -> str:
    """Per cell on the library's own bias (extracted crs_bias, I_REF only): worst swing, static-current
    spread over the input states, mean current, at tt and ss; and the Liberty-vs-row current error
    of the cells in the abutted row (build/reports/row)."""
    row_err = {}
    for corner in ("tt", "ss"):
        lib = load_report(reports / "row" / f"liberty_{corner}.json") or {}
        for c in (lib.get("cells") or {}).values():
            if isinstance(c, dict) and "cell" in c and c.get("error") is not None:
                row_err[(c["cell"], corner)] = c["error"]
    head = "| cell | swing tt (V) | swing ss (V) | stated | spread tt | spread ss | bound | I tt (nA) | I ss (nA) | Liberty vs row tt | ss |"
    lines = [head, "|---" * (head.count("|") - 1) + "|"]
    for cell in cells:
        sim = load_report(reports / cell / "pex_sim.json") or {}
        f = {k: _corner_figures(sim, k) for k in ("tt", "ss")}
        if not any(f.values()):
            continue

        def g(k, key, fmt):
            v = (f[k] or {}).get(key)
            return "-" if v is None else fmt(v)
        bound = next((x["bound"] for x in f.values() if x and x.get("bound") is not None), None)
        err = [row_err.get((cell, k)) for k in ("tt", "ss")]
        lines.append(f"| {cell} | {g('tt', 'swing', lambda v: f'{v:.3f}')} | {g('ss', 'swing', lambda v: f'{v:.3f}')} | "
                     f"{sim.get('stated_swing_v', '-') or '-'} | {g('tt', 'spread', lambda v: f'{v * 100:.2f} %')} | "
                     f"{g('ss', 'spread', lambda v: f'{v * 100:.2f} %')} | {'-' if bound is None else f'{bound * 100:.0f} %'} | "
                     f"{g('tt', 'i_mean', lambda v: f'{v * 1e9:.1f}')} | {g('ss', 'i_mean', lambda v: f'{v * 1e9:.1f}')} | "
                     + " | ".join("-" if e is None else f"{e * 100:+.1f} %" for e in err) + " |")
    return "\n".join(lines)


def write_report(reports: Path, cells: list[str], out: Path, runtime_s: float, jobs: int) -> None:
    text = ("# Sign-off report\n\nWritten by `make` (flow/, `python -m flow`) from build/reports/*/*.json.\n\n"
            + summary_table(reports, cells)
            + "\n\n## On the library's own bias\n\nExtracted cell on the extracted crs_bias (only I_REF ideal, "
              "31 more gates on VBN/VBP), 0.5 V, inputs at VDD / VDD - 0.2 V: worst |Y - Y_N| over the input states, "
              "static VPWR current spread (max - min) / mean over the states and its bound, mean current; "
              "Liberty static power / VDD against the abutted row's measurement of that cell (reports/row.md), worst state.\n\n"
            + bias_table(reports, cells)
            + "\n\n## Measured figures\n\n" + figures(reports, cells)
            + f"\n\nSign-off of {len(cells)} cells took {runtime_s:.0f} s with {jobs} parallel jobs.\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
