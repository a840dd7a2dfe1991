# ------------------------------------------------------------------
# test_fault_patches.py: every planted fault applies to a clean copy
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

PATCHES = sorted(Path("tests/faults").glob("*.patch"))


def targets(text):
    return sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M)))


def test_there_are_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("path", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug_and_applies(path, tmp_path):
    text = path.read_text()
    assert "deliberate test bug" in text.split("\n", 1)[0].lower()
    files = targets(text)
    assert files, f"{path} names no file"
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path.resolve())], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
