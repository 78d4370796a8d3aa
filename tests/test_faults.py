"""The planted faults: each patch says it is a deliberate test bug and still applies to the code."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def named_patches():
    named = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        with config.open("rb") as handle:
            named |= {fault["patch"] for fault in tomllib.load(handle).get("fault", [])}
    return named


def test_every_patch_is_a_listed_fault():
    assert PATCHES
    assert {str(path.relative_to(ROOT)) for path in PATCHES} == named_patches()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_what_it_is_and_applies(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    # a dry run on the working tree, as signoff applies it to a copy
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
