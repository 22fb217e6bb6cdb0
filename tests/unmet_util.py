"""reports/unmet.md, read by the tests: a check whose stated figure is not met passes only
if that figure has a row there, and fails if a listed figure is met (the row must go)."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "reports" / "unmet.md"
HEADER = ["figure", "target", "measured", "corner"]


def unmet_rows(text: str | None = None) -> list[list[str]]:
    """The table rows under the header (figure, target, measured, corner); raises on a malformed table."""
    text = UNMET.read_text() if text is None else text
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


def listed(prefix: str) -> set[tuple[str, str]]:
    """(figure, corner) of every row whose figure starts with prefix."""
    return {(r[0], r[3]) for r in unmet_rows() if r[0].startswith(prefix)}


def judge(unmet_now: set[tuple[str, str]], prefix: str) -> list[str]:
    """Problems: a figure not met and not listed, or listed (under prefix) and met."""
    have = listed(prefix)
    out = [f"not met and not in reports/unmet.md: {f} ({c})" for f, c in sorted(unmet_now - have)]
    out += [f"met but still listed in reports/unmet.md (remove the row): {f} ({c})" for f, c in sorted(have - unmet_now)]
    return out
