"""Pump DAC fault patch tests"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/pump_dac_unit_width.patch"
CODE_LEGS = [f"MNM_{bit}" for bit in range(7)] + [f"MPM_{bit}" for bit in range(7)]


def widths(schematic):
    """Width of every MOS device in the schematic, by name."""
    found = re.findall(r"\{name=(\w+) w=([0-9.]+)u ", schematic.read_text())
    return {name: float(width) for name, width in found}


def apply(folder, *options):
    return subprocess.run(["patch", "-p1", "--fuzz=0", *options], cwd=folder, stdin=PATCH.open(),
                          capture_output=True, text=True)


@pytest.fixture
def copy(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells/cp.sch", tmp_path / "cells/cp.sch")
    return tmp_path


def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().splitlines()[0]
    print(f"first line: {first}")
    assert "deliberate test bug" in first.lower()


def test_patch_doubles_only_the_code_legs(copy):
    before = widths(copy / "cells/cp.sch")
    result = apply(copy)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout

    # every code leg of both DACs and the sink side's unit twice as wide, every other device as drawn
    after = widths(copy / "cells/cp.sch")
    changed = {name for name in before if after[name] != before[name]}
    print(f"changed: {sorted(changed)}")
    assert set(CODE_LEGS) <= changed
    assert changed <= set(CODE_LEGS) | {"MNM_u"}
    for name in changed:
        assert after[name] == pytest.approx(2 * before[name])


def test_patch_refuses_a_patched_schematic(copy):
    assert apply(copy).returncode == 0
    again = apply(copy, "--forward", "--dry-run")
    print(again.stdout)
    assert again.returncode != 0
