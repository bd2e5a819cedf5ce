"""Band-bit fault patch tests"""

import pathlib
import re


ROOT = pathlib.Path(__file__).resolve().parent.parent


def gate_labels(schematic, bit):
    """Labels on the gates of the input inverter and pull-down of one band bit's level shifter."""
    text = schematic.read_text()
    labels = []
    for device in (f"MIP{bit}", f"MIN{bit}", f"MSA{bit}"):
        # the gate label is the lab_pin 20 units left of the device, on its own row
        found = re.search(r"\{sg13g2_pr/sg13_\w+\.sym\} (-?\d+) (-?\d+) 0 0 \{name=" + device + " ", text)
        assert found, f"{device} is not in {schematic.name}"
        x, y = int(found.group(1)) - 20, int(found.group(2))
        pin = re.search(rf"\{{devices/lab_pin\.sym\}} {x} {y} 0 0 \{{name=l\d+ lab=(\w+)\}}", text)
        assert pin, f"no label on the gate of {device}"
        labels.append(pin.group(1))
    return labels


def test_clean_schematic_drives_each_bit_from_its_own_pin():
    schematic = ROOT / "cells/ring.sch"
    for bit in range(6):
        print(f"bit {bit}: {gate_labels(schematic, bit)}")
        assert gate_labels(schematic, bit) == [f"band{bit}"] * 3


def test_patch_swaps_bits_3_and_4(fault_copy):
    copy = fault_copy("band_bits.patch")
    result = copy.apply()
    assert result.returncode == 0, result.stdout + result.stderr

    # bits 3 and 4 are crossed, the others untouched
    schematic = copy.folder / "cells/ring.sch"
    assert gate_labels(schematic, 3) == ["band4"] * 3
    assert gate_labels(schematic, 4) == ["band3"] * 3
    for bit in (0, 1, 2, 5):
        assert gate_labels(schematic, bit) == [f"band{bit}"] * 3
