"""Liberty files lib/crtail__<corner>.lib written from the characterisation cache
lib/crtail_char.json (views/characterise.py) and the cells' areas in lib/crtail.lef.
Deterministic: the same cache gives the same files (numbers at 4 significant digits).

Differential pins (the convention OpenSTA reads): each rail is a Liberty pin of its own.
A pair (A, A_N) is one logic signal; a netlist connects the true rail of an output to the
true rail of the next input and the complement to the complement. Every characterised
event is given as timing arcs from BOTH input rails to BOTH output rails with the same
tables: arcs to the complement output swap rise and fall, arcs from the complement input
invert the timing sense. So a timing path through either rail sees the same differential
delay, whichever rail the netlist or the constraint names. `function` and `when` use the
true rails only; the complement output's function is the negation. The true input pin
carries `complementary_pin : "<comp>"` (Liberty's differential-pair attribute; OpenSTA
ignores it, the arcs above carry the timing).

Pin directions: sizer.table.pin_table (the table the LEF and the Verilog read); VPWR / VGND
are pg_pins. Design limits (limits()), per corner from that corner's own tables (the numbers as
written), the policy's numbers from spec/crtail.toml [timing.liberty]: every output's
max_transition is max_transition_ns (200 ns, the largest slew index: what a next stage's tables
cover; a value beyond the index is refused); an input's max_transition is the same, unless an
output it drives is already slower than that at the smallest load, then (crs_c2d: its single-rail
input's ramp passes to its output) the largest slew at which those outputs stay within
max_transition over the whole load index, rounded down to max_transition_in_step_ns; an output's
max_capacitance is the largest load (at most the load index) up to which its transition tables, at
each related input's max_transition, stay within max_transition, rounded down to
max_capacitance_step_ff.

    python -m views.liberty            # writes lib/crtail__tt_025C_0v50.lib, lib/crtail__ss_025C_0v50.lib
"""
from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import sys
from pathlib import Path

from sizer import table
from spec import value as spec_value
from views import characterise as ch

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lib" / "crtail.lef"


def lib_path(corner: str) -> Path:
    return ROOT / "lib" / f"crtail__{ch.CORNERS[corner]}.lib"


def _n(v: float) -> str:
    s = format(float(v), ".4g")
    return "0" if s in ("-0", "0") else s


def areas(lef: Path = LEF) -> dict[str, float]:
    out, cur = {}, None
    for line in lef.read_text().splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            cur = t[1]
        elif t[:1] == ["SIZE"] and cur:
            out[cur] = round(float(t[1]) * float(t[3]), 4)
        elif t[:1] == ["END"] and len(t) > 1 and t[1] == cur:
            cur = None
    return out


# ----------------------------------------------------------------------------- boolean functions
def _sop(names: list[str], ones: set[tuple[int, ...]]) -> str:
    """A small sum of products (prime implicants, greedy cover) for a truth table's on-set."""
    n = len(names)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    terms = {tuple(m) for m in ones}  # entries 0, 1, or 2 (don't care)
    primes = set()
    while terms:
        nxt, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            diff = [i for i in range(n) if a[i] != b[i]]
            if len(diff) == 1 and 2 not in (a[diff[0]], b[diff[0]]):
                m = list(a)
                m[diff[0]] = 2
                nxt.add(tuple(m))
                used |= {a, b}
        primes |= terms - used
        terms = nxt
    cover, left = [], set(ones)
    covers = lambda p, m: all(p[i] == 2 or p[i] == m[i] for i in range(n))  # noqa: E731
    for p in sorted(primes, key=lambda p: (-sum(x == 2 for x in p), p)):
        if any(covers(p, m) for m in left):
            cover.append(p)
            left = {m for m in left if not covers(p, m)}
    prods = []
    for p in cover:
        lits = [(names[i] if p[i] else f"!{names[i]}") for i in range(n) if p[i] != 2]
        prods.append("&".join(lits))
    return "|".join(f"({x})" if len(cover) > 1 and "&" in x else x for x in prods)


def functions(cell: str) -> dict[str, str]:
    """{output true rail: Liberty function over the true input rails} from the Verilog model."""
    b = ch.pins(cell)
    names = [g[0] for g in b.INPUTS]
    out = {}
    for j, g in enumerate(b.OUTPUTS):
        yt = g[0]
        ones = {row for row in itertools.product((0, 1), repeat=len(names)) if ch.expected(cell, row)[j]}
        out[yt] = _sop(names, ones)
    return out


# ----------------------------------------------------------------------------- design limits
def written(v: float) -> float:
    """A table number as the file holds it (4 significant digits)."""
    return float(_n(v))


def row_at(tab: list[list[float]], slews: list[float], s: float) -> list[float]:
    """The table's row (over the load index) at input slew s, linear between slew index points."""
    rows = [[written(v) for v in r] for r in tab]
    if s >= slews[-1]:
        return rows[-1]
    i = max(k for k in range(len(slews) - 1) if slews[k] <= s)
    f = (s - slews[i]) / (slews[i + 1] - slews[i])
    return [a + f * (b - a) for a, b in zip(rows[i], rows[i + 1])]


def reach(xs: list[float], ys: list[float], limit: float) -> float | None:
    """The largest x in [xs[0], xs[-1]] with ys (linear between points) <= limit on all of
    [xs[0], x]; None if ys[0] > limit."""
    if ys[0] > limit:
        return None
    for i in range(len(xs) - 1):
        if ys[i + 1] > limit:
            return xs[i] + (limit - ys[i]) * (xs[i + 1] - xs[i]) / (ys[i + 1] - ys[i])
    return xs[-1]


TRANSITIONS = ("rise_transition", "fall_transition")


def policy() -> dict:
    """The limit policy's numbers (spec/crtail.toml [timing.liberty]): max_transition_ns, the
    rounding steps of an input's lower max_transition (ns) and of max_capacitance (fF)."""
    return {k: spec_value(f"timing.liberty.{k}")
            for k in ("max_transition_ns", "max_transition_in_step_ns", "max_capacitance_step_ff")}


def max_transition(slews: list[float]) -> float:
    """The policy's max_transition; refused beyond the slew index (a table would be extrapolated)."""
    mt = float(policy()["max_transition_ns"])
    if mt > max(slews):
        raise ValueError(f"timing.liberty.max_transition_ns = {mt:g} ns lies beyond the slew index "
                         f"(top {max(slews):g} ns)")
    return mt


def round_down(x: float, step: float) -> float:
    """x rounded down to a multiple of `step` (1/n of a unit: 0.1, 0.01), a 1e-6 step of grace so a
    value that is a multiple up to float noise stays one."""
    n = round(1 / step)
    if n < 1 or abs(n * step - 1) > 1e-9:
        raise ValueError(f"rounding step {step:g} is not 1/n of a unit")
    return math.floor(x * n + 1e-6) / n


def limits(cell: str, rec: dict, slews: list[float], loads: list[float]) -> dict:
    """{'max_transition_out': ns, 'max_transition_in': {true input rail: ns},
    'max_capacitance': {true output rail: fF}} for one corner's record (see the module docstring).
    Input slews rounded down to timing.liberty.max_transition_in_step_ns, loads to
    timing.liberty.max_capacitance_step_ff."""
    pol = policy()
    mt = max_transition(slews)
    b = ch.pins(cell)
    s_in = {}
    for g in b.INPUTS:
        tabs = [o[k] for a in rec["arcs"] if a["input"] == g[0] for o in a["outputs"].values() for k in TRANSITIONS]
        if all(row_at(tb, slews, mt)[0] <= mt for tb in tabs):
            s_in[g[0]] = mt
            continue
        got = [reach(slews, [written(r[j]) for r in tb], mt) for tb in tabs for j in range(len(loads))]
        if None in got:
            raise ValueError(f"{cell}: an output from {g[0]} is slower than {mt:g} ns at the smallest slew and load")
        s_in[g[0]] = round_down(min(got), pol["max_transition_in_step_ns"])
    cap = {}
    for g in b.OUTPUTS:
        c = []
        for a in rec["arcs"]:
            if g[0] in a["outputs"]:
                for k in TRANSITIONS:
                    r = reach(loads, row_at(a["outputs"][g[0]][k], slews, s_in[a["input"]]), mt)
                    if r is None:
                        raise ValueError(f"{cell}: {g[0]} {k} from {a['input']} exceeds {mt:g} ns at the smallest load")
                    c.append(r)
        cap[g[0]] = round_down(min(c, default=max(loads)), pol["max_capacitance_step_ff"])
    return {"max_transition_out": mt, "max_transition_in": s_in, "max_capacitance": cap}


def pin_direction(cell: str, pin: str, want: str | None = None) -> str:
    """The pin's Liberty direction from sizer.table.pin_table; with `want`, raise unless it is that
    (a bench that drives a pin the table calls an output, or reads one it calls an input)."""
    d = table.pin_table(cell)[pin].direction
    if want is not None and d != want:
        raise ValueError(f"{cell}: {pin} is {d} in sizer/cells.csv but the cell's bench takes it as {want}")
    return d


def when_expr(when: dict[str, int]) -> str:
    return "&".join(k if v else f"!{k}" for k, v in when.items())


# ----------------------------------------------------------------------------- text
def header(corner: str, data: dict) -> list[str]:
    s = data["settings"]
    name = f"crtail__{ch.CORNERS[corner]}"
    idx1 = ", ".join(_n(x) for x in s["slews_ns"])
    idx2 = ", ".join(_n(x) for x in s["loads_ff"])
    vdd = 0.5
    return [
        "/*",
        f" * {name}: crtail MCML cells, sky130A, {corner} models, {s['temp_c']} C, VPWR {vdd} V.",
        " * Generated by views/liberty.py from lib/crtail_char.json (views/characterise.py): do not edit.",
        " * Characterised by ngspice on the Magic-extracted netlists (parasitic C), biased by the library's",
        " * own bias: the extracted crs_bias fed by one ideal I_REF into VBN, its VBN/VBP loaded as in a block",
        " * of 32 crs_buf_x1-sized gates (the cell under test one of them); one switching cell per session.",
        " *",
        " * Differential signals: every rail is a pin; a pair (A, A_N) is one signal. Inputs were driven",
        " * by ideal differential linear ramps: true VDD-0.2 V <-> VDD, complement the opposite.",
        " * Thresholds refer to the DIFFERENTIAL signal v(P)-v(N) (swing about -0.2 .. +0.2 V):",
        " *   delay: 50 % = the differential crossing v(A)-v(A_N)=0 to v(Y)-v(Y_N)=0;",
        " *   transition: 20-80 % of the differential swing (input ramps: 20-80 % = the index).",
        " * WDDL cells (crs_wddl_*): dual-rail static CMOS precharged to 0; each rail is a single-rail pin",
        " *   (Y from the true rails, Y_N from the complement rails), `when` holds the other rails at 0.",
        " * Single-rail pins (crs_c2d input, crs_d2c output, WDDL rails): levels VGND / VPWR, delay at",
        " *   VPWR/2 (output: the middle of its levels before and after), transition 20-80 % of the",
        " *   swing (input ramps 0 <-> VPWR).",
        " * Load index: capacitance on EACH output rail (characterised with equal C to ground on both).",
        " * Arcs: the same differential event appears as arcs from both input rails to both output rails;",
        " *   to the complement output rise/fall are swapped, from the complement input the sense is",
        " *   inverted. function/when use the true rails; the complement output is the negation.",
        " *   Several arcs per pin pair, each with `when`: one per setting of the other inputs that lets",
        " *   the output follow (state-dependent delays; an unconditioned STA takes the worst).",
        " * Power: MCML draws its tail current all the time. leakage_power per input state = VPWR x the",
        " *   cell's DC supply current in that state (static power, not leakage); cell_leakage_power = their",
        " *   mean. I_REF is in crs_bias's power only. internal_power (on the true output, related to",
        " *   the true input) = VPWR x charge drawn beyond the static current per event (the load's charge",
        " *   included for differential outputs: small, may be negative; an STA tool's own C*V^2 switching",
        " *   estimate does not apply to MCML, whose supply current is static + internal only). Rail-to-rail",
        " *   (CMOS) outputs: the load's C x VPWR x dV on a rising output is left out (switching power).",
        " * crs_dmux2tt (precharged; CK/CK_N a CMOS clock, 0/VPWR): Y and Y_N are single-rail outputs",
        " *   (both high in precharge, CK=0): delay at the middle of the rail's own 0.2 V swing; arcs from",
        " *   CK (evaluation: one rail falls) and, while CK=1, from S/A/B. No setup check (combinational view).",
        " * crs_latch_x1: latch group (enable CK, data D); D->Q arcs when CK=1, CK->Q rising_edge arcs,",
        " *   setup_falling/hold_falling of D (1-D tables over the CK transition; D transition 30 ns; capture",
        " *   = v(Q)-v(Q_N) of the new sign and >= the stated swing 700 ns later; 1 ns resolution).",
        " * Pin capacitance: charge into the rail per input event / the rail's step (0.2 V MCML, VPWR CMOS;",
        " *   large signal, Miller included; latch enable: on its enabling edge);",
        " *   VBN, VBP: small-signal at 100 kHz (analog bias pins, no timing).",
        " * Pin directions as in lib/crtail.lef and lib/crtail.v (sizer/cells.csv): VBN, VBP are bias inputs;",
        " *   crs_bias drives them: VBN inout (the block's I_REF enters there), VBP output.",
        " * Limits, from this file's own tables: every output's max_transition = the largest slew index;",
        " *   inputs' max_transition the same, except where an output is slower than that already at the",
        " *   smallest load (crs_c2d A: then the slew at which its outputs stay within it up to the",
        " *   largest load); max_capacitance = the load up to which every transition table of the output,",
        " *   at its related input's max_transition, stays within max_transition (at most the load index).",
        " * Physical cells (taps, fillers, decap) and crs_bias: area, pins, static power only, dont_touch.",
        " *   crs_bias: VPWR x (its own supply current + I_REF, drawn from the same supply), tracks loaded by 32 gates.",
        " */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_temperature : {s['temp_c']};",
        f"  nom_voltage : {vdd};",
        f"  voltage_map (VPWR, {vdd});",
        "  voltage_map (VGND, 0);",
        f"  operating_conditions ({ch.CORNERS[corner]}) {{",
        "    process : 1;",
        f"    temperature : {s['temp_c']};",
        f"    voltage : {vdd};",
        "  }",
        f"  default_operating_conditions : {ch.CORNERS[corner]};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        f"  slew_lower_threshold_pct_rise : {_n(s['slew_thresholds'][0] * 100)};",
        f"  slew_lower_threshold_pct_fall : {_n(s['slew_thresholds'][0] * 100)};",
        f"  slew_upper_threshold_pct_rise : {_n(s['slew_thresholds'][1] * 100)};",
        f"  slew_upper_threshold_pct_fall : {_n(s['slew_thresholds'][1] * 100)};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {_n(max_transition(s['slews_ns']))};",
        "  lu_table_template (crs_delay) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{idx1}\");",
        f"    index_2 (\"{idx2}\");",
        "  }",
        "  lu_table_template (crs_constraint) {",
        "    variable_1 : related_pin_transition;",
        f"    index_1 (\"{idx1}\");",
        "  }",
        "  power_lut_template (crs_energy) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{idx1}\");",
        f"    index_2 (\"{idx2}\");",
        "  }",
    ]


def _table(kind: str, tmpl: str, rows: list[list[float]], ind: str) -> list[str]:
    vals = (", \\\n" + ind + "  ").join('"' + ", ".join(_n(v) for v in r) + '"' for r in rows)
    return [f"{ind}{kind} ({tmpl}) {{", f"{ind}  values ({vals});", f"{ind}}}"]


def _pg(ind: str) -> list[str]:
    return [f"{ind}pg_pin (VPWR) {{", f"{ind}  pg_type : primary_power;", f"{ind}  voltage_name : VPWR;", f"{ind}}}",
            f"{ind}pg_pin (VGND) {{", f"{ind}  pg_type : primary_ground;", f"{ind}  voltage_name : VGND;", f"{ind}}}"]


def _bias_pins(cell: str, rec: dict, ind: str) -> list[str]:
    out = []
    for p in table.BIASES:
        if p not in table.cell(cell).pins:
            continue
        c = rec.get("pins", {}).get(p, {}).get("capacitance", 0.0)
        out += [f"{ind}pin ({p}) {{", f"{ind}  direction : {pin_direction(cell, p)};", f"{ind}  capacitance : {_n(c)};",
                f"{ind}  related_power_pin : VPWR;", f"{ind}  related_ground_pin : VGND;", f"{ind}}}"]
    return out


def physical_cell(cell: str, rec: dict, area: float) -> list[str]:
    I = "    "
    L = [f"  cell ({cell}) {{", f"{I}area : {_n(area)};", f"{I}dont_touch : true;", f"{I}dont_use : true;",
         f"{I}cell_leakage_power : {_n(rec['static_w'][0] * 1e9)};"]
    L += _pg(I)
    signal = [p for p, x in table.pin_table(cell).items() if x.use == "signal"]
    if signal:
        raise ValueError(f"{cell}: signal pins {signal} on a cell without logic")
    L += _bias_pins(cell, rec, I)
    return L + ["  }"]


def logic_cell(cell: str, rec: dict, area: float, lim: dict) -> list[str]:
    I, J, K = "    ", "      ", "        "
    b = ch.pins(cell)
    seq = rec.get("seq")
    fn = {seq["out"]: "IQ"} if seq else functions(cell)
    names = [g[0] for g in b.INPUTS]
    rows = list(itertools.product((0, 1), repeat=len(names)))
    st = rec["static_w"]
    L = [f"  cell ({cell}) {{", f"{I}area : {_n(area)};",
         f"{I}cell_leakage_power : {_n(sum(st) / len(st) * 1e9)};"]
    for row, w in zip(rows, st):
        L += [f"{I}leakage_power () {{", f"{J}when : \"{when_expr(dict(zip(names, row)))}\";",
              f"{J}value : {_n(w * 1e9)};", f"{J}related_pg_pin : VPWR;", f"{I}}}"]
    L += _pg(I) + _bias_pins(cell, rec, I)
    if seq:
        L += [f"{I}latch (IQ, IQN) {{", f"{J}enable : \"{seq['enable']}\";", f"{J}data_in : \"{seq['data']}\";", f"{I}}}"]
    for g in b.INPUTS:
        for pin in g:
            p = rec["pins"][pin]
            cap = (p["rise_capacitance"] + p["fall_capacitance"]) / 2
            L += [f"{I}pin ({pin}) {{", f"{J}direction : {pin_direction(cell, pin, 'input')};"]
            if len(g) == 2 and pin == g[0]:
                L.append(f"{J}complementary_pin : \"{g[1]}\";")
            if seq and g[0] == seq["enable"]:
                L.append(f"{J}clock : true;")
            L += [f"{J}capacitance : {_n(cap)};", f"{J}rise_capacitance : {_n(p['rise_capacitance'])};",
                  f"{J}fall_capacitance : {_n(p['fall_capacitance'])};",
                  f"{J}max_transition : {_n(lim['max_transition_in'][g[0]])};",
                  f"{J}related_power_pin : VPWR;", f"{J}related_ground_pin : VGND;"]
            for c in rec.get("constraints", []):
                if c["pin"] != g[0]:
                    continue
                rg = next(x for x in b.INPUTS if x[0] == c["related"])
                for rel in rg:
                    tt = c["timing_type"]
                    if rel != rg[0]:  # the complement clock rail: its rising edge is the true rail's falling one
                        tt = tt.replace("falling", "@").replace("rising", "falling").replace("@", "rising")
                    rc, fc = ("fall_constraint", "rise_constraint") if pin != g[0] else ("rise_constraint", "fall_constraint")
                    L += [f"{J}timing () {{", f"{K}related_pin : \"{rel}\";", f"{K}timing_type : {tt};",
                          f"{K}rise_constraint (crs_constraint) {{", f"{K}  values (\"{', '.join(_n(v) for v in c[rc])}\");", f"{K}}}",
                          f"{K}fall_constraint (crs_constraint) {{", f"{K}  values (\"{', '.join(_n(v) for v in c[fc])}\");", f"{K}}}",
                          f"{J}}}"]
            L.append(f"{I}}}")
    for g in b.OUTPUTS:
        yt = g[0]
        for out in g:
            comp_out = out != yt
            f = fn[yt]
            func = ("IQN" if comp_out else "IQ") if seq else (('!(' + f + ')') if comp_out else f)
            L += [f"{I}pin ({out}) {{", f"{J}direction : {pin_direction(cell, out, 'output')};",
                  f"{J}function : \"{func}\";",
                  f"{J}max_capacitance : {_n(lim['max_capacitance'][yt])};",
                  f"{J}max_transition : {_n(lim['max_transition_out'])};",
                  f"{J}related_power_pin : VPWR;", f"{J}related_ground_pin : VGND;"]
            for a in rec["arcs"]:
                if yt not in a["outputs"]:
                    continue
                o = a["outputs"][yt]
                for rail in [x for x in (a["input"], a["input_n"]) if x]:
                    L += [f"{J}timing () {{", f"{K}related_pin : \"{rail}\";"]
                    if a.get("timing_type"):  # an edge arc: the complement clock rail's edge is the opposite one
                        tt = a["timing_type"]
                        if rail == a["input_n"]:
                            tt = tt.replace("falling", "@").replace("rising", "falling").replace("@", "rising")
                        L.append(f"{K}timing_type : {tt};")
                    else:
                        pos = (o["sense"] == "positive_unate") ^ comp_out ^ (rail == a["input_n"])
                        L.append(f"{K}timing_sense : {'positive_unate' if pos else 'negative_unate'};")
                    if a["when"]:
                        w = when_expr(a["when"])
                        L += [f"{K}when : \"{w}\";", f"{K}sdf_cond : \"{w}\";"]
                    r, fa = ("cell_fall", "cell_rise") if comp_out else ("cell_rise", "cell_fall")
                    rt, ft = ("fall_transition", "rise_transition") if comp_out else ("rise_transition", "fall_transition")
                    L += _table("cell_rise", "crs_delay", o[r], K) + _table("rise_transition", "crs_delay", o[rt], K)
                    L += _table("cell_fall", "crs_delay", o[fa], K) + _table("fall_transition", "crs_delay", o[ft], K)
                    L.append(f"{J}}}")
            if not comp_out:
                first = {a["key"]: next(iter(a["outputs"])) for a in rec["arcs"]}
                for a in rec["arcs"]:
                    if first[a["key"]] != yt:
                        continue
                    L += [f"{J}internal_power () {{", f"{K}related_pin : \"{a['input']}\";"]
                    if a["when"]:
                        L.append(f"{K}when : \"{when_expr(a['when'])}\";")
                    L += _table("rise_power", "crs_energy", a["energy_rise"], K)
                    L += _table("fall_power", "crs_energy", a["energy_fall"], K)
                    L.append(f"{J}}}")
            L.append(f"{I}}}")
    return L + ["  }"]


def liberty_text(corner: str, data: dict | None = None, lef: Path = LEF) -> str:
    data = data if data is not None else ch.load_cache()
    s = data["settings"]
    ar = areas(lef)
    L = header(corner, data)
    for cell in sorted(data["cells"]):
        rec = data["cells"][cell]
        if cell not in ar:
            L += [f"  /* {cell}: characterised but not in lib/crtail.lef yet: left out */"]
            continue
        cr = rec["corners"][corner]
        if rec["kind"] in ("logic", "hook", "seq"):
            L += logic_cell(cell, cr, ar[cell], limits(cell, cr, s["slews_ns"], s["loads_ff"]))
        else:
            L += physical_cell(cell, cr, ar[cell])
    L.append("}")
    return "\n".join(L) + "\n"


def write_all(data: dict | None = None) -> list[Path]:
    data = data if data is not None else ch.load_cache()
    out = []
    for corner in ch.CORNERS:
        p = lib_path(corner)
        tmp = p.with_suffix(".lib.tmp")
        tmp.write_text(liberty_text(corner, data))
        os.replace(tmp, p)
        out.append(p)
    return out


# ----------------------------------------------------------------------------- reading back (checks)
def read_tables(text: str) -> dict:
    """{(cell, out pin, related pin, when, table kind): [[...]]} and index vectors, by regex
    over the writer's own layout (the checks parse with liberty-parser as well)."""
    out = {}
    cell = pin = rel = when = None
    idx = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        ln = lines[i].strip()
        m = re.match(r"cell \((\w+)\)", ln)
        if m:
            cell = m.group(1)
        m = re.match(r"pin \((\w+)\)", ln)
        if m:
            pin = m.group(1)
        m = re.match(r'related_pin : "(\w+)"', ln)
        if m:
            rel, when = m.group(1), ""
        m = re.match(r'when : "([^"]*)"', ln)
        if m:
            when = m.group(1)
        m = re.match(r'index_(\d) \("([^"]*)"\)', ln)
        if m and cell is None:
            idx[int(m.group(1))] = [float(x) for x in m.group(2).split(",")]
        m = re.match(r"(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) \(\w+\) \{", ln)
        if m:
            body = ""
            i += 1
            while not lines[i].strip().startswith("}"):
                body += lines[i]
                i += 1
            rows = re.findall(r'"([^"]*)"', body)
            out[(cell, pin, rel, when, m.group(1))] = [[float(x) for x in r.split(",")] for r in rows]
        i += 1
    return {"tables": out, "index": idx}


KINDS = {"cell_rise": "delay_rise", "cell_fall": "delay_fall", "rise_transition": "trans_rise",
         "fall_transition": "trans_fall"}


def compare_point(text: str, cell: str, p: dict, sim: dict) -> list[dict]:
    """The Liberty values at a picked point (views.characterise.pick) against a re-simulation:
    delay and transition, rise and fall, of the true output rail from the true input rail."""
    tabs = read_tables(text)["tables"]
    a = p["arc"]
    w = when_expr(a["when"]) if a["when"] else ""
    out = []
    for kind, meas in KINDS.items():
        key = (cell, p["output"], a["input"], w, kind)
        if key not in tabs:
            raise KeyError(f"{cell}: no {kind} table for {p['output']} related to {a['input']} when '{w}'")
        lib = tabs[key][p["si"]][p["li"]]
        got = sim[f"{p['output']}:{meas}"]
        out.append({"table": kind, "liberty": lib, "resim": got, "rel_err": abs(lib - got) / abs(got)})
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    for p in write_all():
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
