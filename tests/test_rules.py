"""The committed DRC rule table must match the kit lines it cites."""
import os
import re
from pathlib import Path

import pytest

from rules import GRID, R, load_rules, snap, snap_down, snap_up
from rules.rules import TABLE

MAGIC = "libs.tech/magic/sky130A.tech"
KLAYOUT = "libs.tech/klayout/drc/sky130A_mr.drc"

REQUIRED = """
grid
difftap.1 difftap.2 difftap.3 difftap.4 difftap.5 difftap.8 difftap.9 difftap.10 difftap.11
poly.1a poly.2 poly.4 poly.7 poly.8 poly.9
licon.1 licon.2 licon.5a licon.5c licon.7 licon.8 licon.8a licon.9 licon.11 licon.14
li.1 li.3 li.5 li.6
ct.1 ct.2 m1.1 m1.2 m1.4 m1.5 m1.6
via.1a via.2 via.4a via.5a m2.1 m2.2 m2.4 m2.5 m2.6
nwell.1 nwell.2a nsd.1 nsd.2 psd.1 psd.2 psd.5a psd.5b nsd.5a nsd.5b
lvtn.1a lvtn.2 lvtn.3a lvtn.3b npc.1 npc.2 LU.2 LU.3
""".split()
# Not in the kit's decks, deliberately absent: difftap.7, licon.15, lvtn.4b, lvtn.13.

NUM = re.compile(r"(?<![\w.])\d+(?:\.\d+)?")

RULES = load_rules()


def kit_root() -> Path:
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: crtail needs the sky130A kit ($PDK_ROOT/sky130A)"
    root = Path(pdk) / "sky130A"
    assert root.is_dir(), f"{root} not found: PDK_ROOT must point at a tree holding sky130A"
    return root


_lines: dict[str, list[str]] = {}


def kit_line(source_file: str, n: int) -> str:
    if source_file not in _lines:
        p = kit_root() / source_file
        assert p.is_file(), f"cited kit file {p} does not exist"
        _lines[source_file] = p.read_text(errors="replace").splitlines()
    lines = _lines[source_file]
    assert 1 <= n <= len(lines), f"{source_file} has {len(lines)} lines, row cites {n}"
    return lines[n - 1]


def magic_drc_span() -> tuple[int, int]:
    kit_line(MAGIC, 1)
    lines = _lines[MAGIC]
    start = next(i for i, l in enumerate(lines, 1) if l.strip() == "drc")
    end = next(i for i, l in enumerate(lines[start:], start + 1) if l.strip() == "end")
    return start, end


@pytest.mark.parametrize("name", sorted(RULES))
def test_row_matches_kit(name):
    r = RULES[name]
    assert r.source_file in (MAGIC, KLAYOUT), f"{name}: unexpected source {r.source_file}"
    line = kit_line(r.source_file, r.source_line)
    nums = [float(x) for x in NUM.findall(line)]
    if r.source_file == MAGIC:
        lo, hi = magic_drc_span()
        # DRC values live in section drc; derived-layer sizes (NPC) in cifoutput, also in nm
        in_cif = r.rule.startswith("npc.") and "grow" in line
        assert in_cif or lo < r.source_line < hi, f"{name}: {MAGIC}:{r.source_line} is outside section drc"
        scale = 1e6 if r.kind == "area" else 1e3  # Magic DRC values: nm, nm^2
        want = [r.value * scale]
        if "um" in line:  # a few Magic rules state their value in um in the message
            want.append(r.value)
    else:
        want = [r.value]
    assert any(math_close(w, x) for w in want for x in nums), (
        f"{name} = {r.value} um not found on {r.source_file}:{r.source_line} "
        f"(numbers there: {nums}): {line.strip()!r}"
    )


def math_close(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def test_no_duplicate_rule_names():
    import csv

    with open(TABLE, newline="") as fh:
        names = [row["rule"] for row in csv.DictReader(fh)]
    dups = sorted({n for n in names if names.count(n) > 1})
    assert not dups, f"duplicate rule names in {TABLE}: {dups}"


def test_required_rules_present():
    missing = [n for n in REQUIRED if n not in RULES]
    assert not missing, f"rules missing from {TABLE}: {missing}"


def test_R_and_unknown():
    assert R("poly.1a") == 0.15
    assert R("grid") == GRID
    with pytest.raises(KeyError, match="unknown DRC rule 'poly.99'"):
        R("poly.99")


def test_snap():
    assert snap(0.1234) == 0.125
    assert snap(0.1224) == 0.12
    assert snap(-0.1226) == -0.125
    assert snap_up(0.0551) == 0.06
    assert snap_up(0.055) == 0.055
    assert snap_down(0.0599) == 0.055
    for name, r in RULES.items():
        if r.kind != "area":
            assert snap(r.value) == r.value, f"{name} value {r.value} is off the {GRID} grid"
