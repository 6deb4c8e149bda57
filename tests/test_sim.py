import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def project_copy(destination):
    """The project's tracked files and its built layout and extraction, in a folder of their own."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for name in ("build/pex", "build/layout"):
        if not (ROOT / name).is_dir():
            raise RuntimeError(f"{name} is missing: make test draws and extracts the core before pytest")
        shutil.copytree(ROOT / name, destination / name)
    shutil.copy2(ROOT / "build" / "python.stamp", destination / "build" / "python.stamp")
    # newer than every source, so that make takes the copied extraction as built
    for path in [destination / "build" / "python.stamp", *(destination / "build" / "pex").iterdir()]:
        os.utime(path)


# About 120 CPU-seconds: sp fails at once, noise and both two-tone runs go on.
def test_make_sim_fails_on_a_broken_deck(tmp_path):
    copy = tmp_path / "project"
    project_copy(copy)
    subprocess.run(["patch", "-p1", "-i", str(CASES / "sim_broken_deck.patch")], cwd=copy, check=True,
                   capture_output=True)
    result = subprocess.run(["make", "sim"], cwd=copy, capture_output=True, text=True)
    assert result.returncode != 0
    assert "row s21, not measured" in result.stdout
    assert "Open items of the project" not in result.stdout
