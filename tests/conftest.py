import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture
def patched(tmp_path):
    """A copy of the package and designs with one deliberate test bug of tests/faults applied."""
    def apply(name: str) -> Path:
        copy = tmp_path / "tree"
        for folder in ("tiaro", "designs"):
            shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
        patch = ROOT / "tests" / "faults" / name
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
        return copy
    return apply
