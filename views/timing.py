"""Verilog specify blocks from the characterisation cache (lib/crtail_char.json), the same
numbers as the Liberty files. views/verilog.py inserts specify_block(cell) before endmodule.

One module path per (input rail, output rail), both rails of each differential pair (the
model reads a pair with `CRS_DIFF, and both rails of an output change together). Delays in ns
(`timescale 1ns/1ps), (rise, fall) of the OUTPUT RAIL named, as min:typ:max = tt:tt:ss, taken
from the Liberty tables at one reference point (REF_SLEW_NS input transition, REF_LOAD_FF on
each output rail: about one MCML input of fan-out); over several arcs (settings of the other
inputs) the largest. Icarus Verilog applies them with -gspecify.
"""
from __future__ import annotations

from views import characterise as ch

REF_SLEW_NS = 30.0
REF_LOAD_FF = 10.0


def _point(tab: list[list[float]]) -> float:
    return tab[ch.SLEWS_NS.index(REF_SLEW_NS)][ch.LOADS_FF.index(REF_LOAD_FF)]


def path_delays(cell: str, data: dict | None = None) -> dict[tuple[str, str], dict[str, dict[str, float]]]:
    """{(input rail, output rail): {corner: {'rise': ns, 'fall': ns}}} (worst over arcs)."""
    data = data if data is not None else ch.load_cache()
    rec = data["cells"].get(cell)
    if not rec or rec.get("kind") not in ("logic", "hook", "seq"):
        return {}
    b = ch.pins(cell)
    comp = {g[0]: (g[1] if len(g) == 2 else None) for g in b.OUTPUTS}
    out: dict = {}
    for corner, cr in rec["corners"].items():
        for a in cr["arcs"]:
            for yt, o in a["outputs"].items():
                r, f = _point(o["cell_rise"]), _point(o["cell_fall"])
                for rail in [x for x in (a["input"], a["input_n"]) if x]:
                    for orail, (dr, df) in ((yt, (r, f)), (comp[yt], (f, r))):
                        if orail is None:
                            continue
                        e = out.setdefault((rail, orail), {}).setdefault(corner, {"rise": dr, "fall": df})
                        e["rise"], e["fall"] = max(e["rise"], dr), max(e["fall"], df)
    return out


def specify_block(cell: str, data: dict | None = None) -> str:
    d = path_delays(cell, data)
    if not d:
        return ""
    L = ["  specify",
         f"    // lib/crtail_char.json: (rise, fall) of the output rail, min:typ:max = tt:tt:ss, ns, at "
         f"{REF_SLEW_NS:g} ns input transition, {REF_LOAD_FF:g} fF per output rail"]
    for (i, o), v in d.items():
        tt, ss = v["tt"], v.get("ss", v["tt"])
        r = f"{tt['rise']:.3f}:{tt['rise']:.3f}:{ss['rise']:.3f}"
        f = f"{tt['fall']:.3f}:{tt['fall']:.3f}:{ss['fall']:.3f}"
        L.append(f"    ({i} => {o}) = ({r}, {f});")
    L.append("  endspecify")
    return "\n".join(L) + "\n"
