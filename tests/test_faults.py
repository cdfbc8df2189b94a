"""The planted faults of the sign-off configuration apply to the tree as it is."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = [entry["patch"] for entry in tomllib.loads((ROOT / "signoff" / "fusref.toml").read_text())["fault"]]


@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies(patch):
    # a patch that no longer applies would leave its fault untested
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH")
    done = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_fault_patch_that_does_not_apply_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text("--- a/fusref/netlist.py\n+++ b/fusref/netlist.py\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    done = subprocess.run(["git", "apply", "--check", str(broken)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
