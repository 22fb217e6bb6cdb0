"""Truth tables from the library's Verilog models, run in Icarus Verilog.

The models are the text views/verilog.py assembles into lib/crtail.v (the shipped
file; tests/test_views_verilog.py checks the committed file equals it), so the
extracted benches and the shipped model cannot drift apart (no second hand-written table).
"""
from __future__ import annotations

import itertools
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path



class ModelError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def truth_table(cell: str, inputs: tuple[tuple[str, str], ...], outputs: tuple[tuple[str, str], ...],
                model: Path | None = None) -> dict[tuple[int, ...], tuple[int, ...]]:
    """{input bits: output bits} for every combination of the differential inputs."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"missing tool: {tool} is not on PATH (Icarus Verilog)")
    rows = list(itertools.product((0, 1), repeat=len(inputs)))
    regs = [n for pair in inputs for n in pair]
    outs = [n for pair in outputs for n in pair]
    conns = [f".{n}({n})" for n in regs + outs] + [f".{n}()" for n in ("VBN", "VBP", "VPWR", "VGND")]
    tb = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};", f"  wire {', '.join(outs)};",
          f"  {cell} dut ({', '.join(conns)});", "  initial begin"]
    for k, row in enumerate(rows):
        for (t, c), bit in zip(inputs, row):
            tb.append(f"    {t} = 1'b{bit}; {c} = 1'b{1 - bit};")
        tb.append(f'    #1 $display("@@ROW {k} %b", {{{", ".join(outs)}}});')
    tb += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory() as d:
        if model is None:
            from views.verilog import ModelSourceError, verilog_text

            model = Path(d) / "crtail.v"
            try:
                model.write_text(verilog_text())
            except ModelSourceError as e:
                raise ModelError(str(e)) from e
        src = Path(d) / "tb.v"
        src.write_text("\n".join(tb) + "\n")
        exe = Path(d) / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(model), str(src)],
                           capture_output=True, text=True, timeout=60)
        if p.returncode:
            raise ModelError(f"iverilog failed on {cell}: {p.stderr.strip().splitlines()[:3]}")
        p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=60)
    got = {}
    for line in p.stdout.splitlines():
        if line.startswith("@@ROW"):
            _, k, bits = line.split()
            got[int(k)] = bits
    if len(got) != len(rows):
        raise ModelError(f"{cell}: model gave {len(got)} of {len(rows)} rows")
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
