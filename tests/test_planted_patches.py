"""The planted test bugs in tests/cases: each says that it is one, and each still applies to the tree.

A patch that no longer applies would leave its bench or fault unplanted, so the run that is meant to show a failure
would show nothing. Each is tried with `patch --dry-run` against a copy of the file it names."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "cases").glob("*.patch"))


def target(patch):
    for line in patch.read_text().splitlines():
        if line.startswith("+++ "):
            return line[4:].split("\t")[0].split(" ")[0].removeprefix("b/")
    raise AssertionError(f"{patch.name} names no file")


def test_there_are_planted_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_to_the_tree(patch, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing")
    name = target(patch)
    copy = tmp_path / name
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / name, copy)
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
