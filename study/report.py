"""reports/study.md and its PNG from build/study/<name>/study.json (numbers measured by the study)."""
from __future__ import annotations

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LABEL = {"crtail": "crtail slice (MCML, 0.5 V)", "mux2_1_0v50": "sky130_fd_sc_hd__mux2_1 trees, 0.5 V",
         "mux2_1_1v80": "sky130_fd_sc_hd__mux2_1 trees, 1.8 V", "wddl": "WDDL trees (crs_wddl_and2/or2), 0.5 V"}
PLOT_CYCLES = 24


def fmt(v, f="{:.3g}") -> str:
    return "-" if v is None else f.format(v)


def png(data: dict, out: Path) -> Path:
    """The supply current of the three 0.5 V circuits over the same first PLOT_CYCLES transitions."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    keys = [k for k in ("crtail", "mux2_1_0v50", "wddl") if k in data and "tt" in data[k]]
    fig, axes = plt.subplots(len(keys), 1, figsize=(7.5, 1.6 * len(keys) + 0.6), sharex=True)
    axes = np.atleast_1d(axes)
    for ax, k in zip(axes, keys):
        r = data[k]["tt"]
        tr = np.asarray(r["trace_bins_a"][:PLOT_CYCLES])
        x = np.arange(tr.size) / tr.shape[1]
        ax.plot(x, 1e6 * tr.ravel(), lw=0.8)
        ax.set_ylabel("uA")
        ax.set_title(f"{LABEL[k]} (tt): NED {r['ned']:.3g}, NSD {r['nsd']:.3g}, cycle {1e9 * r['cycle_s']:.3g} ns",
                     fontsize=8)
        ax.tick_params(labelsize=7)
    axes[-1].set_xlabel(f"transition of the pair walk (each circuit at its own period), inputs "
                        f"{' '.join(f'{v:X}' for v in data['walk'][:PLOT_CYCLES + 1])}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def kit_lines(kt: dict) -> list[str]:
    k = kt["kit"]
    sl = kt.get("slice", {})
    L = [f"Kit: {k['cell_count']} cells ({', '.join(f'{n} {c}' for c, n in sorted(k['cells'].items()))}), "
         f"{k['area_um2']:.1f} um2; crtail slice {sl.get('area_um2', 0):.0f} um2 "
         f"({kt.get('ratios', {}).get('area', 0):.0f}x).", "",
         "| figure | kit, 1.8 V (OpenSTA) | kit, 0.5 V (ngspice) | crtail slice, 0.5 V | slice / kit at 0.5 V |",
         "|---|---|---|---|---|"]
    for c in ("tt", "ss"):
        st, sp, s = k["sta_1v8"].get(c, {}), k["spice_0v5"].get(c, {}), sl.get(c, {})
        r = kt.get("ratios", {})
        L.append(f"| worst X -> Y delay, {c} | {fmt(st.get('worst_delay_ns'))} ns ({st.get('liberty', '')}) | "
                 f"{fmt(1e9 * sp['worst_delay_s'] if sp.get('worst_delay_s') else None)} ns | "
                 f"{fmt(s.get('worst_delay_ns'))} ns | {fmt(r.get(f'delay_0v5_{c}'))} |")
        L.append(f"| energy per evaluation, {c} | {fmt(st.get('energy_per_eval_j'))} J | {fmt(sp.get('e_eval_j'))} J | "
                 f"{fmt(s.get('e_eval_j'))} J | {fmt(r.get(f'energy_0v5_{c}'))} |")
    d = kt.get("definitions", {})
    L += ["", f"Kit energy per evaluation at 0.5 V: {d.get('kit_e_eval', '')}; slice: {d.get('slice_e_eval', '')}."]
    return L


def report_md(data: dict, png_name: str | None) -> str:
    corners = [c for c in ("tt", "ss") if any(c in data.get(k, {}) for k in LABEL)]
    L = [f"# Current-signature study: table {data['table']} ({data['name']})", "",
         "Written by `make study` (study/) from build/study/<name>/study.json. Each circuit is the same four",
         "16:1 trees; one ngspice session per circuit and corner walks all 256 ordered input pairs x -> y",
         "(a de Bruijn sequence, x -> x included) at the circuit's own operating period (cycle, at most twice",
         "its worst input-to-output delay, checked in the run). E: VDD x supply charge over one cycle; NED =",
         "(E_max - E_min) / E_max; NSD = std(E) / mean(E); dyn: E minus the static floor (VDD x the settled",
         "current x cycle). TVLA: fixed (the transition furthest from the mean energy) vs random, 50",
         "samples a cycle (bin means), Gaussian noise of 1 % of the circuit's mean supply current, up to",
         "20,000 traces per class; max |t| and the traces at which |t| first exceeds 4.5.", ""]
    L += ["| circuit | corner | cycle | worst delay | E mean | NED | NSD | dyn mean | dyn NSD | TVLA max abs t | traces to 4.5 |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for k, lab in LABEL.items():
        for c in corners:
            r = data.get(k, {}).get(c)
            if not r:
                continue
            L.append(f"| {lab} | {c} | {1e9 * r['cycle_s']:.4g} ns | {1e9 * r['worst_delay_s']:.4g} ns | "
                     f"{fmt(r['e_mean_j'])} J | {r['ned']:.4g} | {r['nsd']:.4g} | {fmt(r['dyn_mean_j'])} J | "
                     f"{fmt(r.get('dyn_nsd'))} | {r['tvla_max_t']:.3g} | {fmt(r['tvla']['traces_to_4_5'], '{}')} |")
    if data.get("ratios"):
        L += ["", "crtail over each other circuit (below 1: crtail's figure is lower):", "",
              "| against | NED ratio | NSD ratio |", "|---|---|---|"]
        for k, v in data["ratios"].items():
            L.append(f"| {k} | {v['ned']:.3g} | {v['nsd']:.3g} |")
    if data.get("mc"):
        m = data["mc"]
        L += ["", f"Mismatch (crtail, tt_mm, {m['n']} samples, distinct draws {m['distinct_draws']}, over the 16-transition "
              f"Gray walk at the tt period {1e9 * m['cycle_s']:.4g} ns): NED median {m['ned_median']:.4g}, worst "
              f"{m['ned_worst']:.4g}; NSD median {m['nsd_median']:.4g}, worst {m['nsd_worst']:.4g}; outputs right in "
              f"every sample: {m['all_outputs_right']}."]
    if data.get("eq26"):
        e = data["eq26"]
        L += ["", "Delay model, equation 26 (Low-Voltage MOS Current Mode Logic Multiplexer, Sec. 3), fitted to the extracted crs_mux2tt_x1 at tt: "
              f"a = {e['a']:.4g}, b = {e['b']:.4g}, c = {e['c']:.4g}; error max {100 * e['error_max']:.1f} %, "
              f"RMS {100 * e['error_rms']:.1f} % (details in study.json)."]
        from study.eq26 import summary
        L += ["", "```", summary(e), "```"]
    if data.get("kit"):
        kt = data["kit"]
        L += ["", "Kit comparison (the same table, yosys/abc into sky130_fd_sc_hd):", ""]
        L += kit_lines(kt)
    L += ["", "The paper's figures (0.18 um, 1.8 V; compared only, never a pass limit): triple-tail mux delay 224 ps",
          "(high-speed design, 112 uA), PDP 19 fJ (power-efficient, 4.5 uA); delay varies 1.89x over corners",
          "(Tab. 5) and ~1.2 %/C (Tab. 6)."]
    if png_name:
        L += ["", f"![supply current of the three circuits]({png_name})"]
    return "\n".join(L) + "\n"


def write(study_json: Path, out_md: Path = ROOT / "reports" / "study.md") -> Path:
    data = json.loads(Path(study_json).read_text())
    p = png(data, out_md.with_suffix(".png"))
    out_md.write_text(report_md(data, p.name))
    return out_md
