"""Magic (sky130A tech) DRC and extraction on one GDS file, run in batch mode.

Magic is started as ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
script.tcl`` in the work dir. The Tcl scripts print lines prefixed with ``@@VERIFY`` so that the
output can be parsed without depending on Magic's own chatter.

Findings (Magic 8.3.629, sky130A tech):

* DRC: ``drc listall why`` only reports error tiles *inside the current box*. Error markers of
  width rules lie outside the offending shape (e.g. a 0.10 um met1 line at the cell's right edge
  gets a marker just right of it), so with ``select top cell`` alone such errors are silently
  lost. The box is therefore grown by a margin (default 5 um) before ``drc check`` and
  ``drc listall why``. ``drc list count total`` / ``drc count total`` are not used: they gave 4 on a
  test with li.1/li.3/li.c1 errors plus a missed met1.1 error, grown box or not; the count returned here is the number of error
  rectangles that ``drc listall why`` lists. Magic splits one error region into several
  rectangles, so the count is an upper bound of the number of distinct violations; use it as
  "zero or not".
* ``gds readonly true`` is fine for both DRC and extraction (``extract`` writes ``.ext`` files
  in the work dir, not the GDS).
* Ports: a text on the label purpose (li1 67/5, met1 68/5, met2 69/5) alone only *names* the net;
  the net is not a port of the extracted subckt. A text is a port when it sits on a pin shape
  of the same layer (67/16 + 67/5 text, 68/16 + 68/5, 69/16 + 69/5) or is itself on the pin
  purpose (text on 67/16). ``ports="all_labels"`` runs ``port makeall`` after loading, which turns
  every label (also internal-net labels) into a port; it works with ``gds readonly true``.
* Substrate: an nfet's bulk is Magic's substrate node. If a p-tap (tap+psdm) carries a label, the
  substrate net takes that name (label 'B' on the tap -> bulk net "B"; it is a port only if the
  label is a pin as above). With an unlabelled tap it is named after the tap node
  (e.g. "a_300_n10#") and is no port; with no tap at all it is "VSUBS".
"""

from __future__ import annotations

import re
import time
from pathlib import Path
from typing import Literal

from ._common import (
    DrcResult,
    ToolError,
    existing_file,
    kit_file,
    prepare_workdir,
    require_tool,
    run_tool,
    write_json,
)

MARK = "@@VERIFY"
ExtractMode = Literal["lvs", "pex", "pexrc", "lvs+pex"]
PortMode = Literal["pins", "all_labels"]


def _magicrc() -> Path:
    return kit_file("libs.tech/magic/sky130A.magicrc")


def _tcl_str(s: str) -> str:
    """Quote a string for Tcl with braces (paths/cell names with spaces or $)."""
    if any(c in s for c in "{}\\\n"):
        raise ToolError(f"unsupported characters in Magic argument {s!r}")
    return "{" + s + "}"


def flatten_gds(gds: Path, top: str, out: Path) -> Path:
    """Write `top` of `gds`, flattened (all levels, pruned), to `out` with the klayout module.

    Magic's own ``gds flatglob *`` gave an empty top cell on klayout-written GDS (8.3.629).
    """
    try:
        import klayout.db as kdb
    except ImportError:
        raise ToolError("flatten=True needs the klayout Python module") from None
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"cell not found in GDS: {top} ({gds})")
    ly.flatten(cell.cell_index(), -1, True)
    ly.write(str(out), kdb.SaveLayoutOptions())
    return out


def _read_gds_tcl(gds: Path, top: str) -> str:
    """Tcl that reads `gds` read-only, checks that `top` exists and loads it."""
    lines = ["gds readonly true"]
    lines += [
        f"gds read {_tcl_str(str(gds))}",
        f"if {{[lsearch -exact [cellname list allcells] {_tcl_str(top)}] < 0}} {{",
        f'    puts "{MARK} NOCELL"',
        "    quit -noprompt",
        "}",
        f"load {_tcl_str(top)}",
        "select top cell",
    ]
    return "\n".join(lines) + "\n"


def _run_magic(script: str, workdir: Path, name: str) -> str:
    magic = require_tool("magic")
    rc = _magicrc()
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script)
    out, _ = run_tool(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
        cwd=workdir,
        log_name=f"{name}.log",
    )
    if f"{MARK} NOCELL" in out:
        raise ToolError(f"cell not found in GDS (log: {workdir / (name + '.log')})")
    if f"{MARK} DONE" not in out:
        raise ToolError(f"magic script did not finish (log: {workdir / (name + '.log')})")
    return out


def magic_drc(
    gds: Path,
    top: str,
    workdir: Path,
    *,
    margin_um: float = 5.0,
    flatten: bool = False,
) -> DrcResult:
    """Run Magic full DRC (style drc(full), euclidean on) on cell `top` of `gds`.

    Writes magic_drc.tcl / magic_drc.log / magic_drc.json in `workdir`.
    errors: (rule text as Magic prints it, e.g. "Metal1 width < 0.14um (met1.1)", rectangles).
    flatten=True checks a flattened copy (<top>_flat.gds in workdir, made with klayout).
    """
    gds = existing_file(gds, "GDS file")
    wd = prepare_workdir(workdir)
    if flatten:
        gds = flatten_gds(gds, top, wd / f"{top}_flat.gds")
    script = _read_gds_tcl(gds, top) + "\n".join(
        [
            f"box grow c {margin_um}um",
            "drc style drc(full)",
            "drc euclidean on",
            "drc check",
            "drc catchup",
            f'puts "{MARK} SCALE [cif scale out]"',
            "set why [drc listall why]",
            "foreach {rule boxes} $why {",
            f'    puts "{MARK} RULE [llength $boxes] $rule"',
            f'    foreach b $boxes {{ puts "{MARK} BOX $b" }}',
            "}",
            f'puts "{MARK} DONE"',
            "quit -noprompt",
        ]
    ) + "\n"
    t0 = time.monotonic()
    out = _run_magic(script, wd, "magic_drc")
    dt = time.monotonic() - t0

    scale = 1.0
    errors: list[tuple[str, int]] = []
    boxes: dict[str, list[list[float]]] = {}
    current: str | None = None
    for line in out.splitlines():
        if not line.startswith(MARK + " "):
            continue
        _, kind, *rest = line.split(" ", 2)
        arg = rest[0] if rest else ""
        if kind == "SCALE":
            scale = float(arg)
        elif kind == "RULE":
            n, _, rule = arg.partition(" ")
            errors.append((rule, int(n)))
            current = rule
            boxes.setdefault(rule, [])
        elif kind == "BOX" and current is not None:
            nums = [float(v) * scale for v in re.findall(r"-?\d+(?:\.\d+)?", arg)]
            boxes[current].append([round(v, 4) for v in nums])
    count = sum(n for _, n in errors)
    res = DrcResult(count=count, errors=errors, tool="magic", runtime_s=round(dt, 3))
    res.report_path = wd / "magic_drc.json"
    write_json(
        res.report_path,
        {
            "tool": "magic",
            "gds": gds,
            "top": top,
            "count": count,
            "errors": [{"rule": r, "count": n} for r, n in errors],
            "boxes_um": boxes,
            "runtime_s": res.runtime_s,
            "log": wd / "magic_drc.log",
        },
    )
    return res


def _ext2spice_tcl(top: str, mode: ExtractMode) -> tuple[str, str]:
    out_name = f"{top}_{mode}.spice"
    q = _tcl_str(out_name)
    if mode == "lvs":
        cmds = ["ext2spice lvs", f"ext2spice -o {q}"]
    elif mode == "pex":
        cmds = ["ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {q}"]
    elif mode == "lvs+pex":
        # one extraction, two netlists: <top>_lvs.spice (returned) and <top>_pex.spice beside it
        out_name = f"{top}_lvs.spice"
        cmds = ["ext2spice lvs", f"ext2spice -o {_tcl_str(out_name)}", "ext2spice cthresh 0",
                f"ext2spice -o {_tcl_str(f'{top}_pex.spice')}"]
    elif mode == "pexrc":
        cmds = [
            "ext2sim labels on",
            "ext2sim",
            "extresist tolerance 10",
            "extresist all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice rthresh 0",
            "ext2spice extresist on",
            f"ext2spice -o {q}",
        ]
    else:
        raise ValueError(f"unknown extraction mode {mode!r} (lvs, pex, pexrc)")
    return "\n".join(cmds) + "\n", out_name


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """Return the port names of `.subckt cell` in a SPICE file (handles '+' continuations)."""
    lines = Path(spice).read_text().splitlines()
    for i, line in enumerate(lines):
        toks = line.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1] == cell:
            ports = toks[2:]
            for cont in lines[i + 1 :]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            return [p for p in ports if "=" not in p]
    raise ToolError(f"no .subckt {cell} in {spice}")


def magic_extract(
    gds: Path,
    top: str,
    workdir: Path,
    mode: ExtractMode = "lvs",
    *,
    ports: PortMode = "pins",
    flatten: bool = False,
) -> Path:
    """Extract cell `top` of `gds` with Magic and return the SPICE netlist path.

    mode "lvs":   ``extract all; ext2spice lvs`` -> <top>_lvs.spice (devices only; use for LVS).
    mode "pex":   as lvs plus ``ext2spice cthresh 0`` -> <top>_pex.spice (all parasitic C).
    mode "lvs+pex": one extraction writing both (<top>_lvs.spice returned, <top>_pex.spice beside it).
    mode "pexrc": ext2sim + ``extresist all`` + R and C -> <top>_pexrc.spice (nets renamed:
                  not for LVS).
    ports "pins": only labels on pin shapes (X/16 + X/5 text, or text on X/16) become ports.
    ports "all_labels": ``port makeall`` first, so every label becomes a port.
    flatten=True extracts a flattened copy (<top>_flat.gds, made with klayout): one subckt.
    Writes magic_extract_<mode>.{tcl,log,json} and the .ext files in `workdir`.
    The subckt's port order is Magic's; connect test benches by name.
    """
    gds = existing_file(gds, "GDS file")
    wd = prepare_workdir(workdir)
    e2s, out_name = _ext2spice_tcl(top, mode)
    if flatten:
        gds = flatten_gds(gds, top, wd / f"{top}_flat.gds")
    script = _read_gds_tcl(gds, top)
    if ports == "all_labels":
        script += "port makeall\n"
    elif ports != "pins":
        raise ValueError(f"unknown ports mode {ports!r} (pins, all_labels)")
    script += "extract do local\nextract all\n" + e2s + f'puts "{MARK} DONE"\nquit -noprompt\n'
    spice = wd / out_name
    if spice.exists():
        spice.unlink()
    t0 = time.monotonic()
    name = f"magic_extract_{mode.replace('+', '_')}"
    _run_magic(script, wd, name)
    dt = time.monotonic() - t0
    if not spice.is_file():
        raise ToolError(f"magic wrote no netlist {spice} (log: {wd / (name + '.log')})")
    port_list = subckt_ports(spice, top)
    devices = sum(
        1 for ln in spice.read_text().splitlines() if ln[:1] in ("X", "x", "M", "m")
    )
    write_json(
        wd / f"{name}.json",
        {
            "tool": "magic",
            "mode": mode,
            "gds": gds,
            "top": top,
            "spice": spice,
            "ports": port_list,
            "devices": devices,
            "runtime_s": round(dt, 3),
        },
    )
    return spice
