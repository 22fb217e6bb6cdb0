"""Every cell passes every sign-off check (the same run as `make`)."""
from pathlib import Path

import pytest

from sizer import table
from verify.signoff import signoff_cell

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", sorted(table.load_cells()))
def test_cell_signs_off(cell):
    res = signoff_cell(cell, ROOT / "build")
    failed = {k: v for k, v in res.items() if v is False}
    assert not failed, f"{cell}: failed {sorted(failed)}; see build/reports/{cell}/"
    # every check ran (pex_sim only where there is a bench)
    assert {"drc_magic", "drc_klayout", "lvs", "xor"} <= set(res)
