"""The planted faults: each patch says what it is and still applies to the sources."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff/eslice.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_a_test_bug(fault):
    first = (ROOT / fault["patch"]).read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies(fault, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "copy"
    for folder in ("cells", "datapaths"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / fault["patch"])],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
