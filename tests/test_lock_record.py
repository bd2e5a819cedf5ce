"""Lock test on a recorded lock run"""

import pathlib

import numpy
import pytest

from nundax import loop_metrics as lm

EXCERPT = pathlib.Path(__file__).parent / "cases/lock_run_excerpt.txt"
NAMES = ("ref_in", "ph_p0", "ph_n0")
VDD_LV = 1.2
TARGET_HZ = 22.4 * 125e6
FIRST, CYCLES = 1, 16


def recorded():
    return lm.read_wrdata(EXCERPT, NAMES)


def ring_off_by(data, share):
    """The same record with the ring's waveform running share faster, against the same reference.

    Both waveforms are piecewise linear between their samples, so putting them on the union of their time
    points moves no edge."""
    time = data["time"]
    ring_time = time[0] + (time - time[0]) / (1 + share)
    union = numpy.union1d(time, ring_time[ring_time <= time[-1]])
    union = union[union <= min(time[-1], ring_time[-1])]
    shifted = {"time": union, "ref_in": numpy.interp(union, time, data["ref_in"])}
    for name in ("ph_p0", "ph_n0"):
        shifted[name] = numpy.interp(union, ring_time, data[name])
    return shifted


def test_recorded_lock_run_is_locked():
    print("recorded lock run, tt")
    found = lm.transistor_lock(recorded(), TARGET_HZ, VDD_LV, FIRST, CYCLES)
    print(f"worst cycle {found.worst_pct:+.4f}%, mean {found.mean_pct:+.4f}%")
    assert found.locked == 1
    assert abs(found.worst_pct) < 0.1


@pytest.mark.parametrize("share", [0.01, -0.01])
def test_recorded_lock_run_with_the_ring_off_is_not_locked(share):
    print(f"recorded lock run with its ring {share * 100:+.0f}%")
    base = lm.transistor_lock(recorded(), TARGET_HZ, VDD_LV, FIRST, CYCLES)
    found = lm.transistor_lock(ring_off_by(recorded(), share), TARGET_HZ, VDD_LV, FIRST, CYCLES)
    print(f"worst cycle {found.worst_pct:+.4f}%, mean {found.mean_pct:+.4f}%")
    assert found.locked == 0
    assert found.mean_pct - base.mean_pct == pytest.approx(share * 100, rel=0.02)


def test_unwarped_record_keeps_its_edges():
    print("the warp at zero leaves every edge")
    data = recorded()
    ring, reference, _ = lm.loop_edges(data, VDD_LV)
    same_ring, same_reference, _ = lm.loop_edges(ring_off_by(data, 0.0), VDD_LV)
    assert numpy.allclose(ring, same_ring, atol=1e-16, rtol=0)
    assert numpy.allclose(reference, same_reference, atol=1e-16, rtol=0)


def test_record_without_the_ring_fails(tmp_path):
    print("a record that lacks ph_n0")
    data = recorded()
    del data["ph_n0"]
    with pytest.raises(lm.MeasurementError):
        lm.transistor_lock(data, TARGET_HZ, VDD_LV, FIRST, CYCLES)


def test_cut_record_fails(tmp_path):
    print("the record cut to its first half")
    lines = EXCERPT.read_text().splitlines()
    path = tmp_path / "cut.txt"
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(lm.MeasurementError):
        lm.transistor_lock(lm.read_wrdata(path, NAMES), TARGET_HZ, VDD_LV, FIRST, CYCLES)


def test_garbled_record_fails(tmp_path):
    print("a record with a row of text")
    lines = EXCERPT.read_text().splitlines()
    lines.insert(len(lines) // 2, "1.0e-07 oops 0.1 0.2")
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_wrdata(path, NAMES)
