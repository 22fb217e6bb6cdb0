"""The repository's own files, as the scanning tests read them: tracked ones and new ones git does not
ignore (so a file not yet committed is scanned on the author's machine exactly as CI will scan it)."""
from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_files(root: Path = ROOT) -> list[Path]:
    """Every file of the repository at `root` (tracked, or new and not ignored), sorted."""
    p = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                       cwd=root, capture_output=True, check=True, stdin=subprocess.DEVNULL)
    names = sorted({n for n in p.stdout.decode().split("\0") if n})
    return [root / n for n in names if (root / n).is_file()]
