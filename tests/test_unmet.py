"""reports/unmet.md: the one committed list of stated figures not yet met (printed by .ci/run)."""
from pathlib import Path

from tests.unmet_util import unmet_rows

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "reports" / "unmet.md"


def test_unmet_list_is_a_well_formed_table():
    rows = unmet_rows(UNMET.read_text())
    assert len({tuple(r[:1] + r[3:]) for r in rows}) == len(rows), "a figure/corner appears twice"


def test_ci_prints_the_unmet_list_at_the_end():
    ci = (ROOT / ".ci" / "run").read_text()
    assert "reports/unmet.md" in ci and "trap" in ci and "make test" in ci


def test_parser_rejects_a_short_row():
    bad = "| figure | target | measured | corner |\n|---|---|---|---|\n| swing | 0.18 V | 0.15 V |\n"
    try:
        unmet_rows(bad)
    except ValueError:
        return
    raise AssertionError("a 3-cell row was accepted")


def test_no_test_is_skipped_or_xfailed():
    """A figure not met is a row of reports/unmet.md; a check is never skipped or xfailed."""
    words = ("pytest.skip", "importorskip", "mark.skip", "xfail")
    hits = [f"{p.name}:{i}" for p in (ROOT / "tests").glob("*.py") if p.name != "test_unmet.py"
            for i, line in enumerate(p.read_text().splitlines(), 1) if any(w in line for w in words)]
    assert not hits, hits
