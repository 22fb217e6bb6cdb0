"""The import structure follows the flow (parsed with ast, no module is imported):

    spec -> rules -> sizer -> spice -> netlist -> layout -> cells -> testbench -> verify -> views -> tiler -> study -> block -> flow

- a folder imports only folders before it; spice/ (ngspice plumbing) imports no project folder
  and every folder may import it;
- cells/ may import layout, sizer, rules (and netlist, spice); a cell's bench.py, which chooses
  the extracted benches of its cell, may also import testbench/ and verify/;
- no module uses another module's underscore names: `from m import _x`, `import m` then `m._x`,
  or a module of another folder whose own name starts with an underscore.

The checker is run on hand-written sources too, so it is shown to catch each kind of violation.
"""
from __future__ import annotations

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ORDER = ("spec", "rules", "sizer", "spice", "netlist", "layout", "cells", "testbench", "verify", "views", "tiler", "study", "block", "flow")
ANYONE = {"spice", "spec"}               # importable by every folder; import none of them
BENCH_EXTRA = {"testbench", "verify"}    # what cells/<cell>/bench.py may import besides


def modules() -> dict[str, Path]:
    """Dotted module name -> file, for every .py file of the flow's folders (a package: its __init__.py)."""
    out = {}
    for top in ORDER:
        for f in sorted((ROOT / top).rglob("*.py")):
            parts = list(f.relative_to(ROOT).with_suffix("").parts)
            if parts[-1] == "__init__":
                parts = parts[:-1]
            out[".".join(parts)] = f
    return out


def _private(name: str) -> bool:
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def allowed(src_mod: str, target_top: str) -> bool:
    top = src_mod.split(".")[0]
    if target_top == top:
        return True
    if top == "spice":
        return False
    if target_top in ANYONE:
        return True
    if top == "cells" and src_mod.endswith(".bench") and target_top in BENCH_EXTRA:
        return True
    return ORDER.index(target_top) < ORDER.index(top)


def violations(src_mod: str, source: str, known: set[str], is_pkg: bool = False) -> list[str]:
    """Every import of `source` (module `src_mod`; is_pkg: its __init__.py) that breaks the rules above."""
    tree = ast.parse(source)
    pkg = src_mod.split(".") if is_pkg else src_mod.split(".")[:-1]
    bad = []
    aliases: dict[str, str] = {}  # local name -> module it names (for m._x)

    def target(mod: str, lineno: int):
        top = mod.split(".")[0]
        if top in ORDER and not allowed(src_mod, top):
            bad.append(f"{src_mod}:{lineno} imports {mod} ({src_mod.split('.')[0]} may not import {top})")
        if top in ORDER and top != src_mod.split(".")[0] and any(_private(p) for p in mod.split(".")):
            bad.append(f"{src_mod}:{lineno} imports private module {mod} of another folder")

    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for a in node.names:
                target(a.name, node.lineno)
                aliases[a.asname or a.name.split(".")[0]] = a.asname and a.name or a.name.split(".")[0]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = ".".join(pkg[:len(pkg) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module
            target(base, node.lineno)
            for a in node.names:
                full = f"{base}.{a.name}"
                if full in known:  # a submodule imported by name
                    target(full, node.lineno)
                    aliases[a.asname or a.name] = full
                elif _private(a.name) and base != src_mod:
                    bad.append(f"{src_mod}:{node.lineno} imports {a.name} from {base}")
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", "")) == "import_module":
            arg = node.args[0] if node.args else None
            lit = arg.value if isinstance(arg, ast.Constant) else (
                arg.values[0].value if isinstance(arg, ast.JoinedStr) and arg.values and isinstance(arg.values[0], ast.Constant) else None)
            if isinstance(lit, str) and lit:
                target(lit.rstrip("."), node.lineno)
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and _private(node.attr) and isinstance(node.value, ast.Name):
            mod = aliases.get(node.value.id)
            if mod and mod != src_mod and (mod in known or mod.split(".")[0] in ORDER):
                bad.append(f"{src_mod}:{node.lineno} uses {mod}.{node.attr}")
    return bad


def test_imports_follow_the_flow():
    mods = modules()
    assert {m.split(".")[0] for m in mods} == set(ORDER), "a flow folder holds no Python module"
    bad = []
    for m, f in mods.items():
        bad += violations(m, f.read_text(), set(mods), f.name == "__init__.py")
    assert not bad, "imports against the flow order or of private names:\n" + "\n".join(bad)


def test_the_checker_catches_each_kind_of_violation():
    known = set(modules())
    cases = {
        ("verify.x", "from views import liberty\n"): "may not import views",
        ("verify.x", "import flow.make\n"): "may not import flow",
        ("spice.x", "from sizer import table\n"): "spice may not import sizer",
        ("layout.x", "from cells import builder\n"): "layout may not import cells",
        ("cells.crs_buf_x1.layout", "from verify import pexsim\n"): "cells may not import verify",
        ("views.x", "from verify.pexsim import _bench\n"): "imports _bench from verify.pexsim",
        ("views.x", "from verify import pexsim\npexsim._bench('c')\n"): "uses verify.pexsim._bench",
        ("views.x", "import verify.pexsim as p\np._bench('c')\n"): "uses verify.pexsim._bench",
        ("views.x", "from verify._common import ToolError\n"): "private module verify._common",
        ("sizer.x", "import importlib\nimportlib.import_module(f'verify.{n}')\n"): "sizer may not import verify",
    }
    for (mod, src), want in cases.items():
        got = violations(mod, src, known)
        assert any(want in g for g in got), (mod, src, got)
    allowed_cases = [
        ("cells.crs_buf_x1.bench", "from verify import mcml_bench\nfrom testbench.deck import dut_line\n"),
        ("sizer.x", "from spice import run_ngspice\n"),
        ("views.x", "from verify.summary import load_report\nfrom spice import subckt_lines\n"),
        ("verify.x", "from verify._common import ToolError\nfrom . import _common\n"),
        ("flow.x", "from views import lef\nfrom verify import signoff\nsignoff.signoff_cell('c', 'b')\n"),
    ]
    for mod, src in allowed_cases:
        assert violations(mod, src, known) == [], (mod, src, violations(mod, src, known))
