"""The suite repeats itself on any machine: committed seeds and draws, no seconds limits, one thread per
ngspice session, no two pytest workers writing the same folder.

- The Monte Carlo plans (verify.mcml_bench.mc_plan: sessions, samples per session, the seed of each; the
  study's per-sample seeds, study.run.mc_seeds; the TVLA noise seed, study.metrics.SEED) equal the
  committed tests/cases/mc_plan.txt. The Liberty re-simulation points (tests/test_liberty.py,
  tests/cases/resim_points.txt) and the slice tests' random tables (tests/test_slice_netlist.py) are
  compared with committed values where they are drawn.
- The netlists the benches simulate do not depend on Python's hash seed (set order).
- No project file (Python, Tcl, Makefile, .ci) bounds a run or a verdict by wall-clock seconds, or seeds
  a draw from the clock or the system's entropy (seconds_limits; shown to catch planted cases).
- spice.run_ngspice runs one thread per session (.spiceinit and OMP_NUM_THREADS), shown on a stand-in
  ngspice.
- Tests write the shared build tree only through writers that lock it or own a folder of their own.
"""
from __future__ import annotations

import os
import re
import stat
import subprocess
import sys
import threading
from pathlib import Path

from spec import value as spec_value
from spice import run as spice_run
from study import metrics
from study import run as study_run
from tests.tracked import project_files
from verify import mcml_bench as mb

ROOT = Path(__file__).resolve().parent.parent
PLAN = ROOT / "tests" / "cases" / "mc_plan.txt"


# ----------------------------------------------------------------------------- seeds and plans
def plan_lines() -> list[str]:
    """The Monte Carlo plans and seeds as the code computes them from the specification."""
    n = spec_value("mc.samples")
    plan = mb.mc_plan(n)
    lines = [f"cells: mc.samples {n}, mc.samples_per_session {spec_value('mc.samples_per_session')}, "
             f"seed {mb.MC_SEED} -> {len(plan)} sessions"]
    lines += [f"cells session {s}: setseed {sd}, {k} samples" for s, (sd, k) in enumerate(plan)]
    seeds = study_run.mc_seeds(spec_value("mc.slice_samples"))
    lines.append(f"study: mc.slice_samples {len(seeds)} -> seeds {' '.join(map(str, seeds))}")
    lines.append(f"study tvla: noise seed {metrics.SEED}")
    return lines


def test_monte_carlo_plans_and_seeds_are_the_committed_ones():
    got = plan_lines()
    print("\n".join(got))
    want = [ln for ln in PLAN.read_text().splitlines() if ln and not ln.startswith("#")]
    assert got == want, "the Monte Carlo plan or a seed changed: update tests/cases/mc_plan.txt with it"


def test_the_split_follows_the_sample_count_alone(monkeypatch):
    """Same sessions and seeds whatever the core count; every sample in exactly one session."""
    plans = []
    for cores in (1, 2, 8, 64):
        monkeypatch.setattr(os, "cpu_count", lambda c=cores: c)
        plans.append(mb.mc_plan(spec_value("mc.samples")))
    assert all(p == plans[0] for p in plans)
    per = spec_value("mc.samples_per_session")
    for n in (1, per - 1, per, per + 1, 2 * per, 2 * per + 1, 100):
        p = mb.mc_plan(n)
        assert sum(k for _, k in p) == n and max(k for _, k in p) <= per and len(p) == -(-n // per)
        assert len({sd for sd, _ in p}) == len(p)


def test_netlists_do_not_depend_on_the_hash_seed():
    """Every cell's CDL and the PRESENT slice's netlist, written under two hash seeds, are identical
    (a netlist written in set order would hand the mismatch draws to other devices)."""
    code = ("import hashlib, cells\n"
            "from netlist.cdl import cdl_text\n"
            "from tiler.netlist import build_slice, cdl_text as slice_cdl\n"
            "from tiler.table import load_table\n"
            "h = hashlib.sha256()\n"
            "for c in sorted(cells.names()):\n"
            "    h.update(cdl_text(c).encode())\n"
            "h.update(slice_cdl(build_slice('present', load_table('tests/cases/slice/present.tbl'))).encode())\n"
            "print(h.hexdigest())\n")
    out = []
    for seed in ("1", "2"):
        env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed)
        p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        assert p.returncode == 0, p.stderr[-2000:]
        out.append(p.stdout.strip())
    assert out[0] == out[1]


# ----------------------------------------------------------------------------- no seconds limits
# Every pattern and planted line below is built from pieces, so this file holds none of the constructs
# it looks for and is scanned like every other file.
_TO, _TIMER, _SYS, _RAND = "time" + "out", "Tim" + "er", "System" + "Random", "Ran" + "dom"
SECONDS_PATTERNS = [
    (re.compile(r"\b" + _TO + r"\s*[=:]"), "a " + _TO + " argument"),
    (re.compile(_TO.upper()), "a " + _TO + " constant"),
    (re.compile(_TO.capitalize() + "Expired"), "a " + _TO + " handler"),
    (re.compile(r"\b" + _TIMER + r"\s*\("), "a timer"),
    (re.compile(r"time\.(time|monotonic|perf_counter)\(\)\s*-\s*[\w.]+\s*[<>]"), "elapsed seconds judged"),
    (re.compile(r"[<>]=?\s*time\.(time|monotonic|perf_counter)\(\)"), "elapsed seconds judged"),
    (re.compile(r"\bdead" + r"line\b", re.I), "a dead" + "line"),
    (re.compile(_SYS + r"|os\.ur" + r"andom|sec" + r"rets\."), "a draw from the system's entropy"),
    (re.compile(r"(seed\w*|" + _RAND + r"|default_rng)\s*[=(]\s*(int\s*\(\s*)?time\."), "a seed from the clock"),
    (re.compile(r"default_rng\(\s*\)|\b" + _RAND + r"\(\s*\)"), "an unseeded generator"),
    (re.compile(r"^\s*" + _TO + r"\s+\d|[;&|]\s*" + _TO + r"\s+\d"), "the " + _TO + " command"),
    (re.compile(r"^\s*af" + r"ter\s+\d+\s*$"), "a Tcl wait"),
]
SCANNED = (".py", ".tcl", ".sh")


def scanned_files(root: Path = ROOT) -> list[Path]:
    """Python, Tcl and shell files, Makefiles and .ci/* of the repository (tests.tracked.project_files)."""
    return [f for f in project_files(root)
            if f.suffix in SCANNED or f.name == "Makefile" or f.relative_to(root).parts[0] == ".ci"]


def seconds_limits(files, root: Path = ROOT) -> list[str]:
    """file:line: what, for every line that bounds a run or a verdict by wall-clock seconds or seeds a
    draw from the clock or the system's entropy."""
    hits = []
    for f in files:
        for i, line in enumerate(Path(f).read_text(errors="replace").splitlines(), 1):
            for rx, what in SECONDS_PATTERNS:
                if rx.search(line):
                    name = Path(f).relative_to(root) if Path(f).is_relative_to(root) else Path(f)
                    hits.append(f"{name}:{i}: {what}: {line.strip()}")
                    break
    return hits


def test_no_seconds_limit_or_clock_seed_in_the_project():
    files = scanned_files()
    assert len(files) > 50 and Path(__file__).resolve() in files
    hits = seconds_limits(files)
    assert not hits, "wall-clock limits or clock seeds (bound runs by a count, seed draws by a constant):\n" + \
        "\n".join(hits)


def test_the_scan_catches_planted_cases(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text("\n".join([
        "import random, subprocess, threading, time",            # 1
        f"subprocess.run(['ngspice', '-b', 'x.sp'], {_TO}=600)",   # 2
        f"t = threading.{_TIMER}(3600, p.kill)",                   # 3
        f"{_TO.upper()}_S = 1800.0",                              # 4
        f"rng = random.{_RAND}(int(time.time()))",                # 5
        "ok = time.time() - t0 " + "< 900",                       # 6
        f"r = random.{_SYS}()",                                   # 7
        f"def run(cmd, {_TO}: float = 7200):",                    # 8
        "t0 = time.time()",                                       # 9: reported, not judged
        "print(f'{time.time() - t0:.1f} s')",                     # 10: reported, not judged
        "rng = random.Random(20261216)",                          # 11: a committed seed
    ]) + "\n")
    tcl = tmp_path / "flow.tcl"
    tcl.write_text("detailed_route -droute_end_iter 10\naf" + "ter 5000\n")
    ci = tmp_path / "Makefile"
    ci.write_text(f"test:\n\t{_TO} 3600 pytest -q\n")
    hits = seconds_limits([planted, tcl, ci], tmp_path)
    print("\n".join(hits))
    assert [h.split(": ")[0] for h in hits] == [f"planted.py:{i}" for i in (2, 3, 4, 5, 6, 7, 8)] + \
        ["flow.tcl:2", "Makefile:2"]
    clean = tmp_path / "clean.py"
    clean.write_text("t0 = time.time()\nprint(round(time.time() - t0, 1))\nrng = random.Random(1)\n")
    assert seconds_limits([clean], tmp_path) == []


# ----------------------------------------------------------------------------- one thread per session
FAKE_NGSPICE = """#!/bin/sh
echo "OMP=${OMP_NUM_THREADS:-unset}"
echo "INIT=$(cat .spiceinit)"
echo "STDIN=$(readlink /proc/$$/fd/0)"
exit 0
"""


def test_every_ngspice_session_runs_one_thread(tmp_path, monkeypatch):
    """A stand-in ngspice reports the environment and the .spiceinit it starts with: one OpenMP thread,
    `set num_threads=1`, stdin closed; also for sessions started side by side in one folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE_NGSPICE)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    work = tmp_path / "w"
    work.mkdir()
    (work / ".spiceinit").write_text("set num_threads=8\n")
    outs: list[str] = []

    def one():
        outs.append(spice_run.run_ngspice(work / "x.sp", work).stdout)

    ts = [threading.Thread(target=one) for _ in range(4)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert len(outs) == 4
    for out in outs:
        assert "OMP=1" in out and "INIT=set num_threads=1" in out and "STDIN=/dev/null" in out, out
    assert (work / ".spiceinit").read_text() == spice_run.SPICEINIT
    assert sorted(p.name for p in work.iterdir()) == [".spiceinit"]   # no part file left


# ----------------------------------------------------------------------------- one folder per writer
# The writers of the shared build tree (ROOT/build) a test may call, and why two pytest workers never
# write the same folder through them.
GUARDED_WRITERS = {
    "library_bias": "verify.library: the library's bias netlists, made under a file lock",
    "signoff_cell": "verify.signoff: build/{gds,cdl,reports,work}/<cell>, one test per cell; the tap's GDS "
                    "and CDL replaced in one step (layout.gds.write_gds, netlist.cdl.write_cdl)",
    "make_slice": "tiler.signoff: build/slice/<name>/ under tiler.signoff.slice_lock",
}


def test_tests_write_the_shared_build_tree_only_through_guarded_writers():
    """Every test line that names ROOT / "build" hands it to a guarded writer or only reads it;
    anything else writes under the test's own tmp_path (a folder per test and per worker)."""
    bad = []
    for f in sorted((ROOT / "tests").glob("*.py")):
        if f.name == Path(__file__).name:
            continue
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if re.search(r"ROOT\s*/\s*[\"']build[\"']", line) is None:
                continue
            if any(re.search(rf"\b{w}\(", line) for w in GUARDED_WRITERS) or ".read_text()" in line:
                continue
            bad.append(f"{f.name}:{i}: {line.strip()}")
    assert not bad, "a test writes the shared build tree outside a guarded writer:\n" + "\n".join(bad)
    from verify import library
    src = Path(library.__file__).read_text()
    assert "fcntl.flock" in src and "LOCK_EX" in src
