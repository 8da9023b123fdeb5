"""Copies of the project with a planted bug applied"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def patched_copy(folder, sources, patch=None):
    """Copy sources under folder/tree and apply a planted-bug patch from tests/cases."""
    tree = Path(folder) / "tree"
    for source in sources:
        target = tree / source
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, target)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / patch)], cwd=tree, check=True)
    return tree
