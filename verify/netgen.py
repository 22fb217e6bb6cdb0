"""netgen LVS with the sky130A setup file.

Runs ``netgen -batch lvs "lay.spice CELL" "sch.spice CELL" sky130A_setup.tcl lvs_report.txt -json``
in the work dir and parses the text report.

Pass criterion (RECIPES.md): "Circuits match uniquely." as the final result, no
"Property errors were found.", and the top cell's pin lists equivalent.

Findings (netgen 1.5.321): the schematic's W/L are plain microns (``W=0.42 L=0.15``);
``W=0.42u`` or ``w=420n`` give property errors against Magic's netlist (Magic writes
``w=0.42 l=0.15``). Source/drain are permutable. A top-level pin mismatch prints
``**Mismatch**`` in the pin table and "Final result: Top level cell failed pin matching.".
A layout whose labels are not ports gives "(no pin, node is X)" rows and fails the same way.
"""

from __future__ import annotations

import re
from pathlib import Path

from ._common import (
    DEFAULT_TIMEOUT_S,
    LvsResult,
    ToolError,
    existing_file,
    kit_file,
    prepare_workdir,
    require_tool,
    run_tool,
    write_json,
)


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
    return {
        "match": match,
        "unique": unique,
        "property_errors": property_errors,
        "pins_match": pin_ok,
        "passed": unique and not property_errors and pin_ok,
        "final_result": final,
        "pin_mismatches": mismatches,
    }


def lvs(
    layout_spice: Path,
    layout_cell: str,
    schematic_spice: Path,
    schematic_cell: str,
    workdir: Path,
    *,
    timeout: float = DEFAULT_TIMEOUT_S,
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
        timeout=timeout,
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
