""".ci/run installs what the run uses and checks every preinstalled tool the project calls."""
from __future__ import annotations

import re
from pathlib import Path

from tests.tracked import project_files
from verify import preflight

ROOT = Path(__file__).resolve().parent.parent
CI = ROOT / ".ci" / "run"
CALLED = re.compile(r"""subprocess\.(?:run|Popen|check_output|call)\(\[\s*"([a-z0-9_-]+)"|_tool\("([a-z0-9_-]+)"\)""")
NOT_TOOLS = {"make", "git", "bash", "sh"}   # installed by .ci/run itself (apt) or part of the base system


def called_tools(texts: list[str]) -> set[str]:
    """Names of the external programs the sources start: a subprocess call with a literal program name,
    or the study's tool lookup called with one."""
    return {a or b for t in texts for a, b in CALLED.findall(t)} - NOT_TOOLS


def test_ci_installs_packages_then_checks_tools_then_runs_the_readme_command():
    ci = CI.read_text()
    i_apt = ci.index("apt-get update")
    i_pre = ci.index("verify.preflight")
    i_test = ci.index("make PYTHON=")
    assert i_apt < i_pre < i_test and "apt-get install -y" in ci
    readme = (ROOT / "README.md").read_text()
    assert "make test" in readme and "test" in ci[i_test:].split("\n")[0]


def test_preflight_checks_every_tool_the_project_calls():
    here = Path(__file__).resolve()
    called = called_tools([f.read_text() for f in project_files() if f.suffix in (".py", ".tcl") and f != here])
    missing = called - set(preflight.TOOLS)
    assert not missing, f"tools called but not checked by verify.preflight: {sorted(missing)}"


def test_called_tools_finds_a_planted_call():
    """Planted calls (this file is left out of the scan above, so its plants do not count there)."""
    run, tool = "subprocess.run([", "_tool("
    assert called_tools([run + '"gnucap", "-b"])', "x = " + tool + '"netgen")']) == {"gnucap", "netgen"}


def test_preflight_names_a_missing_platform(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    lines = preflight.problems(())
    assert len(lines) == 1 and "platforms/sky130hd" in lines[0] and "FLOW_HOME" in lines[0]
