"""Loop measurement tests"""

import math

import numpy
import pytest

from nundax import loop_metrics as lm

REFERENCE_HZ = 125e6
RATIO = 22.4
RING_PERIOD = 1 / (RATIO * REFERENCE_HZ)


def first_order_moduli(count, ratio=RATIO, seed=1):
    """Moduli of a first-order accumulator whose mean is the ratio."""
    whole, part = int(ratio), ratio - int(ratio)
    accumulator, moduli = seed * 0.01, []
    for _ in range(count):
        accumulator += part
        carry = int(accumulator >= 1)
        accumulator -= carry
        moduli.append(whole + carry)
    return numpy.array(moduli)


def edge_train(count, offset, ppm=0.0, lag=1, wander=None):
    """Reference and divided edges of a loop whose ring runs at N f_ref (1 + ppm) with a fixed phase offset."""
    period = RING_PERIOD / (1 + ppm * 1e-6)
    moduli = first_order_moduli(count + 4)
    applied = numpy.concatenate((numpy.full(lag, RATIO), moduli))[: count + 4]
    divided = numpy.concatenate(([0.0], numpy.cumsum(applied) * period))[: count + 2] + offset
    if wander is not None:
        divided = divided + wander(numpy.arange(divided.size))
    reference = numpy.arange(count) / REFERENCE_HZ
    ring = numpy.arange(-8, int((count + 2) * RATIO) + 8) * period + offset
    return reference, divided, moduli, ring


def test_rising_edges_of_a_sine():
    print("edges of a 1 GHz sine")
    time = numpy.linspace(0, 10e-9, 20001)
    edges = lm.rising_edges(time, numpy.sin(2 * math.pi * 1e9 * time), 0.0, 0.1)
    assert numpy.allclose(numpy.diff(edges), 1e-9, rtol=1e-6)
    assert abs(edges[0] - 1e-9) < 1e-13


def test_falling_sine_is_half_a_period_later():
    print("inverted sine: rising edges move by half a period")
    time = numpy.linspace(0, 10e-9, 20001)
    edges = lm.rising_edges(time, -numpy.sin(2 * math.pi * 1e9 * time), 0.0, 0.1)
    assert abs(edges[0] - 0.5e-9) < 1e-13


@pytest.mark.parametrize("time,value", [
    ([0, 1, 1, 2], [0, 1, 0, 1]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
])
def test_garbled_waveform_fails(time, value):
    print("garbled waveform", time, value)
    with pytest.raises(lm.MeasurementError):
        lm.rising_edges(time, value, 0.5, 0.1)


def test_modulator_phase_subtraction_flattens_the_error():
    print("synthetic modulated edge train, 40 ps offset")
    reference, divided, moduli, _ = edge_train(400, 40e-12, lag=1)
    times, errors, indices = lm.pair_edges(reference, divided)
    assert numpy.ptp(errors) > 0.5 * RING_PERIOD
    corrected = lm.corrected_errors(errors, indices, moduli, RATIO, RING_PERIOD, 1)
    assert numpy.ptp(corrected) < 1e-15
    assert numpy.allclose(corrected, errors.mean(), atol=1e-15)


def test_divisions_before_release_leave_the_level():
    print("twelve start-up divisions of 22 ahead of the modulated train")
    lag, offset = 1, 40e-12
    words = numpy.concatenate((numpy.full(12, 22), first_order_moduli(404)))
    applied = numpy.concatenate((numpy.full(lag, 22), words))[: words.size]
    divided = numpy.concatenate(([0.0], numpy.cumsum(applied))) * RING_PERIOD
    divided += offset - divided[12]
    reference = numpy.arange(400) / REFERENCE_HZ
    _, errors, indices = lm.pair_edges(reference, divided)
    assert indices[0] == 12
    corrected = lm.corrected_errors(errors, indices, words, RATIO, RING_PERIOD, lag)
    assert numpy.ptp(corrected) < 1e-15
    assert numpy.allclose(corrected, errors.mean(), atol=1e-15)
    assert abs(errors.mean() - offset) < RING_PERIOD


def test_wrong_lag_leaves_a_ripple():
    print("lag 0 and 2 against a train built with lag 1")
    reference, divided, moduli, _ = edge_train(400, 0.0, lag=1)
    _, errors, indices = lm.pair_edges(reference, divided)
    for lag in (0, 2):
        corrected = lm.corrected_errors(errors, indices, moduli, RATIO, RING_PERIOD, lag)
        assert numpy.ptp(corrected) > 0.5 * RING_PERIOD


@pytest.mark.parametrize("lags", [(0, 1, 2), (2, 1, 0)])
def test_best_lag_in_either_order(lags):
    print("best lag from", lags)
    reference, divided, moduli, _ = edge_train(400, 0.0, lag=1)
    _, errors, indices = lm.pair_edges(reference, divided)
    lag, scores = lm.best_lag(errors, indices, moduli, RATIO, RING_PERIOD, lags)
    assert lag == 1
    assert scores[1] < min(scores[0], scores[2]) / 10


def test_sign_of_the_error_follows_the_divided_clock():
    print("divided clock late by 100 ps gives +100 ps")
    reference, divided, moduli, ring = edge_train(300, 100e-12)
    times, errors, indices = lm.pair_edges(reference, divided)
    corrected = lm.corrected_errors(errors, indices, moduli, RATIO, RING_PERIOD, 1)
    late = lm.lock_figures(times, corrected, ring, RATIO * REFERENCE_HZ).phase_offset_ps
    assert late == pytest.approx(errors.mean() * 1e12, abs=0.01)
    reference, divided, moduli, ring = edge_train(300, -100e-12)
    times, errors, indices = lm.pair_edges(reference, divided)
    corrected = lm.corrected_errors(errors, indices, moduli, RATIO, RING_PERIOD, 1)
    early = lm.lock_figures(times, corrected, ring, RATIO * REFERENCE_HZ).phase_offset_ps
    assert early == pytest.approx(errors.mean() * 1e12, abs=0.01)
    assert late - early == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("ppm,locked", [(0.0, 1), (50.0, 1), (-50.0, 1), (200.0, 0), (-200.0, 0)])
def test_frequency_part_of_the_lock_test(ppm, locked):
    print("ring off by", ppm, "ppm")
    reference, _, _, ring = edge_train(300, 0.0, ppm=ppm)
    figures = lm.lock_figures(reference, numpy.zeros(reference.size), ring, RATIO * REFERENCE_HZ)
    assert figures.freq_error_ppm == pytest.approx(ppm, abs=1.0)
    assert figures.locked == locked


@pytest.mark.parametrize("slope", [1.0e-12, -1.0e-12])
def test_moving_phase_is_not_lock(slope):
    print("corrected error moving by", slope * 32 * 1e12, "ps a window")
    reference, _, _, ring = edge_train(300, 0.0)
    errors = slope * numpy.arange(reference.size)
    figures = lm.lock_figures(reference, errors, ring, RATIO * REFERENCE_HZ)
    assert figures.window_move_ps == pytest.approx(32.0, abs=0.01)
    assert figures.locked == 0


def test_settling_time_of_a_decaying_error():
    print("error decaying with 0.4 us time constant from 1 ns")
    reference, _, _, ring = edge_train(400, 0.0)
    errors = 1e-9 * numpy.exp(-reference / 0.4e-6)
    figures = lm.lock_figures(reference, errors, ring, RATIO * REFERENCE_HZ)
    assert figures.locked == 1
    # 1 ns decays to 20 ps after 0.4 us * ln(50) = 1.56 us, plus the 32-cycle mean's lag
    assert 1.4 < figures.settle_us < 1.9


def test_peak_to_peak_jitter_of_a_known_modulation():
    print("ring edges modulated by +/-5 ps")
    edges = numpy.arange(2000) * RING_PERIOD + 5e-12 * numpy.cos(numpy.arange(2000) * 2 * math.pi * 16 / 2000)
    assert lm.tie_peak_to_peak(edges) * 1e12 == pytest.approx(10.0, rel=0.01)


def test_too_short_a_run_fails():
    print("40 cycles are too few")
    reference, _, _, ring = edge_train(40, 0.0)
    with pytest.raises(lm.MeasurementError):
        lm.lock_figures(reference, numpy.zeros(reference.size), ring, RATIO * REFERENCE_HZ)


def test_ring_edges_must_cover_the_window():
    print("ring edges that stop early")
    reference, _, _, ring = edge_train(300, 0.0)
    with pytest.raises(lm.MeasurementError):
        lm.lock_figures(reference, numpy.zeros(reference.size), ring[: ring.size // 2], RATIO * REFERENCE_HZ)


def test_wrdata_reading(tmp_path):
    print("wrdata with two vectors, then a garbled copy")
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 3\n1e-9 2 1e-9 4\n2e-9 5 2e-9 6\n")
    data = lm.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [3, 4, 6]
    path.write_text("0 1 0 3\n1e-9 2 1e-9\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_wrdata(path, ["a", "b"])
    with pytest.raises(lm.MeasurementError):
        lm.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    path.write_text("0 1 0 3\n1e-9 2 2e-9 4\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_wrdata(path, ["a", "b"])


def test_wrdata_single_scale(tmp_path):
    print("wrdata with one time column and a header")
    path = tmp_path / "wave.txt"
    path.write_text("time a b\n0 1 3\n1e-9 2 4\n")
    assert list(lm.read_wrdata(path, ["a", "b"])["a"]) == [1, 2]
    path.write_text("time a b\n0 1 3\n1e-9 2 x\n")
    with pytest.raises(lm.MeasurementError):
        lm.read_wrdata(path, ["a", "b"])


def divided_train(delay_share, jitter_share, count=60, seed=3):
    """Ring edges and divided edges that follow the last ring edge of each division by a delay."""
    generator = numpy.random.default_rng(seed)
    moduli = generator.integers(16, 32, count)
    ring = numpy.arange(int(moduli.sum()) + 60) * RING_PERIOD + 1e-9
    # the word written at divided edge k sets the division that starts at edge k + 1
    ends = numpy.concatenate(([2, 22], 22 + numpy.cumsum(moduli)))
    jitter = generator.uniform(-jitter_share, jitter_share, ends.size) * RING_PERIOD
    divided = ring[ends] + delay_share * RING_PERIOD + jitter
    return ring, divided, moduli


@pytest.mark.parametrize("delay_share", [0.0, 0.14, 0.5, 0.98])
def test_division_counts_hold_when_the_divided_edge_lands_on_a_ring_edge(delay_share):
    ring, divided, moduli = divided_train(delay_share, 0.03)
    wrong, checked = lm.division_count_errors(ring, divided, moduli, 1, 0.0)
    assert (wrong, checked) == (0, moduli.size)


def test_division_counts_find_one_wrong_word():
    ring, divided, moduli = divided_train(0.98, 0.03)
    moduli = moduli.copy()
    moduli[10] += 1
    wrong, _ = lm.division_count_errors(ring, divided, moduli, 1, 0.0)
    assert wrong == 1


def test_division_counts_see_a_lag_off_by_one():
    ring, divided, moduli = divided_train(0.3, 0.0)
    wrong, _ = lm.division_count_errors(ring, divided, moduli, 0, 0.0)
    assert wrong > moduli.size // 2


def test_division_counts_fail_without_edges():
    with pytest.raises(lm.MeasurementError):
        lm.division_count_errors([], [1e-9, 2e-9], [22], 1, 0.0)
    with pytest.raises(lm.MeasurementError):
        lm.division_count_errors([1e-9, 2e-9], [5e-9, 6e-9], [22], 1, 0.0)


def test_step_error_of_equal_responses_is_zero():
    print("the same decaying error twice")
    response = 600e-12 * numpy.exp(-numpy.arange(240) / 40)
    assert lm.step_error(response, response, 600e-12) == pytest.approx(0.0, abs=1e-9)


def test_step_error_of_a_known_gap():
    print("model 60 ps above the transistors over the third block")
    measured = 600e-12 * numpy.exp(-numpy.arange(240) / 40)
    modelled = measured.copy()
    modelled[16:24] += 60e-12
    assert lm.step_error(measured, modelled, 600e-12) == pytest.approx(10.0, abs=1e-6)
    assert lm.step_error(measured, modelled, -600e-12) == pytest.approx(10.0, abs=1e-6)


def test_step_error_compares_the_common_cycles():
    print("longer model run")
    measured = numpy.full(100, 50e-12)
    modelled = numpy.concatenate((numpy.full(100, 50e-12), numpy.full(50, 1e-9)))
    assert lm.step_error(measured, modelled, 500e-12) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("measured,modelled,initial", [
    (numpy.zeros(10), numpy.zeros(10), 1e-9),
    (numpy.zeros(64), numpy.zeros(64), 0.0),
    (numpy.zeros(64), numpy.full(64, numpy.nan), 1e-9),
    (numpy.zeros(64), numpy.zeros(64), numpy.nan),
])
def test_step_error_refuses_bad_input(measured, modelled, initial):
    print("bad step input")
    with pytest.raises(lm.MeasurementError):
        lm.step_error(measured, modelled, initial)


def test_step_record_reads_back(tmp_path):
    print("a short step record")
    path = tmp_path / "record.txt"
    path.write_text("d 10.0\nw 22\nr 12.5\nd 18.0\nw 23\nr 20.5\n")
    reference, divided, words = lm.read_step_record(path)
    assert numpy.allclose(reference, [12.5e-9, 20.5e-9])
    assert numpy.allclose(divided, [10e-9, 18e-9])
    assert list(words) == [22, 23]


@pytest.mark.parametrize("text", ["r 1.0\nd 2.0\n", "r 1.0\nr 9.0\nd 2.0\nd x\n", "r 1.0\nr 9.0\nd 2.0\nd 3.0\nw\n", "q 1\n"])
def test_garbled_step_record_fails(tmp_path, text):
    print("garbled step record", repr(text))
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(lm.MeasurementError):
        lm.read_step_record(path)


def test_missing_step_record_fails(tmp_path):
    print("no step record")
    with pytest.raises(lm.MeasurementError):
        lm.read_step_record(tmp_path / "none.txt")


def test_logic_outputs_read_back(tmp_path):
    print("a short record of the logic's outputs")
    path = tmp_path / "logic_outputs.txt"
    path.write_text("2.5 0000x0110\n10.25 000000111\n18.0 00000z101\n26.5 000000110\n")
    times, words = lm.read_logic_outputs(path)
    assert numpy.allclose(times, [2.5e-9, 10.25e-9, 18e-9, 26.5e-9])
    edges, levels = lm.logic_edges(times, words, 0)
    assert numpy.allclose(edges, [10.25e-9, 26.5e-9]) and list(levels) == [1, 0]
    edges, levels = lm.logic_edges(times, words, 1)
    assert numpy.allclose(edges, [2.5e-9, 18e-9, 26.5e-9]) and list(levels) == [1, 0, 1]
    assert lm.logic_edges(times, words, 4)[0].size == 0


@pytest.mark.parametrize("text", ["2.5\n", "x 000\n", "2.5 0102\n", "2.5 0101\n3.0 01\n"])
def test_garbled_logic_outputs_fail(tmp_path, text):
    print("garbled record of the logic's outputs", repr(text))
    path = tmp_path / "logic_outputs.txt"
    path.write_text(text)
    with pytest.raises(lm.MeasurementError):
        lm.read_logic_outputs(path)


def logic_wave(edges, levels, delay=0.33e-9, stop=100e-9):
    """A 1.2 V logic waveform with 80 ps ramps that follows the given edges after delay."""
    corners, values = [0.0], [0.0]
    for edge, level in zip(edges, levels):
        corners += [edge + delay, edge + delay + 80e-12]
        values += [values[-1], 1.2 * level]
    time = numpy.arange(0, stop, 5e-12)
    return time, numpy.interp(time, corners + [stop], values + [values[-1]])


def test_edge_count_pairs_every_edge():
    print("every sent edge arrives 0.33 ns later")
    sent = (numpy.array([10e-9, 26e-9, 42e-9, 50e-9]), numpy.array([1, 0, 1, 0]))
    time, value = logic_wave(*sent)
    arrived = lm.level_edges(time, value, 0.6, 0.12)
    count = lm.count_edges(sent, arrived, until=time[-1] - 2e-9)
    assert count.ok and count.sent == count.arrived == 4


def test_edge_count_finds_a_lost_pulse():
    print("one pulse never arrives")
    sent = (numpy.array([10e-9, 26e-9, 42e-9, 50e-9]), numpy.array([1, 0, 1, 0]))
    time, value = logic_wave(sent[0][:2], sent[1][:2])
    count = lm.count_edges(sent, lm.level_edges(time, value, 0.6, 0.12), until=time[-1] - 2e-9)
    assert not count.ok
    assert numpy.allclose(count.missing, [42e-9, 50e-9]) and not count.unexpected


def test_edge_count_finds_a_late_and_a_stray_edge():
    print("one edge arrives 3 ns late, and one arrives that was never sent")
    sent = (numpy.array([10e-9, 26e-9]), numpy.array([1, 0]))
    time, value = logic_wave([10e-9, 29e-9, 60e-9, 70e-9], [1, 0, 1, 0])
    count = lm.count_edges(sent, lm.level_edges(time, value, 0.6, 0.12), until=time[-1] - 2e-9)
    assert numpy.allclose(count.missing, [26e-9])
    assert len(count.unexpected) == 3


def test_edge_count_leaves_out_the_run_end():
    print("an edge sent within the last 2 ns need not arrive")
    sent = (numpy.array([10e-9, 99e-9]), numpy.array([1, 0]))
    time, value = logic_wave(sent[0][:1], sent[1][:1])
    assert lm.count_edges(sent, lm.level_edges(time, value, 0.6, 0.12), until=time[-1] - 2e-9).ok


EPRINT = """
**** Results Data ****

Time or Step
ring_clk


0.000000000e+00    0u
2.500000000e-10    1s
5.000000000e-10    0s
7.500000000e-10    1s
1.000000000e-09    0s
1.250000000e-09    1s



**** Messages ****

Transient analysis timestep backups:        0
"""


def test_event_rises_of_a_clock(tmp_path):
    """Rises of a digital clock come from its eprint table, and the statistics after it are left alone."""
    path = tmp_path / "ring_edges.txt"
    path.write_text(EPRINT)
    assert lm.read_event_rises(path) == pytest.approx([2.5e-10, 7.5e-10, 1.25e-9], abs=1e-21)


@pytest.mark.parametrize("text", ["", EPRINT.replace("**** Results Data ****", "Results"),
                                  EPRINT.replace("7.500000000e-10    1s", "7.500000000e-10    high"),
                                  EPRINT.replace("1.250000000e-09", "0.900000000e-09")])
def test_bad_event_files_fail(tmp_path, text):
    path = tmp_path / "ring_edges.txt"
    path.write_text(text)
    with pytest.raises(lm.MeasurementError):
        lm.read_event_rises(path)


def ring_with_cycle_errors(errors, start=3e-9):
    """Ring edges whose mean frequency over each reference cycle is N x 125 MHz (1 + error)."""
    reference = start + numpy.arange(len(errors) + 1) / REFERENCE_HZ
    counts = numpy.concatenate(([0.0], numpy.cumsum(RATIO * (1 + numpy.asarray(errors)))))
    edge_counts = numpy.arange(-3, math.floor(counts[-1]) + 3)
    slopes = RATIO * (1 + numpy.concatenate(([errors[0]], errors, [errors[-1]]))) * REFERENCE_HZ
    times = numpy.interp(edge_counts, counts, reference)
    times[edge_counts < 0] = reference[0] + edge_counts[edge_counts < 0] / slopes[0]
    beyond = edge_counts > counts[-1]
    times[beyond] = reference[-1] + (edge_counts[beyond] - counts[-1]) / slopes[-1]
    return times, reference


@pytest.mark.parametrize("error,locked", [(0.0, 1), (0.0009, 1), (-0.0009, 1), (0.0011, 0), (-0.0011, 0), (0.01, 0)])
def test_ring_lock_against_its_limit(error, locked):
    print("ring off by", error * 100, "% over 20 cycles")
    ring, reference = ring_with_cycle_errors(numpy.full(20, error))
    found = lm.ring_lock(ring, reference, RATIO * REFERENCE_HZ, 2, 16)
    assert found.locked == locked
    assert found.worst_pct == pytest.approx(error * 100, abs=1e-6)
    assert found.mean_pct == pytest.approx(error * 100, abs=1e-6)


@pytest.mark.parametrize("order", [(0.0008, -0.0012), (-0.0012, 0.0008)])
def test_ring_lock_keeps_the_cycle_furthest_off(order):
    print("one cycle at each of", order)
    errors = numpy.zeros(20)
    errors[5], errors[9] = order
    ring, reference = ring_with_cycle_errors(errors)
    found = lm.ring_lock(ring, reference, RATIO * REFERENCE_HZ, 2, 16)
    assert found.worst_pct == pytest.approx(-0.12, abs=0.002)
    assert found.locked == 0
    assert found.mean_pct == pytest.approx(-0.0004 / 16 * 100, abs=1e-5)


def test_ring_lock_reads_only_the_settled_cycles():
    print("a 1% start transient in cycles 0 and 1, then a ring on target")
    errors = numpy.zeros(20)
    errors[:2] = 0.01
    ring, reference = ring_with_cycle_errors(errors)
    assert lm.ring_lock(ring, reference, RATIO * REFERENCE_HZ, 2, 16).locked == 1
    assert lm.ring_lock(ring, reference, RATIO * REFERENCE_HZ, 1, 16).locked == 0


def test_settled_window_needs_its_cycles():
    print("a 16-cycle window from cycle 6 in 21 cycles")
    reference = numpy.arange(22) / REFERENCE_HZ
    assert lm.settled_window(reference, 5, 16) == (reference[5], reference[21])
    with pytest.raises(lm.MeasurementError):
        lm.settled_window(reference, 6, 16)
    with pytest.raises(lm.MeasurementError):
        lm.ring_lock(numpy.arange(600) * RING_PERIOD, reference, RATIO * REFERENCE_HZ, 6, 16)


def test_settled_jitter_leaves_out_the_start():
    print("+/-5 ps modulation in the settled cycles after a 100 ps start step")
    reference = numpy.arange(23) / REFERENCE_HZ
    count = numpy.arange(int(23 * RATIO))
    edges = count * RING_PERIOD + 5e-12 * numpy.cos(count * 2 * math.pi / (8 * RATIO))
    edges[edges < reference[6]] -= 100e-12
    assert lm.settled_jitter(edges, reference, 6, 16) * 1e12 == pytest.approx(10.0, rel=0.15)
    assert lm.settled_jitter(edges, reference, 0, 16) * 1e12 > 90


def test_settled_jitter_needs_ring_edges_over_the_window():
    print("ring edges that stop inside the window")
    reference = numpy.arange(23) / REFERENCE_HZ
    with pytest.raises(lm.MeasurementError):
        lm.settled_jitter(numpy.arange(300) * RING_PERIOD, reference, 6, 16)


def test_time_mean_weights_by_time():
    print("1 V for 1 ns in 1001 points, then 2 V for 3 ns in 4 points")
    time = numpy.concatenate((numpy.linspace(0, 1e-9, 1001), [1.0001e-9, 2e-9, 3e-9, 4e-9]))
    value = numpy.concatenate((numpy.ones(1001), numpy.full(4, 2.0)))
    assert lm.time_mean(time, value, 0.0, 4e-9) == pytest.approx(1.75, abs=1e-4)
    assert lm.time_mean(time, value, 2e-9, 4e-9) == pytest.approx(2.0)
    with pytest.raises(lm.MeasurementError):
        lm.time_mean(time, value, 0.0, 5e-9)


def test_step_filter_samples_read_back(tmp_path):
    print("a step record with filter samples")
    path = tmp_path / "record.txt"
    path.write_text("d 10.0\nw 22\nr 12.5\nc 12.5 1.1 1.2\nd 18.0\nw 23\nr 20.5\nc 20.5 1.15 1.05\n")
    reference, _, words = lm.read_step_record(path)
    assert numpy.allclose(reference, [12.5e-9, 20.5e-9]) and list(words) == [22, 23]
    times, c1, vctrl = lm.read_step_filter(path)
    assert numpy.allclose(times, [12.5e-9, 20.5e-9])
    assert numpy.allclose(c1, [1.1, 1.15]) and numpy.allclose(vctrl, [1.2, 1.05])


@pytest.mark.parametrize("text", ["r 1.0\nc 1.0 1.1\nr 9.0\nc 9.0 1.1 1.2\n", "r 1.0\nr 9.0\n", "c 1.0 1.1 x\nc 2.0 1.1 1.2\n"])
def test_garbled_step_filter_samples_fail(tmp_path, text):
    print("garbled filter samples", repr(text))
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(lm.MeasurementError):
        lm.read_step_filter(path)
