"""Ring start bench tests"""

import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ring_sweep  # noqa: E402
from nundax import ring_figures as rf  # noqa: E402


def wave(path, hertz=3.2e9, volts=1.2, current=50e-6, start=0.0, stop=4.5e-9, columns=4):
    """A point's waveform: a sine at hertz from start to stop, the control voltage and the bias current."""
    time = numpy.arange(start, stop, 2e-12)
    rows = [time, numpy.sin(2 * math.pi * hertz * time + 0.3), numpy.full_like(time, volts), numpy.full_like(time, current)]
    numpy.savetxt(path, numpy.column_stack(rows[:columns]))
    return path


def test_start_bands():
    bands = ring_sweep.start_bands()
    print("start bands:", bands)
    assert bands == [0, 7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56, 63]


def test_known_difference():
    print("an operating point 1.8% slow in band 8, equal in band 16")
    diffs = ring_sweep.start_diffs({8: 3.0 * 0.982, 16: 3.3}, {8: 3.0, 16: 3.3})
    assert [row[0] for row in diffs] == [8, 16]
    assert diffs[0][3] == pytest.approx(-1.8)
    assert diffs[1][3] == pytest.approx(0.0)
    assert ring_sweep.worst_start(diffs)[3] == pytest.approx(-1.8)


def test_fast_operating_point_is_positive():
    (_, _, _, diff), = ring_sweep.start_diffs({40: 3.06}, {40: 3.0})
    assert diff == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [(-1.0, 2.0), (2.0, -1.0), (-2.0, 1.0), (1.0, -2.0)])
def test_worst_in_either_order(first, second):
    operating = {7: 3.0 * (1 + first / 100), 8: 3.1 * (1 + second / 100)}
    band, _, _, diff = ring_sweep.worst_start(ring_sweep.start_diffs(operating, {7: 3.0, 8: 3.1}))
    assert band == (7 if abs(first) > abs(second) else 8)
    assert abs(diff) == pytest.approx(2.0)


@pytest.mark.parametrize("operating, powerup", [
    ({8: 3.0, 16: 3.3}, {8: 3.0}),
    ({8: 3.0}, {8: 3.0, 16: 3.3}),
    ({}, {}),
    ({8: 0.0}, {8: 3.0}),
    ({8: 3.0}, {8: math.nan}),
])
def test_unpaired_or_dead_band_fails(operating, powerup):
    with pytest.raises(rf.MeasurementError):
        ring_sweep.start_diffs(operating, powerup)


def test_no_rows_fail():
    with pytest.raises(rf.MeasurementError):
        ring_sweep.worst_start([])


def test_point_reads_a_known_wave(tmp_path):
    reading = ring_sweep.point(wave(tmp_path / "band08_mid.txt", 3.2e9, 1.2, 50.3e-6), 1.2)
    print(reading)
    assert reading.ghz == pytest.approx(3.2, rel=1e-4)
    assert reading.volts == pytest.approx(1.2)
    assert reading.ib_vtoi == pytest.approx(50.3e-6)


def test_point_reads_the_end_of_a_powerup_run(tmp_path):
    path = wave(tmp_path / "band08_mid.txt", 2.9e9, 1.14, 44.1e-6, ring_sweep.POWERUP_SETTLE - 0.5e-9, ring_sweep.POWERUP_STOP)
    assert ring_sweep.point(path, 1.14, ring_sweep.POWERUP_SETTLE).ghz == pytest.approx(2.9, rel=1e-4)
    with pytest.raises(rf.MeasurementError):
        ring_sweep.point(path, 1.14, ring_sweep.POWERUP_STOP - 0.5e-9)


@pytest.mark.parametrize("fault", ["missing", "garbled", "three columns", "wrong vctrl", "no bias"])
def test_bad_point_fails(tmp_path, fault):
    path = tmp_path / "band08_mid.txt"
    if fault == "garbled":
        wave(path)
        path.write_text(path.read_text().replace("e-", "x-", 5))
    elif fault == "three columns":
        wave(path, columns=3)
    elif fault == "wrong vctrl":
        wave(path, volts=1.3)
    elif fault == "no bias":
        wave(path, current=0.0)
    with pytest.raises(rf.MeasurementError):
        ring_sweep.point(path, 1.2)


def test_decks_start_as_asked():
    operating = ring_sweep.deck("header.spice", "cells.spice", [(8, "mid")], vbn=0.8711)
    powerup = ring_sweep.deck("header.spice", "cells.spice", [(8, "mid")], powerup=True, vbn=0.8711)
    runs = [next(line for line in text.splitlines() if line.startswith("tran ")) for text in (operating, powerup)]
    print(runs)
    assert "alterparam powerup = 0" in operating and not runs[0].endswith(" uic")
    assert "alterparam powerup = 1" in powerup and runs[1].endswith(" uic")
    assert float(runs[1].split()[2]) == pytest.approx(ring_sweep.POWERUP_STOP)
    assert not any(line.startswith(".ic ") for line in operating.splitlines())
    assert ".nodeset v(vbn)=0.8711" in operating and ".nodeset" not in powerup


def sequence_wave(path, bands, hertz, volts=1.2, current=50e-6, stop=None):
    """A power-up sequence's waveform: each band's slot at its own frequency, phase continuous."""
    ends = ring_sweep.sequence_ends(len(bands))
    time = numpy.arange(ring_sweep.POWERUP_SETTLE - 0.5e-9, stop or ends[-1], 2e-12)
    slot = numpy.searchsorted(numpy.array(ends), time, side="left").clip(0, len(bands) - 1)
    phase = 2 * math.pi * numpy.cumsum(numpy.array(hertz)[slot]) * 2e-12
    numpy.savetxt(path, numpy.column_stack([time, numpy.sin(phase + 0.3), numpy.full_like(time, volts),
                                            numpy.full_like(time, current)]))
    return path


def test_sequence_reads_each_band_in_its_own_slot(tmp_path):
    bands = [32, 39, 40]
    print("a sequence at 3.0, 3.3 and 2.9 GHz reads each band at its own slot's frequency")
    path = sequence_wave(tmp_path / ring_sweep.sequence_name(bands), bands, [3.0e9, 3.3e9, 2.9e9])
    readings = ring_sweep.sequence_points(path, bands, 1.2)
    assert [round(readings[band].ghz, 3) for band in bands] == [3.0, 3.3, 2.9]


def test_sequence_cut_short_fails(tmp_path):
    bands = [32, 39, 40]
    path = sequence_wave(tmp_path / ring_sweep.sequence_name(bands), bands, [3.0e9, 3.3e9, 2.9e9],
                         stop=ring_sweep.sequence_ends(3)[1] + 1e-9)
    with pytest.raises(rf.MeasurementError):
        ring_sweep.sequence_points(path, bands, 1.2)


def test_sequence_shares_cover_every_band_once():
    shares = ring_sweep.sequence_shares(ring_sweep.start_bands())
    assert sorted(band for share in shares for band in share) == ring_sweep.start_bands()
    assert len(shares) == ring_sweep.SEQUENCE_PARTS


def test_sequence_deck_steps_the_band_bits():
    text = ring_sweep.sequence_deck("header.spice", "cells.spice", [7, 8])
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("vb")}
    print(sources["vb3"])
    assert sorted(sources) == [f"vb{bit}" for bit in range(6)]
    edge = f"{ring_sweep.POWERUP_STOP:.4e}"
    assert f"{edge} {{vdd_lv}}" in sources["vb0"] and sources["vb0"].endswith(" 0)")
    assert f"{edge} 0" in sources["vb3"] and sources["vb3"].endswith(" {vdd_lv})")
    run = next(line for line in text.splitlines() if line.startswith("tran "))
    assert run.endswith(" uic") and float(run.split()[2]) == pytest.approx(ring_sweep.sequence_ends(2)[-1])
    assert "alterparam powerup = 1" in text and "alterparam band = 7" in text
