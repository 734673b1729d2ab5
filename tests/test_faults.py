"""The planted faults' patches."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_listed_fault():
    listed = {entry["patch"] for entry in tomllib.loads((ROOT / "signoff/koibis.toml").read_text())["fault"]}
    assert {f"tests/faults/{patch.name}" for patch in PATCHES} == listed


# signoff's faults check fails on a patch that no longer applies, so the same check runs here, where it shows sooner.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_deliberate_and_applies(patch):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines(keepends=True)[:3]).lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
