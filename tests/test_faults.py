import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_current_tree(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
