"""Truth tables from the library's Verilog models, run in Icarus Verilog.

The models are the text netlist/verilog_models.py assembles from cells/<cell>/model.v,
the same text views/verilog.py ships as lib/crtail.v with specify blocks added
(tests/test_views_verilog.py checks the committed file equals it), so the extracted
benches and the shipped model cannot drift apart (no second hand-written table).
"""
from __future__ import annotations

import itertools
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

from netlist.verilog_models import ModelSourceError, models_text

SETTLE_NS = 100000  # 100 us per row


class ModelError(RuntimeError):
    pass


def simulate(cell: str, regs: list[str], outs: list[str], assigns: list[tuple[int, ...]],
             model: Path | None = None) -> list[str]:
    """Drive `regs` with each assignment in turn, return the output bits (strings) per assignment.

    model: a Verilog file holding the module `cell` (default: the library's models)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"missing tool: {tool} is not on PATH (Icarus Verilog)")
    conns = [f".{n}({n})" for n in regs + outs] + [f".{n}()" for n in ("VBN", "VBP", "VPWR", "VGND")]
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};", f"  wire {', '.join(outs)};",
          f"  {cell} dut ({', '.join(conns)});", "  initial begin"]
    for k, vals in enumerate(assigns):
        tb.append("    " + " ".join(f"{n} = 1'b{v};" for n, v in zip(regs, vals)))
        # settle far beyond any specify delay (the shipped models carry characterised timing)
        tb.append(f'    #{SETTLE_NS} $display("@@ROW {k} %b", {{{", ".join(outs)}}});')
    tb += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        if model is None:
            model = Path(d) / "crtail.v"
            try:
                model.write_text(models_text())
            except ModelSourceError as e:
                raise ModelError(str(e)) from e
        src = Path(d) / "tb.v"
        src.write_text("\n".join(tb) + "\n")
        exe = Path(d) / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(model), str(src)],
                           capture_output=True, text=True)
        if p.returncode:
            raise ModelError(f"iverilog failed on {cell}: {p.stderr.strip().splitlines()[:3]}")
        p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    got = {}
    for line in p.stdout.splitlines():
        if line.startswith("@@ROW"):
            _, k, bits = line.split()
            got[int(k)] = bits
    if len(got) != len(assigns):
        raise ModelError(f"{cell}: model gave {len(got)} of {len(assigns)} rows")
    return [got[k] for k in range(len(assigns))]


@lru_cache(maxsize=None)
def truth_table(cell: str, inputs: tuple[tuple[str, str], ...], outputs: tuple[tuple[str, str], ...],
                model: Path | None = None) -> dict[tuple[int, ...], tuple[int, ...]]:
    """{input bits: output bits} for every combination of the differential inputs."""
    rows = list(itertools.product((0, 1), repeat=len(inputs)))
    regs = [n for pair in inputs for n in pair]
    outs = [n for pair in outputs for n in pair]
    assigns = [tuple(v for bit in row for v in (bit, 1 - bit)) for row in rows]
    got = simulate(cell, regs, outs, assigns, model)
    table = {}
    for k, row in enumerate(rows):
        bits = got[k]
        if any(ch not in "01" for ch in bits):
            raise ModelError(f"{cell}: model output {bits} for inputs {row} is not a valid level")
        vals = [int(ch) for ch in bits]
        pairs = list(zip(vals[0::2], vals[1::2]))
        if any(t == c for t, c in pairs):
            raise ModelError(f"{cell}: model outputs {bits} are not differential for inputs {row}")
        table[row] = tuple(t for t, _ in pairs)
    return table


@lru_cache(maxsize=None)
def rail_table(cell: str, inputs: tuple[tuple[str, str], ...], outputs: tuple[tuple[str, str], ...],
               rails: tuple[tuple[tuple[int, int], ...], ...], model: Path | None = None
               ) -> dict[tuple[tuple[int, int], ...], tuple[tuple[int, int], ...]]:
    """{input rails: output rails} for the given rail settings, each rail read as it is
    (no differential check): for dual-rail precharged logic, whose precharge state has
    both rails of every pair at the same level. A setting is one (true, complement)
    pair per input; the answer is one (true, complement) pair per output."""
    regs = [n for pair in inputs for n in pair]
    outs = [n for pair in outputs for n in pair]
    assigns = [tuple(v for pair in r for v in pair) for r in rails]
    got = simulate(cell, regs, outs, assigns, model)
    table = {}
    for r, bits in zip(rails, got):
        if any(ch not in "01" for ch in bits):
            raise ModelError(f"{cell}: model output {bits} for input rails {r} is not a valid level")
        vals = [int(ch) for ch in bits]
        table[r] = tuple(zip(vals[0::2], vals[1::2]))
    return table


@lru_cache(maxsize=None)
def level_table(cell: str, inputs: tuple[tuple[str, ...], ...], outputs: tuple[tuple[str, ...], ...],
                model: Path | None = None) -> dict[tuple[int, ...], tuple[int, ...]]:
    """{input bits: output bits} for every combination of the inputs, where each input and
    output is either a differential pair (true, complement) or a single rail (name,):
    for interface cells (crs_c2d: single-rail in, differential out; crs_d2c: the reverse).
    Differential outputs must be complementary; every output bit is its true rail."""
    for group in (*inputs, *outputs):
        if len(group) not in (1, 2):
            raise ModelError(f"{cell}: pin group {group} is neither a pair nor a single rail")
    rows = list(itertools.product((0, 1), repeat=len(inputs)))
    regs = [n for g in inputs for n in g]
    outs = [n for g in outputs for n in g]
    assigns = [tuple(v for bit, g in zip(row, inputs) for v in ((bit, 1 - bit) if len(g) == 2 else (bit,)))
               for row in rows]
    got = simulate(cell, regs, outs, assigns, model)
    table = {}
    for row, bits in zip(rows, got):
        if any(ch not in "01" for ch in bits):
            raise ModelError(f"{cell}: model output {bits} for inputs {row} is not a valid level")
        vals = iter(int(ch) for ch in bits)
        res = []
        for g in outputs:
            t = next(vals)
            if len(g) == 2 and next(vals) == t:
                raise ModelError(f"{cell}: model outputs {g} are not differential for inputs {row}")
            res.append(t)
        table[row] = tuple(res)
    return table
