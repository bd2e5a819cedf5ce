"""Shared test fixtures"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


class FaultCopy:
    """A folder holding copies of the files that a fault patch touches, and the patch run on it."""

    def __init__(self, patch, folder, copied=True):
        self.patch = ROOT / "tests/faults" / patch
        self.folder = folder
        self.targets = sorted(set(re.findall(r"(?m)^\+\+\+ b/(\S+)", self.patch.read_text())))
        if copied:
            for name in self.targets:
                (folder / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(ROOT / name, folder / name)

    def apply(self, *options):
        return subprocess.run(["patch", "-p1", "--fuzz=0", *options], cwd=self.folder, stdin=self.patch.open(),
                              capture_output=True, text=True)


@pytest.fixture
def fault_copy(tmp_path):
    """Factory: fault_copy("band_bits.patch") copies the files the patch touches into a fresh folder."""
    return lambda patch, copied=True: FaultCopy(patch, tmp_path, copied)
