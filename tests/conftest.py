import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


import pytest  # noqa: E402


@pytest.fixture(scope="session")
def bias():
    """The library's own bias (extracted crs_bias and load gate), made once per build tree."""
    from verify.library import library_bias

    return library_bias(ROOT / "build")
