"""The project's words: every tracked text file speaks of the library itself.

- Reference papers are cited by title and section / equation / table ("Low-Voltage MOS Current
  Mode Logic Multiplexer, eq. 5a"), never by the name of a stored copy or a number given to it.
- No work-process words: a stated figure or limit is the library's (its specification,
  spec/crtail.toml, or its README), not a numbered request or who wanted it.
- No pointer to files outside the repository for a fact the library states: the fact is written
  where it is used.
- The only process kit named is the one the library is for (sky130); a test that needs a wrong
  kit name uses a made-up one.
- The README's set-up names every tool the flow runs (the machine check's list) and where the
  kit and the OpenROAD platform are found.

Each pattern below is built from pieces, so this file does not match itself. A failure names
every offending file:line.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from tests.tracked import project_files

ROOT = Path(__file__).resolve().parent.parent


def _alt(*parts: str) -> str:
    return "|".join(parts)


# (name, compiled pattern): what the project's text must not contain
FORBIDDEN = [
    # 1. a paper named by its stored copy or a number instead of its title
    ("paper file name", re.compile(_alt("000" + "_5c63", "001" + "_7ad5"))),
    ("paper by number", re.compile(r"\b[Pp]aper" + r" [0-9]")),
    ("paper by number", re.compile(r"\b[Rr]ef(erence)?s?" + r"[ /]?0[0-9][0-9]\b")),
    ("paper folder", re.compile("shared/" + "references")),
    # 2. work-process words
    ("process word", re.compile(r"\b[Ii]ssue" + r"[- ]?[0-9]")),
    ("process word", re.compile(r"\b[Ii]ssue" + r"'s\b|\bthe [Ii]ssue" + r"\b")),
    ("process word", re.compile("br" + "ief", re.IGNORECASE)),
    ("process word", re.compile(r"\brev" + r"iew", re.IGNORECASE)),
    ("process word", re.compile("who " + "asked", re.IGNORECASE)),
    ("process word", re.compile(r"\b(this|previous|last|earlier|next|later|work|working|coding) "
                                + "sess" + r"ions?\b", re.IGNORECASE)),
    # 3. facts pointed at outside the repository
    ("outside pointer", re.compile(r"\.\./" + "shared")),
    ("outside pointer", re.compile(_alt("FEASI" + "BILITY", "RECI" + "PES"))),
    # 5. process kits other than the library's own
    ("other kit", re.compile(r"\b(" + _alt("no" + "pdk", "gf" + "180\\w*", "sg" + "13\\w*", "ih" + "p\\w*",
                                          "asa" + "p7", "free" + "pdk\\w*", "ts" + "mc", "u" + "mc",
                                          "global" + "foundries") + r")\b", re.IGNORECASE)),
]


def text_of(path: Path) -> str | None:
    """The file's text, or None for a binary file (a NUL byte, or not UTF-8)."""
    data = path.read_bytes()
    if b"\0" in data:
        return None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        return None


def offences(root: Path) -> list[str]:
    """'file:line: name: text' for every forbidden pattern in every project text file."""
    out = []
    for path in project_files(root):
        text = text_of(path)
        if text is None:
            continue
        rel = path.relative_to(root).as_posix()
        for n, line in enumerate(text.splitlines(), 1):
            for name, pat in FORBIDDEN:
                if pat.search(line):
                    out.append(f"{rel}:{n}: {name}: {line.strip()[:160]}")
                    break
    return out


def test_project_words():
    bad = offences(ROOT)
    assert not bad, f"{len(bad)} line(s) to reword:\n" + "\n".join(bad)


def _repo(tmp_path: Path, files: dict[str, str]) -> Path:
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    return tmp_path


PLANTED = [
    "Equations from 000" + "_5c63abc952ea6d89.txt, line 70",
    "see 001" + "_7ad5bfe73df6d193.txt",
    "the residual of eq. 5a (paper" + " 000)",
    "the weak-inversion G_m (ref" + " 001)",
    "as in references" + "/000",
    "## Cell sizes (issue" + " 9)",
    "the iss" + "ue-12 sizes",
    "within 10 % (the iss" + "ue's acceptance)",
    "alias matching the br" + "ief's wording",
    "as the re" + "view asked",
    "in the last sess" + "ion we moved it",
    "the load style that holds (.." + "/shared/FEASI" + "BILITY.md)",
    "remove the rows for pdngen (RECI" + "PES)",
    'monkeypatch.setenv("PDK_ROOT", "/x/no' + 'pdk")',
    "the same cell in gf" + "180mcu",
    "an ih" + "p-sg" + "13g2 run",
]
ALLOWED = [
    "One ngspice session per corner (tt, ss), sessions in parallel.",
    "cell supply current 277 nA (I_SS ref 300 nA)",
    "Low-Voltage MOS Current Mode Logic Multiplexer, Sec. 3, eq. 5a",
    'monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))',
    "the kit's sky130_fd_sc_hd__mux2_1 trees at 0.5 V and 1.8 V",
    "a sumcheck over the table",
]


def test_offences_catch_planted_lines(tmp_path):
    """Every planted line is found with its file and line number; the allowed ones are not."""
    lines = ["first line"] + PLANTED + ALLOWED
    root = _repo(tmp_path, {"docs/planted.md": "\n".join(lines) + "\n", "pic.bin": "\0" + PLANTED[0]})
    bad = offences(root)
    want = [f"docs/planted.md:{i}:" for i in range(2, 2 + len(PLANTED))]
    assert [b.split(" ", 1)[0] for b in bad] == want, bad


def test_readme_setup_names_every_tool():
    """The README's set-up paragraph names each tool the machine check (verify.preflight) requires,
    the kit's folder and the OpenROAD platform the block reads."""
    from verify import preflight
    text = (ROOT / "README.md").read_text()
    m = re.search(r"^Set-up: (.*?)\n\n", text, re.MULTILINE | re.DOTALL)
    assert m, "README has no 'Set-up: ...' paragraph"
    setup = m.group(1)
    missing = [t for t in preflight.TOOLS if f"`{t}`" not in setup]
    assert not missing, f"README set-up does not name {missing}"
    for need in ("Magic", "netgen", "ngspice", "KLayout", "OpenROAD", "OpenSTA", "Yosys", "Icarus Verilog",
                 "`$PDK_ROOT`", "`$FLOW_HOME/platforms/sky130hd`"):
        assert need in setup, f"README set-up does not name {need}"


@pytest.mark.parametrize("name", ["README.md", "sizer/README.md"])
def test_papers_cited_by_title(name):
    """The READMEs that use the papers' equations name the papers by title."""
    text = " ".join((ROOT / name).read_text().split())
    assert "Low-Voltage MOS Current Mode Logic Multiplexer" in text
