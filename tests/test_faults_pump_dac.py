"""Pump DAC fault patch tests"""

import re

import pytest

CODE_LEGS = [f"MNM_{bit}" for bit in range(7)] + [f"MPM_{bit}" for bit in range(7)]


def widths(schematic):
    """Width of every MOS device in the schematic, by name."""
    found = re.findall(r"\{name=(\w+) w=([0-9.]+)u ", schematic.read_text())
    return {name: float(width) for name, width in found}


def test_patch_doubles_only_the_code_legs(fault_copy):
    copy = fault_copy("pump_dac_unit_width.patch")
    before = widths(copy.folder / "cells/cp.sch")
    result = copy.apply()
    assert result.returncode == 0, result.stdout + result.stderr

    # every code leg of both DACs and the sink side's unit twice as wide, every other device as drawn
    after = widths(copy.folder / "cells/cp.sch")
    changed = {name for name in before if after[name] != before[name]}
    print(f"changed: {sorted(changed)}")
    assert set(CODE_LEGS) <= changed
    assert changed <= set(CODE_LEGS) | {"MNM_u"}
    for name in changed:
        assert after[name] == pytest.approx(2 * before[name])
