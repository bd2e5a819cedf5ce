"""Checks that every planted fault patch needs"""

import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCHES = sorted(path.name for path in (ROOT / "tests/faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    print("patches:", PATCHES)
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_says_it_is_a_test_bug(patch):
    first = (ROOT / "tests/faults" / patch).read_text().splitlines()[0]
    print(f"{patch}: {first}")
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_cleanly_to_a_copy(patch, fault_copy):
    copy = fault_copy(patch)
    assert copy.targets, f"{patch} names no file"
    result = copy.apply()
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_refuses_a_patched_copy(patch, fault_copy):
    copy = fault_copy(patch)
    assert copy.apply().returncode == 0
    again = copy.apply("--forward", "--dry-run")
    print(again.stdout)
    assert again.returncode != 0


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_refuses_missing_files(patch, fault_copy):
    result = fault_copy(patch, copied=False).apply("--dry-run")
    print(result.stdout + result.stderr)
    assert result.returncode != 0
