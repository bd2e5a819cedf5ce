"""Ring carry step tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_sweep  # noqa: E402
from nundax import ring_figures as rf  # noqa: E402


def ladder(step_pct=-1.5):
    """A ring whose frequency falls by the same share at every code."""
    return {code: 4.0 * (1 + step_pct / 100) ** code for code in range(ring_sweep.BANDS)}


def test_carries_of_bits_three_to_five():
    pairs = ring_sweep.carry_pairs()
    print("carries:", pairs)
    assert pairs == [(7, 8), (15, 16), (23, 24), (31, 32), (39, 40), (47, 48), (55, 56)]


def test_even_ladder_steps_alike():
    steps = ring_sweep.carry_steps(ladder())
    assert [step for _, _, step in steps] == pytest.approx([-1.5] * 7)


def test_swapped_bits_show_at_the_carries():
    """Bits 3 and 4 swapped put code 8 where 16 belongs, which the carries into 8 and 16 show."""
    even = ladder()
    swapped = {code: even[(code & ~0b11000) | ((code >> 3 & 1) << 4) | ((code >> 4 & 1) << 3)] for code in even}
    largest = max(abs(step) for _, _, step in ring_sweep.carry_steps(swapped))
    print(f"largest carry step with bits 3 and 4 swapped: {largest:.2f}%")
    assert largest > 10


@pytest.mark.parametrize("middles", [{7: 3.0}, {**ladder(), 39: 0.0}])
def test_missing_or_dead_band_fails(middles):
    with pytest.raises(rf.MeasurementError):
        ring_sweep.carry_steps(middles)
