"""The library's specification: spec/crtail.toml, one file holding every limit crtail states.

Every check takes its limit from here (spec.value("cells.crs_buf_x1.swing_min_v")); no limit
literal stays in the checks. tests/test_spec.py compares what is in use (the SDC files and the
SDC-writing functions, the derates, the Liberty limits, the RC model each STA corner reads)
with these values, and every key carries a one-line reason in the file.

spec/ is the bottom of the flow: it imports no project folder and every folder may import it.
"""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path
from typing import Any

SPEC_FILE = Path(__file__).with_name("crtail.toml")


class SpecError(KeyError):
    """A key the specification does not hold (or a malformed file): one line naming it."""

    def __str__(self) -> str:
        return str(self.args[0])


@lru_cache(maxsize=None)
def load(path: Path = SPEC_FILE) -> dict[str, Any]:
    """The parsed specification (a malformed file raises SpecError naming the file and the fault)."""
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except FileNotFoundError:
        raise SpecError(f"specification {path} is missing") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"specification {path} is malformed: {e}") from None


def value(key: str, path: Path = SPEC_FILE) -> Any:
    """The value at a dotted key ("study.ned_max"); SpecError names the first part not found."""
    node: Any = load(path)
    seen = []
    for part in key.split("."):
        seen.append(part)
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"{path.name} has no {'.'.join(seen)} (asked for {key})")
        node = node[part]
    return node


def cell(name: str, path: Path = SPEC_FILE) -> dict[str, Any]:
    """A cell's limits (the [cells.<name>] table; {} for a cell that states none)."""
    return dict(load(path).get("cells", {}).get(name, {}))


def sdc_text(name: str, derate: str, *, inputs: str = "[all_inputs]", delayed_inputs: str | None = None,
             path: Path = SPEC_FILE) -> str:
    """The SDC of [timing.sdc.<name>] with the cell-delay derates of [timing.derate.<derate>]: one
    virtual clock vclk, input delay on `delayed_inputs` (default: `inputs`), input transition on
    `inputs`, output delay and load on every output (load_ff or load_pf: the units of the Liberty
    read first). What every Python SDC writer emits (tests/test_spec.py compares them with the spec)."""
    s, d = value(f"timing.sdc.{name}", path), value(f"timing.derate.{derate}", path)
    load = s["load_ff"] if "load_ff" in s else s["load_pf"]
    return (f"create_clock -name vclk -period {s['period_ns']:g}\n"
            f"set_input_delay {s['input_delay_ns']:g} -clock vclk {delayed_inputs or inputs}\n"
            f"set_input_transition {s['input_transition_ns']:g} {inputs}\n"
            f"set_output_delay {s['output_delay_ns']:g} -clock vclk [all_outputs]\n"
            f"set_load {load:g} [all_outputs]\n"
            f"set_timing_derate -early -cell_delay {d['cell_early_factor']:g}\n"
            f"set_timing_derate -late -cell_delay {d['cell_late_factor']:g}\n")
