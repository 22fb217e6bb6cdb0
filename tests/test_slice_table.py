"""Truth tables of the slice, and what a user's bad input gets: one clear line, a non-zero exit,
nothing written under build/slice/<name>/."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tiler.table import TableError, check_name, default_name, load_table, parse_table, table_hex

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "slice"
PRESENT = (0xC, 5, 6, 0xB, 9, 0, 0xA, 0xD, 3, 0xE, 0xF, 8, 4, 7, 1, 2)


def test_file_with_comments_and_whitespace():
    assert load_table(str(CASES / "present.tbl")) == PRESENT


def test_inline_digits():
    assert load_table("C56B90AD3EF84712") == PRESENT
    assert load_table("c56b 90ad 3ef8 4712") == PRESENT
    assert table_hex(PRESENT) == "C56B90AD3EF84712"


def test_cases_hold_the_promised_tables():
    """Three ciphers' S-boxes, the identity, a constant, and a non-cipher permutation."""
    t = {p.stem: load_table(str(p)) for p in CASES.glob("*.tbl")}
    assert {"present", "gift", "prince", "identity", "constant", "affine"} <= set(t)
    assert t["identity"] == tuple(range(16))
    assert len(set(t["constant"])) == 1
    assert sorted(t["affine"]) == list(range(16)) and t["affine"] not in (t["present"], t["gift"], t["prince"])
    for k in ("present", "gift", "prince"):
        assert sorted(t[k]) == list(range(16)), k   # a cipher's S-box is a permutation


@pytest.mark.parametrize("text, msg", [
    ("0123456789ABCDE", "15 entries"),
    ("0123456789ABCDEF0", "17 entries"),
    ("0123456789ABCDEG", "'G' is not a hex digit"),
    ("01234567\n89AB CDEx", "line 2, column 9: 'x'"),
    ("", "no entries"),
    ("# only a comment\n\n", "no entries"),
])
def test_bad_tables(text, msg):
    with pytest.raises(TableError, match=msg):
        parse_table(text, "t.tbl")


def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        load_table(str(tmp_path / "nope.tbl"))


def test_names():
    assert default_name("tests/cases/slice/present.tbl") == "present"
    assert default_name("C56B90AD3EF84712") == "slice_C56B90AD3EF84712"
    with pytest.raises(TableError, match="starts with a letter"):
        check_name("9lives")
    with pytest.raises(TableError, match="starts with a letter"):
        check_name("a-b")


def run(args, build):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "tiler", "slice", "--build", str(build), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("content, msg", [
    ("0123456789ABCDE\n", "15 entries"),
    ("0123456789ABCDEZ\n", "'Z' is not a hex digit"),
    ("", "no entries"),
    (None, "no such file"),
])
def test_cli_bad_input_leaves_nothing(tmp_path, content, msg):
    """Wrong count, a non-hex digit, an empty file, a missing file: exit 2, one line on stderr,
    and no build/slice/<name>/ (nor a staging folder) left behind."""
    f = tmp_path / "bad.tbl"
    if content is not None:
        f.write_text(content)
    build = tmp_path / "build"
    r = run(["--table", str(f), "--name", "bad"], build)
    assert r.returncode == 2, r.stdout + r.stderr
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("error: ") and msg in lines[0], r.stderr
    slice_dir = build / "slice"
    assert not (slice_dir / "bad").exists()
    assert not slice_dir.exists() or not any(slice_dir.iterdir())


def test_cli_bad_inline_digits_and_name(tmp_path):
    r = run(["--table", "0123456789ABCDEF", "--name", "1st"], tmp_path)
    assert r.returncode == 2 and "starts with a letter" in r.stderr
    r = run(["--table", "0123 4567 89AB CDE"], tmp_path)
    assert r.returncode == 2 and "15 entries" in r.stderr
    assert not (tmp_path / "slice").exists()


def test_make_slice_without_table():
    r = subprocess.run(["make", "-s", "slice"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "give a table" in (r.stdout + r.stderr)
