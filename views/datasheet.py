"""One-page Markdown datasheets (lib/datasheet/<cell>.md) and the mux comparison table
(reports/mux_comparison.md), generated only from the sign-off reports in
build/reports/<cell>/*.json and the kit reference build/reports/kit_mux2_1.json.

    python -m views.datasheet [--reports build/reports]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from sizer import table
from verify.summary import load_report
from views import characterise as ch
from views import timing

ROOT = Path(__file__).resolve().parent.parent
MUXES = ("crs_mux2tt_x1", "crs_mux2tt_x2", "crs_mux2t_x1", "crs_mux2t_x2")


def _ns(s: float | None) -> str:
    return "-" if s is None else f"{s * 1e9:.1f}"


def _write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def worst_delay(delay: dict, corner: str, arc_prefix: str, load_f: float) -> float | None:
    arcs = [a for a in delay["corners"][corner]["arcs"]
            if a["arc"].startswith(arc_prefix) and abs(a["load_f"] - load_f) < 1e-18]
    return max((a["delay_worst_s"] for a in arcs), default=None)


def static_current(delay: dict, corner: str) -> float:
    return max(max(abs(x) for x in a["i_static_a"]) for a in delay["corners"][corner]["arcs"])


def max_event_charge(delay: dict, corner: str) -> float:
    return max(max(abs(q) for q in a["q_event_c"]) for a in delay["corners"][corner]["arcs"])


def function_text(cell: str) -> str:
    import importlib

    try:
        b = importlib.import_module(f"cells.{cell}.bench")
    except ModuleNotFoundError:
        return table.cell(cell).description
    first = (b.__doc__ or "").strip().splitlines()[0]
    # "... set-up (expected outputs: lib/crtail.v): <function>"; a '|' would split the table cell
    return (first.split("): ", 1)[-1] if "): " in first else first.split(": ", 1)[-1]).replace("|", "\\|")


def datasheet(cell: str, reports: Path) -> str:
    spec = table.cell(cell)
    r = reports / cell
    b = load_report(r / "build.json") or {}
    dc = load_report(r / "pex_sim.json") or {}
    dl = load_report(r / "bench_delay.json")
    vm = load_report(r / "bench_vmin.json")
    mc = load_report(r / "bench_mc.json")
    rs = load_report(r / "bench_residual.json")
    so = load_report(r / "signoff.json") or {}
    L = [f"# {cell}", "", f"{spec.description}.", ""]
    L += ["| | |", "|---|---|",
          f"| function | {function_text(cell)} |",
          f"| pins | {' '.join(spec.pins)} |",
          f"| size | {b.get('width_um', 0):.2f} x {b.get('height_um', 0):.2f} um ({b.get('sites', '?')} sites of crs_dh), "
          f"{b.get('area_um2', 0):.1f} um2 |",
          f"| supply | {spec.vdd_v} V |"]
    if spec.kind == "mcml":
        L += [f"| I_SS (reference) | {spec.iss_a * 1e9:.0f} nA |",
              f"| stated swing | >= {spec.swing_v} V differential, every input row, tt and ss (target 0.2 V single-ended) |"]
    L += ["", "## Sign-off", "", "| check | result |", "|---|---|"]
    for k, v in (so.get("results") or {}).items():
        L.append(f"| {k} | {'pass' if v else 'FAIL'} |")
    if dc.get("kind") == "wddl":
        L += wddl_section(dc)
    elif dc.get("kind") == "latch":
        L += latch_section(dc)
    elif dc.get("kind") == "precharged":
        L += precharged_section(dc)
    elif spec.kind in ("interface", "bias"):
        L += interface_sections(spec, dc, dl) + bias_sections(spec, dc)
    elif dc.get("corners"):
        L += ["", "## Extracted DC (all input rows)", "", "| corner | worst swing (V) | VBN (V) | VBP (V) | supply current (nA) |",
              "|---|---|---|---|---|"]
        for c, v in dc["corners"].items():
            i = max(abs(row["i_supply_a"]) for row in v["rows"])
            L.append(f"| {c} | {v['worst_swing_v']:.3f} | {v['rows'][0]['vbn']:.3f} | {v['rows'][0]['vbp']:.3f} | {i * 1e9:.0f} |")
    if dl and spec.kind not in ("interface", "bias"):
        L += ["", f"## Delay and energy (extracted, {dl['input_drive']})", "",
              "| corner | arc | 5 fF (ns) | 50 fF (ns) | static I (nA) | PDP at 5 fF (fJ) | max charge per event (fC) |",
              "|---|---|---|---|---|---|---|"]
        for c in dl["corners"]:
            arcs = sorted({a["arc"] for a in dl["corners"][c]["arcs"]})
            for arc in arcs:
                d5, d50 = worst_delay(dl, c, arc, 5e-15), worst_delay(dl, c, arc, 50e-15)
                i = static_current(dl, c)
                L.append(f"| {c} | {arc} | {_ns(d5)} | {_ns(d50)} | {i * 1e9:.0f} | {spec.vdd_v * i * d5 * 1e15:.2f} | "
                         f"{max_event_charge(dl, c) * 1e15:.3f} |")
        L += ["", f"Energy: {dl['energy_definition']}"]
    if vm:
        L += ["", "## Minimum supply (tt)", "",
              f"- simulated: all rows right with >= {vm['margin_v']} V margin down to {vm['vdd_min_v']} V; "
              f"current-mode (>= {int(vm['i_hold_frac'] * 100)} % of the 0.5 V current) down to {vm['vdd_min_current_mode_v']} V",
              f"- Low-Voltage MOS Current Mode Logic Multiplexer, {vm['paper_equation']}: {vm['vdd_min_paper_v']:.3f} V "
              f"(V_BIAS {vm['v_bias_v']:.3f} V simulated, V_T {vm['vt_tail_v']:.3f} / {vm['vt_pair_v']:.3f} V fitted)"]
    if rs:
        L += ["", "## Off-pair residual (Low-Voltage MOS Current Mode Logic Multiplexer, eq. 5a)", ""]
        for c, v in rs["corners"].items():
            ratios = [row["measured_over_expected"] for row in v["rows"]]
            L.append(f"- {c}: measured / (I_tail/(1+N)) = {min(ratios):.3f} .. {max(ratios):.3f} (N = {rs['N']:g})")
    if mc:
        L += ["", "## Mismatch", "",
              f"- {mc['samples']} Monte Carlo samples ({mc['corner']}): failing {mc['samples_failing']}, worst margin "
              f"{mc['worst_margin_v']:.3f} V, mean {mc['mean_margin_v']:.3f} V"]
    L += liberty_section(cell)
    L += ["", "Generated by views/datasheet.py from build/reports; regenerate with `make`."]
    return "\n".join(L) + "\n"


def latch_section(r: dict) -> list[str]:
    """crs_latch_x1: verify/latch_bench.py (transparent, hold, setup), extracted."""
    L = ["", f"## Latch (extracted, {r['input_drive']}, {r['load_f'] * 1e15:g} fF per rail)", "",
         f"Transparent while CK = 1. Check: {r['check']}.", "",
         "| corner | D -> Q (ns) | CK -> Q (ns) | setup (ns) | held for (ns, D toggling) | worst \\|Q - Q_N\\| (V) | supply current (nA) |",
         "|---|---|---|---|---|---|---|"]
    for c, v in r["corners"].items():
        dd = [x for k, xs in v["delays_s"].items() if k.startswith("D") for x in xs if x]
        dc = [x for k, xs in v["delays_s"].items() if k.startswith("CK") for x in xs if x]
        L.append(f"| {c} | {_ns(max(dd))} | {_ns(max(dc))} | {_ns(v['setup_time_s'])} | {_ns(v['hold_survives_s'])} | "
                 f"{min(abs(x['vq_diff_v']) for x in v['checks']):.3f} | {v['i_supply_a'][0] * 1e9:.0f} .. {v['i_supply_a'][1] * 1e9:.0f} |")
    L += ["", "Setup: the smallest D-before-CK-fall offset of the swept set at which Q still captures the new D "
              "with the full stated swing (rising and falling D; the larger is stated)."]
    return L


def precharged_section(r: dict) -> list[str]:
    """crs_dmux2tt: verify/dmux_bench.py (precharge/evaluate cycles), extracted."""
    L = ["", f"## Precharge and evaluation (extracted, {len(r['rows'])} cycles of {2 * r['t_phase_s'] * 1e9:.0f} ns, "
             f"{r['load_f'] * 1e15:g} fF per rail)", "",
         f"Limits: precharge >= VDD - {r['precharge_tol_v']} V on both rails, rails within {r['precharge_match_v'] * 1e3:g} mV; "
         "evaluation >= the stated swing with the model's sign.", "",
         "| corner | precharge worst (V) | rail mismatch (mV) | evaluation worst (V) | CK -> Y (ns) | charge per cycle (fC) | spread over data |",
         "|---|---|---|---|---|---|---|"]
    for c, v in r["corners"].items():
        L.append(f"| {c} | {v['precharge_worst_v']:.3f} | {v['precharge_mismatch_worst_v'] * 1e3:.1f} | {v['eval_worst_v']:.3f} | "
                 f"{_ns(v['ck_to_y_s'][0])} .. {_ns(v['ck_to_y_s'][1])} | {v['q_cycle_mean_c'] * 1e15:.2f} | "
                 f"{v['q_cycle_spread_c'] * 1e18:.1f} aC ({v['q_cycle_spread_rel'] * 100:.3f} %) |")
    return L


def _lim(lim: dict) -> str:
    out = []
    for k, v in lim.items():
        if k == "delay_max_s":
            v = "; ".join(f"{c}: " + ", ".join(f"{ld} <= {t * 1e9:g} ns" for ld, t in d.items()) for c, d in v.items())
        out.append(f"| {k} | {v} |")
    return "\n".join(out)


def interface_sections(spec, dc: dict, dl: dict | None) -> list[str]:
    """crs_c2d / crs_d2c (verify/xbench.py reports): stated limits, DC levels, current, delay."""
    if spec.kind != "interface" or not dc.get("corners"):
        return []
    L = ["", "## Stated limits (asserted by the extracted benches)", "", "| limit | value |", "|---|---|", _lim(dc["limits"])]
    L += ["", f"## Extracted DC ({dc['input_levels']}; {dc['bias']})", "",
          "| corner | VDD (V) | inputs | outputs (V) | supply current (nA) | ok |", "|---|---|---|---|---|---|"]
    for c, cr in dc["corners"].items():
        for vdd, v in cr["vdd"].items():
            for row in v["rows"]:
                outs = ", ".join(f"{o['out']} = {o['v']:.3f}" if "v" in o else
                                 f"{o['out']} - {o['out']}_N = {o['diff_v']:+.3f}" for o in row["outputs"])
                L.append(f"| {c} | {vdd} | {''.join(map(str, row['inputs']))} | {outs} | {row['i_supply_a'] * 1e9:.0f} | "
                         f"{'yes' if row['ok'] else 'NO'} |")
    if dl:
        L += ["", f"## Delay (extracted, {dl['input_drive']})", "", f"Definition: {dl['delay_definition']}.", "",
              "| corner | arc | load | rise (ns) | fall (ns) | static I before the events (nA) |", "|---|---|---|---|---|---|"]
        for c, cr in dl["corners"].items():
            for a in cr["arcs"]:
                L.append(f"| {c} | {a['arc']} | {a['load_f'] * 1e15:g} fF | {_ns(a['delay_rise_s'])} | {_ns(a['delay_fall_s'])} | "
                         + " / ".join(f"{i * 1e9:.0f}" for i in a["i_static_a"]) + " |")
    return L


def bias_sections(spec, dc: dict) -> list[str]:
    """crs_bias (cells/crs_bias/bench.py report): reference, gate count, limits, DC points."""
    if spec.kind != "bias" or not dc.get("corners"):
        return []
    L = ["", "## Reference and load", "", f"- reference: {dc['reference']} (no other reference; no resistor)",
         f"- drives: {dc['n_gates']} gates with tails of I_SS = {spec.iss_a * 1e9:.0f} nA ({dc['gate']}), "
         f"tested with all {dc['n_gates']} on VBN / VBP; swing measured at the output of buffer {dc['chain']} "
         "of a chain driven by the cell's bias",
         "", "## Stated limits (asserted at tt and ss, VDD 0.45 / 0.50 / 0.55 V)", "", "| limit | value |", "|---|---|",
         _lim(dc["limits"]),
         "", "## Extracted DC", "",
         "| corner | VDD (V) | VBN (V) | VBP (V) | tail current per gate, min..max (nA) | buffer swing (V) | cell current (nA) | ok |",
         "|---|---|---|---|---|---|---|---|"]
    for c, cr in dc["corners"].items():
        for p in cr["points"]:
            if p["input_row"] != 1:
                continue
            L.append(f"| {c} | {p['vdd_v']:.2f} | {p['vbn_v']:.3f} | {p['vbp_v']:.3f} | "
                     f"{p['i_tail_min_a'] * 1e9:.0f}..{p['i_tail_max_a'] * 1e9:.0f} | "
                     f"{p['swing_v']:.3f} | {p['i_cell_a'] * 1e9:.0f} | {'yes' if p['ok'] else 'NO'} |")
    return L


def liberty_section(cell: str) -> list[str]:
    """The numbers of the Liberty files and specify blocks (lib/crtail_char.json), for this cell."""
    rec = ch.load_cache()["cells"].get(cell)
    if not rec:
        return []
    L = ["", "## Liberty characterisation (lib/crtail__tt/ss_025C_0v50.lib, lib/crtail_char.json)", ""]
    if rec["kind"] not in ("logic", "hook", "seq"):
        L += ["| corner | static power (nW) |", "|---|---|"]
        L += [f"| {c} | {v['static_w'][0] * 1e9:.3g} |" for c, v in rec["corners"].items()]
        return L
    si, li = ch.SLEWS_NS.index(timing.REF_SLEW_NS), ch.LOADS_FF.index(timing.REF_LOAD_FF)
    L += [f"Extracted netlist, 25 C, ideal input ramps (differential, or 0-VDD on single-rail pins); delay at the differential crossings (VDD/2 on single-rail pins), "
          f"transition 20-80 % of the differential swing; load on each output rail. "
          f"Point: {timing.REF_SLEW_NS:g} ns input transition, {timing.REF_LOAD_FF:g} fF "
          f"(the specify blocks' delays), and {ch.SLEWS_NS[-1]:g} ns / {ch.LOADS_FF[-1]:g} fF (table corner).", "",
          "| corner | arc | when | delay rise / fall (ns) | transition rise / fall (ns) | at table corner: delay rise / fall (ns) | energy rise / fall (fJ) |",
          "|---|---|---|---|---|---|---|"]
    for c, v in rec["corners"].items():
        for a in v["arcs"]:
            for y, o in a["outputs"].items():
                w = ", ".join(f"{k}={b}" for k, b in a["when"].items()) or "-"
                sense = a.get("timing_type") or o["sense"].split("_")[0]
                L.append(f"| {c} | {a['input']}->{y} ({sense}) | {w} | "
                         f"{o['cell_rise'][si][li]:.1f} / {o['cell_fall'][si][li]:.1f} | "
                         f"{o['rise_transition'][si][li]:.1f} / {o['fall_transition'][si][li]:.1f} | "
                         f"{o['cell_rise'][-1][-1]:.1f} / {o['cell_fall'][-1][-1]:.1f} | "
                         f"{a['energy_rise'][si][li]:.3f} / {a['energy_fall'][si][li]:.3f} |")
    pins = list(rec["corners"]["tt"]["pins"])
    L += ["", "| corner | " + " | ".join(f"C {p} (fF)" for p in pins) + " | static power per state (nW) |",
          "|---|" + "---|" * (len(pins) + 1)]
    for c, v in rec["corners"].items():
        caps = [v["pins"][p].get("capacitance", (v["pins"][p].get("rise_capacitance", 0) + v["pins"][p].get("fall_capacitance", 0)) / 2)
                for p in pins]
        L.append(f"| {c} | " + " | ".join(f"{x:.2f}" for x in caps) + " | "
                 + " / ".join(f"{w * 1e9:.1f}" for w in v["static_w"]) + " |")
    for con in rec["corners"]["tt"].get("constraints", []):
        if con is rec["corners"]["tt"]["constraints"][0]:
            L += ["", f"Setup / hold of {con['pin']} against {con['related']} (ns; D rise / D fall; per {con['related']} "
                  f"transition {', '.join(f'{x:g}' for x in ch.SLEWS_NS)} ns; capture criterion, 1 ns resolution):", "",
                  "| corner | constraint | D rise | D fall |", "|---|---|---|---|"]
        for c, v in rec["corners"].items():
            x = next(y for y in v["constraints"] if y["timing_type"] == con["timing_type"])
            L.append(f"| {c} | {x['timing_type']} | {' / '.join(f'{z:g}' for z in x['rise_constraint'])} | "
                     f"{' / '.join(f'{z:g}' for z in x['fall_constraint'])} |")
    L += ["", "Static power: MCML draws its tail current in every state (VPWR x the cell's DC supply current; "
          "bias generator not included). Input C: large-signal (charge per input step: 0.2 V MCML, VDD CMOS), mean of rise and fall; VBN/VBP small-signal."]
    return L


def wddl_section(r: dict) -> list[str]:
    """The WDDL transient bench (verify/wddl_bench.py): function, delay, charge per cycle and its
    spread over the data, leakage per state."""
    loads = [f"{x * 1e15:g}fF" for x in r["loads_f"]]
    L = ["", f"## Extracted transient, precharge/evaluate cycles ({r['vdd_v']} V)", "",
         f"Inputs: {r['input_drive']}. {len(r['schedule'])} evaluations, each followed by a precharge, "
         f"every input row after every input row; every phase checked against the Verilog model "
         f"(outputs within {r['level_tolerance_v']:.2f} V of the model's level, precharge: both 0).", "",
         "| corner | load | function | eval delay (ns) | precharge delay (ns) | charge per cycle (fC) | "
         "spread over data (fC) | spread / mean | energy per cycle (fJ) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for c, cr in r["corners"].items():
        for ld in loads:
            x = cr["loads"][ld]
            de, dp, q, e = x["delay_eval_s"], x["delay_precharge_s"], x["q_dyn_cycle_c"], x["e_dyn_cycle_j"]
            L.append(f"| {c} | {ld} | {'pass' if x['passed'] else 'FAIL'} | {de['min'] * 1e9:.0f} .. {de['max'] * 1e9:.0f} | "
                     f"{dp['min'] * 1e9:.0f} .. {dp['max'] * 1e9:.0f} | {q['mean'] * 1e15:.2f} | {q['spread'] * 1e15:.3f} | "
                     f"{q['spread_rel'] * 100:.1f} % | {e['mean'] * 1e15:.2f} |")
    L += ["", "Charge and energy: " + r["energy_definition"] + ".", "",
          "| corner | leakage, precharge (pA) | leakage, evaluated rows (pA) | spread / max |", "|---|---|---|---|"]
    for c, cr in r["corners"].items():
        lk = cr["leakage_a"]
        rows = " / ".join(f"{k}: {v * 1e12:.1f}" for k, v in lk.items() if k != "precharge")
        L.append(f"| {c} | {lk['precharge'] * 1e12:.1f} | {rows} | {cr['leakage_spread_rel'] * 100:.0f} % |")
    return L


def comparison(reports: Path) -> str:
    """Triple-tail vs series-gated, and the kit's mux2_1, in one table (tt, extracted for ours)."""
    L = ["# 2:1 mux comparison", "",
         "Ours: extracted (Magic, C), 0.5 V, tt, replica bias; inputs ideal differential 2 ns ramps. "
         "Kit: sky130_fd_sc_hd__mux2_1 transistor netlist, tt (verify/kitref.py, build/reports/kit_mux2_1.json).", "",
         "| cell | VDD | S->Y 5 fF (ns) | S->Y 50 fF (ns) | A->Y 5 fF (ns) | A->Y 50 fF (ns) | supply I (nA) | energy/op at 5 fF (fJ) | max data-dependent charge (fC) | worst swing tt/ss (V) | VDD min (V) | area (um2) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in MUXES:
        r = reports / cell
        dl, dc, vm, b = (load_report(r / f) for f in ("bench_delay.json", "pex_sim.json", "bench_vmin.json", "build.json"))
        if not (dl and dc and vm and b):
            L.append(f"| {cell} | (no report) |")
            continue
        i = static_current(dl, "tt")
        s5, s50 = worst_delay(dl, "tt", "S", 5e-15), worst_delay(dl, "tt", "S", 50e-15)
        a5, a50 = worst_delay(dl, "tt", "A", 5e-15), worst_delay(dl, "tt", "A", 50e-15)
        sw = "/".join(f"{dc['corners'][c]['worst_swing_v']:.3f}" for c in ("tt", "ss"))
        L.append(f"| {cell} | 0.5 | {_ns(s5)} | {_ns(s50)} | {_ns(a5)} | {_ns(a50)} | {i * 1e9:.0f} | "
                 f"{0.5 * i * max(s5, a5) * 1e15:.2f} (PDP) | {max_event_charge(dl, 'tt') * 1e15:.3f} | {sw} | "
                 f"{vm['vdd_min_v']} ({vm['vdd_min_current_mode_v']} current-mode; Low-Voltage MOS Current Mode Logic Multiplexer, eq. {2 if vm['levels'] == 2 else 1}: "
                 f"{vm['vdd_min_paper_v']:.3f}) | {b['area_um2']:.1f} |")
    kit = load_report(reports / "kit_mux2_1.json")
    if kit:
        for row in kit_rows(kit):
            L.append(row)
    else:
        L.append("| sky130_fd_sc_hd__mux2_1 | (run python -m verify.kitref) |")
    L += ["", "Energy/op: ours = VDD x static current x worst delay (MCML draws its current all the time); "
          "kit = supply energy per output transition. Data-dependent charge: ours = charge per switching event "
          "beyond the static current; kit = charge per event.", "",
          "Generated by views/datasheet.py from build/reports; regenerate with `make`."]
    return "\n".join(L) + "\n"


def kit_rows(kit: dict) -> list[str]:
    out = []
    for pt in kit.get("points", {}).values():
        if pt.get("corner") != "tt":
            continue
        ld = pt["loads"]
        s5, s50 = ld["5fF"]["arcs"]["S"]["delay_worst_s"], ld["50fF"]["arcs"]["S"]["delay_worst_s"]
        a5, a50 = ld["5fF"]["arcs"]["A0"]["delay_worst_s"], ld["50fF"]["arcs"]["A0"]["delay_worst_s"]
        e5 = max(ld["5fF"]["arcs"][k]["energy_per_op_j"] for k in ("S", "A0"))
        q5 = max(ld["5fF"]["arcs"][k]["q_max_c"] for k in ("S", "A0"))
        out.append(f"| sky130_fd_sc_hd__mux2_1 | {pt['vdd_v']} | {_ns(s5)} | {_ns(s50)} | {_ns(a5)} | {_ns(a50)} | "
                   f"{pt['leak_max_a'] * 1e9:.4f} (leakage) | {e5 * 1e15:.2f} | {q5 * 1e15:.2f} | "
                   f"rail to rail | - | 11.3 (one hd row) |")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--reports", type=Path, default=ROOT / "build" / "reports")
    a = ap.parse_args(argv)
    for cell in table.load_cells():
        if (a.reports / cell / "signoff.json").exists():
            print(_write(ROOT / "lib" / "datasheet" / f"{cell}.md", datasheet(cell, a.reports)))
    print(_write(ROOT / "reports" / "mux_comparison.md", comparison(a.reports)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
