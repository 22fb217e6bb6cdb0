"""spec/crtail.toml against what is in use (no tool runs; a few seconds).

- every key of the specification carries a one-line reason (a comment line directly above it, or
  a comment on its line);
- SDC: every committed SDC file (tests/cases/sta/*.sdc) and every SDC writer (block/sta.tcl with the
  environment block/signoff.py gives it, tiler.views.sta_sdc, study.kit.sta_script) states exactly the
  [timing.sdc.<name>] values: clock periods, clock transition, input/output delays, input
  transition, output load; and the cell-delay derates ([timing.derate.<corner>]) of every corner it
  is timed at, with no net-delay derate; no other file of the project writes an SDC or a derate;
- Liberty: the committed lib/crtail__<corner>.lib limits follow the policy of [timing.liberty]
  (max_transition, the inputs' and max_capacitance's rounding steps), recomputed from each file's
  own tables; the Liberty files' parasitics are the extraction [timing.rc] names;
- RC pairs: the RC rules file each corner of the block's STA is timed on (block/flow.tcl extracts
  block_<corner>.spef from RCX_RULES_<corner>, block/signoff.py gives the rules and the SPEF) is
  [timing.rc] block_<corner>: tt the kit's nominal RC, ss its maximum RC.

Each checker is a pure function: it runs on the real inputs (must find nothing) and on a planted
copy (a changed SDC period, derate, Liberty limit, swapped corner-RC pair, a key without a reason:
must find it).
"""
from __future__ import annotations

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

import spec
from block import signoff
from sizer import table
from study import kit
from tiler import views as tiler_views
from views import characterise as ch
from views import liberty

ROOT = Path(__file__).resolve().parent.parent
STA_CASES = ROOT / "tests" / "cases" / "sta"
SPEC = spec.SPEC_FILE
CORNERS = ("tt", "ss")
# SDC command -> the [timing.sdc.*] key its value is compared with (set_load: load_ff or load_pf)
SDC_COMMANDS = {"create_clock": "period_ns", "set_clock_transition": "clock_transition_ns",
                "set_input_delay": "input_delay_ns", "set_output_delay": "output_delay_ns",
                "set_input_transition": "input_transition_ns", "set_load": "load"}
# files that may write SDC commands or derates: each is checked below
SDC_SITES = {"tests/cases/sta/chain.sdc", "tests/cases/sta/iface.sdc", "tests/cases/sta/latch.sdc",
             # spec.sdc_text: the SDC of tiler.views.sta_sdc and study.kit.sta_script (both compared below)
             "block/sta.tcl", "spec/__init__.py", "tests/test_spec.py",
             # set_input_transition / set_load at each pin's own Liberty limits (max_transition,
             # max_capacitance): a check of the Liberty limits, whose values are the files', not an SDC's
             "tests/test_views_block.py"}
PROJECT_DIRS = ("spec", "rules", "sizer", "spice", "netlist", "layout", "cells", "testbench", "verify", "views",
                "tiler", "study", "block", "flow", "tests")


# ============================================================================ reasons
KEY_LINE = re.compile(r'^\s*(?:"[^"]*"|[A-Za-z0-9_-]+)(?:\s*\.\s*(?:"[^"]*"|[A-Za-z0-9_-]+))*\s*=')


def _code_part(line: str) -> tuple[str, bool]:
    """The line without its comment, and whether it has one (a # outside strings)."""
    quote = None
    for i, ch_ in enumerate(line):
        if quote:
            if ch_ == quote and line[i - 1] != "\\":
                quote = None
        elif ch_ in "\"'":
            quote = ch_
        elif ch_ == "#":
            return line[:i], True
    return line, False


def keys_without_reason(text: str) -> list[str]:
    """Keys (line number: line) with no comment directly above and none on their line. Lines inside a
    multi-line array or inline table are not keys."""
    bad, depth = [], 0
    lines = text.splitlines()
    for i, line in enumerate(lines):
        code, has_comment = _code_part(line)
        if depth == 0 and KEY_LINE.match(code):
            above = lines[i - 1].strip() if i else ""
            if not has_comment and not above.startswith("#"):
                bad.append(f"{i + 1}: {line.strip()}")
        bare = re.sub(r'"[^"]*"|\'[^\']*\'', "", code)
        depth += bare.count("[") + bare.count("{") - bare.count("]") - bare.count("}")
        if depth and re.match(r"^\s*\[\[?[^\]=]*\]\]?\s*$", code):  # a table header
            depth = 0
    return bad


def test_every_key_has_a_reason():
    text = SPEC.read_text()
    assert not keys_without_reason(text), keys_without_reason(text)
    # planted: a key without a comment after the timing section's last key
    planted = text.replace("# ---- timing: end", "planted_limit_ns = 1\n# ---- timing: end")
    assert planted != text
    assert any("planted_limit_ns" in k for k in keys_without_reason(planted))
    # a trailing comment or one directly above is a reason; a blank line between is not
    assert not keys_without_reason("[a]\n# why\nx_v = 1\ny_v = 2  # why\n")
    assert keys_without_reason("[a]\n# why\n\nx_v = 1\n") == ["4: x_v = 1"]
    assert keys_without_reason("[a]\n# why\nx = [\n  1,\n  2,\n]\n") == []


# ============================================================================ SDC
def _num(tok: str) -> float | None:
    try:
        return float(tok)
    except ValueError:
        return None


def parse_sdc(text: str) -> dict:
    """{key: [values]} of the SDC commands in a Tcl/SDC text (comments and other commands ignored):
    period_ns per create_clock, clock_transition_ns, input/output_delay_ns, input_transition_ns,
    load (set_load), derate_early / derate_late (set_timing_derate -cell_delay), and "problems"
    (a value that is not a number, a derate that is not a cell-delay one)."""
    out: dict = {"problems": []}
    for raw in text.splitlines():
        line, _ = _code_part(raw)
        t = line.split()
        if not t:
            continue
        cmd = t[0]
        if cmd == "create_clock":
            vals = [t[i + 1] for i, x in enumerate(t[:-1]) if x == "-period"]
        elif cmd in SDC_COMMANDS:
            vals = [t[1]] if len(t) > 1 else ["<none>"]
        elif cmd == "set_timing_derate":
            opts = {x for x in t[1:] if x.startswith("-")}
            nums = [x for x in t[1:] if not x.startswith("-")]
            if "-cell_delay" not in opts or opts & {"-net_delay", "-cell_check"}:
                out["problems"].append(f"derate other than cell delays: {line.strip()}")
            kind = "derate_early" if "-early" in opts else "derate_late" if "-late" in opts else None
            if kind is None or len(nums) != 1:
                out["problems"].append(f"derate without -early/-late or one value: {line.strip()}")
                continue
            vals, cmd = nums, kind
        else:
            continue
        key = SDC_COMMANDS.get(cmd, cmd)
        for v in vals:
            x = _num(v)
            if x is None:
                out["problems"].append(f"{cmd}: {v} is not a number")
            else:
                out.setdefault(key, []).append(x)
    return out


def sdc_problems(name: str, text: str, want: dict, derates: list[dict]) -> list[str]:
    """What the SDC `text` (site `name`) states that differs from the spec: `want` its
    [timing.sdc.<name>] table, `derates` the [timing.derate.<corner>] table of every corner it is
    timed at (a file read at two corners must hold both corners' derates, so they must be equal)."""
    got = parse_sdc(text)
    bad = [f"{name}: {p}" for p in got.pop("problems")]
    stated = {("load" if k.startswith("load_") else k): v for k, v in want.items()}
    for key in sorted(set(stated) | set(got) - {"derate_early", "derate_late"}):
        if key not in stated:
            bad.append(f"{name}: {key} {got[key]} in use, not in the spec")
        elif key not in got:
            bad.append(f"{name}: {key} = {stated[key]} in the spec, not in use")
        elif any(not math.isclose(v, stated[key], rel_tol=1e-12, abs_tol=1e-12) for v in got[key]):
            bad.append(f"{name}: {key} {got[key]} in use, {stated[key]} in the spec")
    for d in derates:
        for kind, k in (("derate_early", "cell_early_factor"), ("derate_late", "cell_late_factor")):
            if got.get(kind) is None:
                bad.append(f"{name}: no set_timing_derate {kind[7:]} (spec {d[k]})")
            elif len(got[kind]) != 1 or not math.isclose(got[kind][0], d[k], rel_tol=1e-12):
                bad.append(f"{name}: {kind} {got[kind]} in use, {d[k]} in the spec")
    return bad


def tcl_with_env(tcl: str, env: dict) -> str:
    """A Tcl script with every $::env(NAME) replaced by env's value (a missing one stays)."""
    return re.sub(r"\$::env\((\w+)\)", lambda m: str(env.get(m.group(1), m.group(0))), tcl)


def block_paths() -> dict:
    """block/signoff.py's paths without touching the disk (RC rules from the spec, under $PDK_ROOT)."""
    p = {k: Path(f"/kit/{k}") for k in ("tech_lef", "hd_lef", "crtail_lef", "hd_lib", "platform")}
    p.update({f"crtail_lib_{c}": liberty.lib_path(c) for c in CORNERS})
    p.update({f"rcx_{c}": r for c, r in signoff.rc_rules(Path(os.environ.get("PDK_ROOT", "/pdk"))).items()})
    return p


def block_sta_env(corner: str, stage: Path = Path("/stage")) -> dict:
    """The environment block/signoff.py runs block/sta.tcl in at `corner` (its default --period-ns)."""
    period = signoff.parser().parse_args([]).period_ns
    return signoff.sta_env(stage, block_paths(), "exclude", corner, period)


def sdc_sites() -> list[tuple[str, str, str, list[str]]]:
    """(site, SDC text, [timing.sdc] name, corners it is timed at) of every SDC in use."""
    out = [(f"tests/cases/sta/{n}.sdc", (STA_CASES / f"{n}.sdc").read_text(), n, list(CORNERS))
           for n in ("chain", "iface", "latch")]
    sta_tcl = (ROOT / "block" / "sta.tcl").read_text()
    out += [(f"block/sta.tcl {c}", tcl_with_env(sta_tcl, block_sta_env(c)), "block", [c]) for c in CORNERS]
    out += [(f"tiler.views.sta_sdc {c}", tiler_views.sta_sdc(c, ["X0", "X1", "X2", "X3", "I_REF"]), "slice_macro", [c])
            for c in CORNERS]
    out += [("study.kit.sta_script", kit.sta_script(Path("n.v"), "top", Path("hd.lib"), ["X0"], ["Y0"]), "kit_1v8",
             ["kit_1v8"])]
    return out


def all_sdc_problems(sites, spec_data: dict) -> list[str]:
    bad = []
    for site, text, name, corners in sites:
        bad += sdc_problems(site, text, spec_data["timing"]["sdc"][name],
                            [spec_data["timing"]["derate"][c] for c in corners])
    return bad


def test_sdc_files_and_writers_state_the_spec():
    sites = sdc_sites()
    assert len(sites) == 8
    data = spec.load()
    bad = all_sdc_problems(sites, data)
    assert not bad, "\n".join(bad)
    for site, text, name, corners in sites:
        print(site, {k: v for k, v in parse_sdc(text).items() if k != "problems"})


def test_sdc_check_catches_a_changed_period():
    data = spec.load()
    sites = sdc_sites()
    chain = [s for s in sites if s[0].endswith("chain.sdc")]
    planted = [(s[0], s[1].replace("-period 2000", "-period 1500"), s[2], s[3]) for s in chain]
    assert any("period_ns [1500.0] in use, 2000" in p for p in all_sdc_problems(planted, data))
    # the block's period as block/signoff.py passes it
    env = block_sta_env("tt")
    env["PERIOD_NS"] = "1000"
    text = tcl_with_env((ROOT / "block" / "sta.tcl").read_text(), env)
    assert any("period_ns [1000.0]" in p for p in all_sdc_problems([("block tt", text, "block", ["tt"])], data))
    # a writer that drops its load
    kit_text = [s for s in sites if s[2] == "kit_1v8"][0][1]
    dropped = "\n".join(l for l in kit_text.splitlines() if not l.startswith("set_load"))
    assert any("load = 0.005 in the spec, not in use" in p
               for p in all_sdc_problems([("kit", dropped, "kit_1v8", ["kit_1v8"])], data))


def test_sdc_check_catches_a_changed_derate():
    data = spec.load()
    sites = sdc_sites()
    latch = [(s[0], s[1].replace("-late -cell_delay 1.10", "-late -cell_delay 1.05"), s[2], s[3])
             for s in sites if s[0].endswith("latch.sdc")]
    assert any("derate_late [1.05] in use" in p for p in all_sdc_problems(latch, data))
    env = block_sta_env("ss")
    env["DERATE_EARLY"] = "0.95"
    text = tcl_with_env((ROOT / "block" / "sta.tcl").read_text(), env)
    assert any("derate_early [0.95]" in p for p in all_sdc_problems([("block ss", text, "block", ["ss"])], data))
    # a derate gone, and one on net delays
    tiler_tt = tiler_views.sta_sdc("tt", ["X0"])
    gone = "\n".join(l for l in tiler_tt.splitlines() if "-early" not in l)
    assert any("no set_timing_derate early" in p for p in sdc_problems("t", gone, data["timing"]["sdc"]["slice_macro"],
                                                                     [data["timing"]["derate"]["tt"]]))
    net = tiler_tt + "set_timing_derate -late -net_delay 1.2\n"
    assert any("other than cell delays" in p for p in sdc_problems("t", net, data["timing"]["sdc"]["slice_macro"],
                                                                   [data["timing"]["derate"]["tt"]]))
    # a spec whose tt and ss derates differ cannot be met by one file read at both corners
    import copy
    other = copy.deepcopy(data)
    other["timing"]["derate"]["ss"]["cell_late_factor"] = 1.2
    chain = [s for s in sites if s[0].endswith("chain.sdc")]
    assert any("derate_late [1.1] in use, 1.2" in p for p in all_sdc_problems(chain, other))


def sdc_writers(root: Path = ROOT) -> set[str]:
    """Project files holding an SDC command or a derate (create_clock, set_load, set_input_transition,
    set_timing_derate, read_spef)."""
    pat = re.compile(r"\b(create_clock|set_load|set_input_transition|set_timing_derate|read_spef)\b")
    out = set()
    for d in PROJECT_DIRS:
        for f in (root / d).rglob("*"):
            if f.suffix in (".py", ".tcl", ".sdc") and f.is_file() and pat.search(f.read_text(errors="replace")):
                out.add(str(f.relative_to(root)))
    return out


def test_no_unchecked_sdc_writer():
    extra = sdc_writers() - SDC_SITES
    assert not extra, f"SDC or derate written outside the checked sites: {sorted(extra)}"


# ============================================================================ Liberty limits
def liberty_limit_problems(text: str, policy: dict) -> list[str]:
    """The file's max_transition / max_capacitance against the policy (spec [timing.liberty]),
    recomputed from its own tables: default and every output max_transition = max_transition_ns
    (within the slew index); an input's = max_transition_ns unless an output it drives is slower
    than that already, then the largest slew (rounded down to max_transition_in_step_ns) at which
    every transition table from it stays within it at every load; max_capacitance = the largest
    load (rounded down to max_capacitance_step_ff, at most the load index) at which every
    transition table of the output, at its related pin's max_transition, stays within it."""
    mt = float(policy["max_transition_ns"])
    lib = parse_liberty(text)
    tmpl = {str(g.args[0]): g for g in lib.get_groups("lu_table_template")}["crs_delay"]
    slews = np.array([float(x) for x in str(tmpl["index_1"][0] if isinstance(tmpl["index_1"], list)
                                             else tmpl["index_1"]).strip('"').split(",")])
    loads = np.array([float(x) for x in str(tmpl["index_2"][0] if isinstance(tmpl["index_2"], list)
                                             else tmpl["index_2"]).strip('"').split(",")])
    bad = []
    if mt > slews[-1]:
        bad.append(f"policy max_transition {mt} beyond the slew index {slews[-1]}")
    dmt = lib["default_max_transition"]
    if dmt is None or float(dmt) != mt:
        bad.append(f"default_max_transition {dmt}, policy {mt}")
    for g in lib.get_groups("cell"):
        cell = str(g.args[0]).strip('"')
        pins = {str(p.args[0]): p for p in g.get_groups("pin")}
        tabs: dict[str, list[np.ndarray]] = {}   # related pin -> its transition tables
        outs: dict[str, list[tuple[str, np.ndarray]]] = {}
        for n, p in pins.items():
            for t in p.get_groups("timing"):
                rel = str(t["related_pin"]).strip('"')
                for kind in ("rise_transition", "fall_transition"):
                    for tab in t.get_groups(kind):
                        v = np.asarray(tab.get_array("values"), dtype=float)
                        tabs.setdefault(rel, []).append(v)
                        outs.setdefault(n, []).append((rel, v))
        if not tabs:
            continue
        for n, p in pins.items():
            d = str(p["direction"])
            has = p["max_transition"]
            if d == "output" and n in outs:
                if has is None or float(has) != mt:
                    bad.append(f"{cell}/{n}: output max_transition {has}, policy {mt}")
            elif d == "input" and n not in table.BIASES:
                want = mt
                ts = tabs.get(n, [])
                if not all(liberty.row_at(v, slews, mt)[0] <= mt for v in ts):
                    r = [liberty.reach(slews, v[:, j], mt) for v in ts for j in range(len(loads))]
                    want = None if None in r else liberty.round_down(min(r), policy["max_transition_in_step_ns"])
                if has is None or want is None or float(has) != float(liberty.written(want)):
                    bad.append(f"{cell}/{n}: input max_transition {has}, policy gives {want}")
        for n, lst in outs.items():
            p = pins[n]
            caps = []
            for rel, v in lst:
                s = pins[rel]["max_transition"]
                r = liberty.reach(loads, liberty.row_at(v, slews, float(s) if s is not None else mt), mt)
                caps.append(r)
            want = None if None in caps else liberty.round_down(min(caps, default=loads[-1]), policy["max_capacitance_step_ff"])
            has = p["max_capacitance"]
            if has is None or want is None or float(has) != float(liberty.written(want)):
                bad.append(f"{cell}/{n}: max_capacitance {has}, policy gives {want}")
    return bad


@pytest.fixture(scope="module")
def lib_texts() -> dict[str, str]:
    return {c: liberty.lib_path(c).read_text() for c in ch.CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_limits_follow_the_policy(corner, lib_texts):
    pol = spec.value("timing.liberty")
    bad = liberty_limit_problems(lib_texts[corner], pol)
    assert not bad, "\n".join(bad)
    # the writer reads the same policy
    assert liberty.policy() == pol


def test_liberty_check_catches_a_changed_limit(lib_texts):
    pol = spec.value("timing.liberty")
    text = lib_texts["tt"]
    # a max_capacitance nudged by one step
    i = text.index("max_capacitance : ", text.index("cell (crs_latch_x1)"))
    j = text.index(";", i)
    v = float(text[i + len("max_capacitance : "):j])
    planted = text[:i] + f"max_capacitance : {liberty.written(v + 0.01):g}" + text[j:]
    assert any("crs_latch_x1/" in p and "max_capacitance" in p for p in liberty_limit_problems(planted, pol))
    # an output's max_transition changed
    i = text.index("max_transition : 200;", text.index("pin (Y)", text.index("cell (crs_buf_x1)")))
    planted = text[:i] + "max_transition : 150;" + text[i + len("max_transition : 200;"):]
    assert any("crs_buf_x1/Y: output max_transition 150" in p for p in liberty_limit_problems(planted, pol))
    # crs_c2d's A (limited below the slew index) changed
    i = text.index("max_transition : ", text.index("pin (A)", text.index("cell (crs_c2d)")))
    j = text.index(";", i)
    planted = text[:i] + "max_transition : 100" + text[j:]
    assert any("crs_c2d/A: input max_transition 100" in p for p in liberty_limit_problems(planted, pol))
    # and a policy other than the files'
    assert any("default_max_transition" in p for p in liberty_limit_problems(text, dict(pol, max_transition_ns=150)))


def liberty_rc_problems(texts: dict[str, str], rc: dict) -> list[str]:
    """Each Liberty file's parasitics are the extraction [timing.rc] liberty_<corner> names (its header
    says what its netlists were extracted by)."""
    bad = []
    for c, text in texts.items():
        tool = rc[f"liberty_{c}"].split()[0]
        if not re.search(rf"on the {tool}-extracted netlists", text[:4000], re.I):
            bad.append(f"{c}: the Liberty header does not name {rc[f'liberty_{c}']} extraction")
    return bad


def test_liberty_rc_is_the_stated_extraction(lib_texts):
    rc = spec.value("timing.rc")
    assert not liberty_rc_problems(lib_texts, rc)
    assert liberty_rc_problems(lib_texts, dict(rc, liberty_ss="calibre max"))


# ============================================================================ corner <-> RC pairs
EXTRACT_LOOP = re.compile(r"foreach corner \$::env\(RC_CORNERS\) \{[^}]*?"
                          r"extract_parasitics -ext_model_file \$::env\(RCX_RULES_\$corner\)[^}]*?"
                          r"write_spef \$out/block_\$corner\.spef", re.S)


def block_rc_pairs(flow_tcl: str, or_env: dict, sta_envs: dict[str, dict]) -> tuple[dict[str, str], list[str]]:
    """{STA corner: the RC rules file its SPEF was extracted with}: block/sta.tcl at corner c reads
    SPEF block_<x>.spef, which block/flow.tcl writes from RCX_RULES_<x> (its per-corner loop)."""
    bad, pairs = [], {}
    if not EXTRACT_LOOP.search(flow_tcl):
        return {}, ["block/flow.tcl: no per-corner extraction loop (RCX_RULES_$corner -> block_$corner.spef)"]
    flow_corners = or_env.get("RC_CORNERS", "").split()
    for c, env in sta_envs.items():
        m = re.fullmatch(r"block_(\w+)\.spef", Path(env["SPEF"]).name)
        if not m or m.group(1) not in flow_corners:
            bad.append(f"STA {c}: SPEF {env['SPEF']} is none the flow writes ({flow_corners})")
            continue
        pairs[c] = or_env[f"RCX_RULES_{m.group(1)}"]
    return pairs, bad


def rc_problems(pairs: dict[str, str], rc: dict) -> list[str]:
    """The pairs in use against [timing.rc]: tt on block_tt (the kit's nominal RC), ss on block_ss (its
    maximum RC), both from the kit's rules folder."""
    bad = []
    if ".nom." not in rc["block_tt"] or ".max." not in rc["block_ss"]:
        bad.append(f"spec: tt must be timed on nominal RC, ss on maximum RC ({rc['block_tt']}, {rc['block_ss']})")
    for c in CORNERS:
        got = pairs.get(c)
        if got is None:
            bad.append(f"{c}: no RC rules in use")
        elif Path(got).name != rc[f"block_{c}"] or not str(Path(got).parent).endswith(rc["kit_rules_dir"]):
            bad.append(f"{c}: timed on {got}, the spec says {rc['kit_rules_dir']}/{rc[f'block_{c}']}")
    return bad


def block_rc_in_use() -> tuple[str, dict, dict]:
    paths = block_paths()
    fp = {"die": (0, 0, 10, 10), "core": (1, 1, 9, 9)}
    or_env = signoff.openroad_env(Path("/stage"), paths, fp, True, "route", None)
    return (ROOT / "block" / "flow.tcl").read_text(), or_env, {c: block_sta_env(c) for c in CORNERS}


def test_block_corners_read_the_stated_rc():
    flow, or_env, sta_envs = block_rc_in_use()
    pairs, bad = block_rc_pairs(flow, or_env, sta_envs)
    rc = spec.value("timing.rc")
    assert not bad and not rc_problems(pairs, rc), bad + rc_problems(pairs, rc)
    print(pairs)
    for c in CORNERS:  # the kit holds the files (a wrong $PDK_ROOT fails here)
        assert Path(pairs[c]).is_file(), pairs[c]


def test_rc_check_catches_a_swapped_pair():
    flow, or_env, sta_envs = block_rc_in_use()
    rc = spec.value("timing.rc")
    swapped = dict(or_env, RCX_RULES_tt=or_env["RCX_RULES_ss"], RCX_RULES_ss=or_env["RCX_RULES_tt"])
    pairs, bad = block_rc_pairs(flow, swapped, sta_envs)
    assert not bad and len(rc_problems(pairs, rc)) == 2
    # the STA reading the other corner's SPEF
    crossed = {"tt": sta_envs["ss"], "ss": sta_envs["ss"]}
    assert rc_problems(block_rc_pairs(flow, or_env, crossed)[0], rc)
    # one extraction for both (the flow's loop gone)
    one = flow.replace("write_spef $out/block_$corner.spef", "write_spef $out/block.spef")
    assert block_rc_pairs(one, or_env, sta_envs)[1]
    # a spec pairing ss with the nominal RC
    assert rc_problems(block_rc_pairs(flow, or_env, sta_envs)[0], dict(rc, block_ss=rc["block_tt"]))
