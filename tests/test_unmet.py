"""reports/unmet.md: the one committed list of stated figures not yet met (printed by .ci/run)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "reports" / "unmet.md"
HEADER = ["figure", "target", "measured", "corner"]


def unmet_rows(text: str) -> list[list[str]]:
    """The table rows under the header (figure, target, measured, corner); raises on a malformed table."""
    lines = [l.strip() for l in text.splitlines() if l.strip().startswith("|")]
    if not lines:
        raise ValueError("no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != HEADER:
        raise ValueError(f"header {head} != {HEADER}")
    rows = []
    for l in lines[2:]:
        cells = [c.strip() for c in l.strip("|").split("|")]
        if len(cells) != 4 or not all(cells):
            raise ValueError(f"row needs 4 non-empty cells: {l}")
        rows.append(cells)
    return rows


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
