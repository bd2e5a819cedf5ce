"""Ring bottom sweep tests"""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_sweep  # noqa: E402
from nundax import ring_figures as rf  # noqa: E402

MIDDLE = 1.14


def write_band(folder, band, ghz_by_side, drop=()):
    """Waveforms of one band as the deck writes them, a sine at each side's frequency."""
    time = numpy.arange(0, ring_sweep.STOP + 1e-12, 2e-12)
    for side, sign in ring_sweep.SIDES.items():
        if side in drop:
            continue
        phase = 0.3 * numpy.sin(2 * numpy.pi * ghz_by_side[side] * 1e9 * time + 0.4)
        volts = numpy.full_like(time, MIDDLE + sign * ring_sweep.WINDOW)
        current = numpy.full_like(time, 57e-6)
        numpy.savetxt(folder / ring_sweep.wave_name(band, side), numpy.column_stack([time, phase, volts, current]))


def write_ladder(folder, bottom_ghz, step_pct=1.3, drop=None):
    """The lowest bands, each 1.3% above the one below and tuning -6% and +6% over the window."""
    for band in range(ring_sweep.BOTTOM_BANDS):
        middle = bottom_ghz * (1 + step_pct / 100) ** band
        sides = {"low": 0.94 * middle, "mid": middle, "high": 1.06 * middle}
        write_band(folder, band, sides, drop=("mid",) if band == drop else ())


def test_bottom_of_the_range_from_the_lowest_bands(tmp_path):
    print("band 0 at 2.36 GHz: the count window sets the bottom, 2.36 / 1.014")
    write_ladder(tmp_path, 2.36)
    table, currents = ring_sweep.measure(tmp_path, MIDDLE, range(ring_sweep.BOTTOM_BANDS))
    figures = rf.ring_figures(table)
    assert len(table) == 3 * ring_sweep.BOTTOM_BANDS
    assert currents == pytest.approx([57e-6] * len(table))
    assert figures.fmin_ghz == pytest.approx(2.36 / 1.014, rel=2e-4)
    assert figures.fmin_band == 0


def test_high_bottom_band_misses_the_range(tmp_path):
    print("band 0 at 2.47 GHz holds nothing below 2.436 GHz")
    write_ladder(tmp_path, 2.47)
    table, _ = ring_sweep.measure(tmp_path, MIDDLE, range(ring_sweep.BOTTOM_BANDS))
    figures = rf.ring_figures(table)
    assert figures.fmin_ghz == pytest.approx(2.47 / 1.014, rel=2e-4)
    assert figures.fmin_ghz > 2.4


def test_missing_point_fails(tmp_path):
    write_ladder(tmp_path, 2.36, drop=3)
    with pytest.raises(rf.MeasurementError):
        ring_sweep.measure(tmp_path, MIDDLE, range(ring_sweep.BOTTOM_BANDS))
