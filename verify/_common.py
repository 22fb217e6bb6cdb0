"""Shared helpers for the sign-off tool wrappers: errors, tool lookup, subprocess runs, reports."""

from __future__ import annotations

import dataclasses
import json
import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Sequence


class ToolError(RuntimeError):
    """A sign-off tool could not be run (missing binary/PDK, crash, unparsable output).

    The message is a single line that says what failed and, where useful, which log to read.
    A design that *fails* DRC or LVS is not a ToolError: that is reported in the result.
    """


@dataclass
class DrcResult:
    """Outcome of one DRC run.

    count:   total number of error markers (Magic: error rectangles; KLayout: <item> elements).
    errors:  (rule text, marker count) per rule, in the tool's order.
    tool:    "magic" or "klayout".
    report_path: JSON report written by the wrapper (raw tool output sits next to it).
    runtime_s: wall time of the tool run.
    """

    count: int
    errors: list[tuple[str, int]]
    tool: str = ""
    report_path: Path | None = None
    runtime_s: float = 0.0

    @property
    def clean(self) -> bool:
        return self.count == 0


@dataclass
class LvsResult:
    """Outcome of one netgen LVS run.

    match:           the top-level final result says the circuits match (uniquely or not).
    unique:          the report says "Circuits match uniquely."
    property_errors: the report says "Property errors were found." (W/L/m mismatch).
    pins_match:      the top cell's pin lists are equivalent (no "**Mismatch**", no
                     "failed pin matching").
    passed:          unique and not property_errors and pins_match.
    final_result:    the text after "Final result:" (last occurrence).
    pin_mismatches:  lines of the top cell's pin table that carry "**Mismatch**".
    causes:          why a failed run failed, from verify.netgen.CAUSES ("pins", "swapped",
                     "connections", "nets" with "open" (layout has more nets) or "short"
                     (fewer), "devices", "properties", "other"); empty when passed.
    evidence:        the report lines each cause was read from.
    pin_pairs:       (layout pin, schematic pin) rows of the pin table whose names differ: two
                     labels exchanged in layout show as (A, A_N) and (A_N, A).
    net_pairs:       (layout net, schematic net) of each "NET mismatches" fragment: nets whose
                     connections differ (cause "connections").
    report_path:     netgen's text report (out.txt); the JSON summary sits next to it.
    """

    match: bool
    unique: bool
    property_errors: bool
    report_path: Path
    pins_match: bool = False
    passed: bool = False
    final_result: str = ""
    pin_mismatches: list[str] = field(default_factory=list)
    causes: list[str] = field(default_factory=list)
    evidence: list[str] = field(default_factory=list)
    pin_pairs: list[tuple[str, str]] = field(default_factory=list)
    net_pairs: list[tuple[str, str]] = field(default_factory=list)
    runtime_s: float = 0.0


def require_tool(name: str) -> str:
    """Return the absolute path of `name` on PATH, or raise ToolError."""
    path = shutil.which(name)
    if path is None:
        raise ToolError(f"required tool '{name}' not found on PATH")
    return path


def pdk_dir() -> Path:
    """Return $PDK_ROOT/sky130A, or raise ToolError if PDK_ROOT is unset or the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("environment variable PDK_ROOT is not set (need $PDK_ROOT/sky130A)")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise ToolError(f"PDK kit directory {kit} does not exist")
    return kit


def kit_file(rel: str) -> Path:
    """Return a file inside $PDK_ROOT/sky130A, or raise ToolError if it is missing."""
    p = pdk_dir() / rel
    if not p.is_file():
        raise ToolError(f"PDK file {p} is missing")
    return p


def prepare_workdir(workdir: Path) -> Path:
    """Create `workdir` (and parents) and return it as an absolute path."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    return wd


def existing_file(p: Path, what: str) -> Path:
    """Return `p` made absolute, or raise ToolError if it is not a file."""
    ap = Path(p).resolve()
    if not ap.is_file():
        raise ToolError(f"{what} {ap} does not exist")
    return ap


def run_tool(
    cmd: Sequence[str],
    cwd: Path,
    log_name: str,
    check_rc: bool = True,
) -> tuple[str, float]:
    """Run `cmd` in `cwd`, stdout+stderr to cwd/log_name; return (combined output, seconds).

    No wall-clock limit (a verdict must not depend on the machine's load): the tools run a
    script to its end, and stdin is closed, so a tool that would wait for input ends instead.
    The seconds returned are reported, never judged.
    Raises ToolError on a non-zero exit status when check_rc is set.
    """
    log = Path(cwd) / log_name
    t0 = time.monotonic()
    proc = subprocess.run(
        list(cmd),
        cwd=cwd,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    dt = time.monotonic() - t0
    log.write_text(proc.stdout)
    if check_rc and proc.returncode != 0:
        raise ToolError(f"{Path(cmd[0]).name} exited with status {proc.returncode} (log: {log})")
    return proc.stdout, dt


def _jsonable(obj: Any) -> Any:
    if dataclasses.is_dataclass(obj) and not isinstance(obj, type):
        return {k: _jsonable(v) for k, v in dataclasses.asdict(obj).items()}
    if isinstance(obj, Path):
        return str(obj)
    if isinstance(obj, dict):
        return {str(k): _jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_jsonable(v) for v in obj]
    return obj


def write_json(path: Path, data: Any) -> Path:
    """Write `data` (dataclasses, Paths allowed) as indented JSON to `path`; return path."""
    path.write_text(json.dumps(_jsonable(data), indent=2) + "\n")
    return path
