"""netgen LVS with the sky130A setup file.

Runs ``netgen -batch lvs "lay.spice CELL" "sch.spice CELL" sky130A_setup.tcl lvs_report.txt -json``
in the work dir and parses the text report.

Pass criterion: "Circuits match uniquely." as the final result, no
"Property errors were found." (a W/L mismatch prints both lines), and the top cell's pin lists equivalent.

Findings (netgen 1.5.321): the schematic's W/L are plain microns (``W=0.42 L=0.15``);
``W=0.42u`` or ``w=420n`` give property errors against Magic's netlist (Magic writes
``w=0.42 l=0.15``). Source/drain are permutable. A top-level pin mismatch prints
``**Mismatch**`` in the pin table and "Final result: Top level cell failed pin matching.".
A layout whose labels are not ports gives "(no pin, node is X)" rows and fails the same way.
A failed run names its causes (`diagnose`, CAUSES): pins, swapped, nets + open/short,
devices, properties; tests/cases/lvs/ pins each to a real netgen report.
"""

from __future__ import annotations

import re
from pathlib import Path

from ._common import (
    LvsResult,
    ToolError,
    existing_file,
    kit_file,
    prepare_workdir,
    require_tool,
    run_tool,
    write_json,
)


CAUSES = ("pins", "swapped", "connections", "nets", "open", "short", "devices", "properties", "other")
"""Why a netgen LVS failed, as `diagnose` names it (several may hold at once):

pins:       the top cell's pin lists differ (a "**Mismatch**" / "(no matching pin)" /
            "(no pin, node is X)" row, or "failed pin matching"). A short between two
            pins also shows here, because one layout port disappears.
swapped:    equal device and net counts, but "Networks match locally but not globally.
            Probably connections are swapped." with the pin lists equivalent: what netgen
            1.5.321 reports when the two exchanged labels sit on nets the circuit cannot
            tell apart without them (crs_buf_x1's A / A_N). Labels exchanged between nets
            the circuit does tell apart (S / A of a mux, CK / CK_N of the dmux) give "pins"
            instead, the exchange shown in `pin_pairs`.
connections: equal device and net counts, and a "NET mismatches" table of class fragments
            (netgen's name for nets that connect to other device pins, or to other counts of
            them, than their counterparts): a wire that lands on the wrong pin, as a
            differential pair crossed between two subcircuits or a tie to the wrong rail in a
            hierarchical netlist. The fragments' net pairs are in `net_pairs`. Not named
            when netgen already said "connections are swapped" (swapped).
nets:       the net counts differ.
open:       the layout has more nets (a wire cut, a net split in two), or a schematic pin's
            net is an unnamed layout node ("(no pin, node is a_1_2#)": the pin's label is
            cut off its net; netgen does not count a net without devices, so the net
            counts stay equal).
short:      the layout has fewer nets (two merged), or a schematic pin's net is another
            layout pin's ("(no pin, node is Y_N) | A_N").
devices:    the device counts differ, in total or in one device class.
properties: "Property errors were found." (W, L, m/nf differ on matched devices).
other:      the circuits do not match uniquely and none of the above is reported.
"""

_COUNT = re.compile(r"^Number of (devices|nets):\s*(\d+)[^|]*\|Number of \1:\s*(\d+)", re.M)


def _last_block(text: str, head: str) -> str:
    """From the last line starting with `head` to the next line of dashes that closes its table."""
    i = text.rfind(head)
    if i < 0:
        return ""
    block = text[i:]
    lines = block.splitlines()
    # a table is: head, "Circuit 1 | Circuit 2", a ruler, rows, a closing ruler
    out = []
    rulers = 0
    for ln in lines:
        out.append(ln)
        if ln.startswith("-----"):
            rulers += 1
            if rulers == 2:
                break
    return "\n".join(out)


def diagnose(text: str, passed: bool) -> tuple[list[str], list[str]]:
    """Name why a netgen report failed: (causes, evidence lines), causes from CAUSES in that
    order. Circuit 1 is the layout, circuit 2 the schematic (the order `lvs` passes them).
    A passed report has no causes."""
    if passed:
        return [], []
    causes: list[str] = []
    evidence: list[str] = []

    def add(cause: str, *lines: str) -> None:
        if cause not in causes:
            causes.append(cause)
        evidence.extend(ln.rstrip() for ln in lines if ln.rstrip() not in evidence)

    pins = _last_block(text, "Subcircuit pins:")
    bad_pins = [ln for ln in pins.splitlines()
                if "**Mismatch**" in ln or "(no matching pin)" in ln or "(no pin, node is" in ln]
    if bad_pins or re.search(r"^Final result:.*failed pin matching", text, flags=re.M):
        add("pins", *bad_pins)
    # a schematic pin whose net is a layout node without a pin: "(no pin, node is X) | P".
    # X another layout pin: two pins' nets are one (short); X unnamed: P's label no longer
    # reaches its net (open: the layout pin P is left on a net of its own, "(no matching pin)")
    rows = [[c.replace("**Mismatch**", "").strip() for c in ln.split("|", 1)]
            for ln in pins.splitlines()[3:] if "|" in ln]
    lay_pins = {r[0] for r in rows if not r[0].startswith("(")}
    for ln in bad_pins:
        m = re.match(r"\(no pin, node is (\S+)\)", ln.strip())
        if m:
            add("short" if m.group(1) in lay_pins else "open", ln)
    summary = _last_block(text, "Subcircuit summary:")
    counts = {kind: (int(a), int(b), m.group(0)) for m in _COUNT.finditer(summary)
              for kind, a, b in [m.groups()]}
    counts_agree = all(a == b for a, b, _ in counts.values())
    if "Probably connections are swapped." in text and counts_agree:
        add("swapped", "Networks match locally but not globally.", "Probably connections are swapped.")
    fragments = net_pairs(text)
    if fragments and "swapped" not in causes and counts and counts_agree:
        add("connections", *(f"Net: {lay} | Net: {sch}" for lay, sch in fragments))
    if "nets" in counts and counts["nets"][0] != counts["nets"][1]:
        lay, sch, line = counts["nets"]
        add("nets", line)
        add("open" if lay > sch else "short")
    dev_lines = [ln for ln in summary.splitlines() if "**Mismatch**" in ln and not ln.startswith("Number of nets")]
    if dev_lines:
        add("devices", *dev_lines)
    if "Property errors were found." in text:
        props = re.findall(r"^.* vs\. .*:\n(?:\s+\S+ circuit1:.*\n)+", text, flags=re.M)
        add("properties", "Property errors were found.", *[ln for blk in props for ln in blk.splitlines()])
    if not causes:
        finals = re.findall(r"^Final result:.*$", text, flags=re.M)
        add("other", *(finals[-1:] or ["(no Final result line)"]))
    return [c for c in CAUSES if c in causes], evidence


def pin_pairs(text: str) -> list[tuple[str, str]]:
    """(layout pin, schematic pin) of every row of the top cell's pin table where netgen
    matched a layout pin to a schematic pin of another name ("A | A_N **Mismatch**"). Two
    labels exchanged in layout give both pairs (A, A_N) and (A_N, A)."""
    pins = _last_block(text, "Subcircuit pins:")
    out = []
    for ln in pins.splitlines()[3:]:
        if "|" not in ln:
            continue
        lay, sch = (c.replace("**Mismatch**", "").strip() for c in ln.split("|", 1))
        if lay and sch and not lay.startswith("(") and not sch.startswith("(") and lay != sch:
            out.append((lay, sch))
    return out


def net_pairs(text: str) -> list[tuple[str, str]]:
    """(layout net, schematic net) of each fragment in the last "NET mismatches" table: the
    nets netgen could not match because their connections differ."""
    i = text.rfind("NET mismatches:")
    if i < 0:
        return []
    out = []
    for ln in text[i:].splitlines()[1:]:
        if ln.startswith(("Netlists", "Final result", "Subcircuit", "DEVICE mismatches")):
            break
        m = re.match(r"^Net:\s*(\S+)\s*\|Net:\s*(\S+)", ln)
        if m:
            out.append((m.group(1), m.group(2)))
    return out


def parse_netgen_report(text: str) -> dict:
    """Parse a netgen LVS text report into the fields of LvsResult (without paths)."""
    finals = re.findall(r"^Final result:\s*(.*)$", text, flags=re.M)
    final = finals[-1].strip() if finals else ""
    unique = "Circuits match uniquely." in final
    match = final.startswith("Circuits match")
    property_errors = "Property errors were found." in text
    # The last "Subcircuit pins:" table belongs to the top cell.
    pin_ok = False
    mismatches: list[str] = []
    idx = text.rfind("Subcircuit pins:")
    if idx >= 0:
        block = text[idx:]
        end = re.search(r"^(Cell pin lists.*)$", block, flags=re.M)
        table = block[: end.start()] if end else block
        mismatches = [ln.strip() for ln in table.splitlines() if "**Mismatch**" in ln]
        pin_ok = bool(end) and "are equivalent" in end.group(1) and not mismatches
    if "failed pin matching" in final:
        pin_ok = False
    passed = unique and not property_errors and pin_ok
    causes, evidence = diagnose(text, passed)
    return {
        "match": match,
        "unique": unique,
        "property_errors": property_errors,
        "pins_match": pin_ok,
        "passed": passed,
        "final_result": final,
        "pin_mismatches": mismatches,
        "causes": causes,
        "evidence": evidence,
        "pin_pairs": pin_pairs(text) if not passed else [],
        "net_pairs": net_pairs(text) if not passed else [],
    }


def lvs(
    layout_spice: Path,
    layout_cell: str,
    schematic_spice: Path,
    schematic_cell: str,
    workdir: Path,
) -> LvsResult:
    """Compare `layout_cell` in `layout_spice` with `schematic_cell` in `schematic_spice`.

    Writes lvs_report.txt (netgen), lvs_report.json (netgen -json), netgen.log and
    lvs.json (this summary) in `workdir`. Returns LvsResult; check `.passed`.
    """
    netgen = require_tool("netgen")
    setup = kit_file("libs.tech/netgen/sky130A_setup.tcl")
    lay = existing_file(layout_spice, "layout netlist")
    sch = existing_file(schematic_spice, "schematic netlist")
    wd = prepare_workdir(workdir)
    report = wd / "lvs_report.txt"
    for p in (report, wd / "lvs_report.json"):
        if p.exists():
            p.unlink()
    for p in (lay, sch, setup):
        if " " in str(p):
            raise ToolError(f"netgen cannot take a path with spaces: {p}")
    out, dt = run_tool(
        [
            netgen,
            "-batch",
            "lvs",
            f"{lay} {layout_cell}",
            f"{sch} {schematic_cell}",
            str(setup),
            str(report),
            "-json",
        ],
        cwd=wd,
        log_name="netgen.log",
    )
    if not report.is_file():
        raise ToolError(f"netgen wrote no report (log: {wd / 'netgen.log'})")
    text = report.read_text(errors="replace")
    fields = parse_netgen_report(text)
    if not fields["final_result"]:
        raise ToolError(f"netgen report has no 'Final result' line ({report})")
    res = LvsResult(report_path=report, runtime_s=round(dt, 3), **fields)
    write_json(
        wd / "lvs.json",
        {
            "layout": [lay, layout_cell],
            "schematic": [sch, schematic_cell],
            **{k: v for k, v in vars(res).items()},
        },
    )
    return res
