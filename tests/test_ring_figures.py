"""Ring figure tests"""

import math

import numpy
import pytest

from nundax import ring_figures as rf

WINDOW = (0.76, 1.2, 1.64)


def sweep_table(ends):
    """Rows for bands given as (low end, high end) in GHz, the middle halfway."""
    rows = []
    for code, (low, high) in enumerate(ends):
        for volts, ghz in zip(WINDOW, (low, (low + high) / 2, high)):
            rows.append((code, volts, ghz))
    return rows


def curve_table(curves):
    """Rows for bands given as (low end, middle, high end) in GHz."""
    return [(code, volts, ghz) for code, curve in enumerate(curves) for volts, ghz in zip(WINDOW, curve)]


def ladder(middles, first=(0.96, 1.04), last=(0.96, 1.04)):
    """Bands tuning -4% to +4% about each middle, the first and last band with their own ends as shares."""
    curves = [(0.96 * middle, middle, 1.04 * middle) for middle in middles]
    curves[0] = (first[0] * middles[0], middles[0], first[1] * middles[0])
    curves[-1] = (last[0] * middles[-1], middles[-1], last[1] * middles[-1])
    return curves


# sixteen middles 1.94% apart from 2.40 to 3.20 GHz
SIXTEEN = [2.40 * (3.20 / 2.40) ** (step / 15) for step in range(16)]


# four bands, all reaching into 2.4 to 3.2 GHz
#   overlaps 0-1: (2.60-2.50)/0.40 = 25%, 1-2: (2.86-2.74)/0.36 = 33.33%, 2-3: (3.14-3.10)/0.40 = 10%
#   steps at the middle 0-1: 2.68/2.40 = 11.67%, 1-2: 2.94/2.68 = 9.70%, 2-3: 3.27/2.94 = 11.22%
#   spans 0: 0.40/2.40 = 16.67%, 1: 0.36/2.68 = 13.43%, 2: 0.40/2.94 = 13.61%, 3: 0.34/3.27 = 10.40%
FOUR = [(2.20, 2.60), (2.50, 2.86), (2.74, 3.14), (3.10, 3.44)]


def test_known_sweep():
    print("four bands with hand-worked figures")
    figures = rf.ring_figures(sweep_table(FOUR))
    assert figures.curve_fmin_ghz == pytest.approx(2.20)
    assert figures.curve_fmax_ghz == pytest.approx(3.44)
    assert figures.overlap_pct == pytest.approx(10.0, abs=1e-9)
    assert figures.overlap_band == 2
    assert figures.max_step_pct == pytest.approx(100 * (2.68 / 2.40 - 1))
    assert figures.step_band == 0
    assert figures.min_span_pct == pytest.approx(100 * 0.34 / 3.27)
    assert figures.span_band == 3


def test_overlap_is_a_share_of_the_lower_band():
    print("overlap divides by the lower band's span, not the upper's")
    figures = rf.ring_figures(sweep_table([(2.5, 2.9), (2.8, 3.0)]))
    assert figures.overlap_pct == pytest.approx(25.0)


def test_reversed_gain_gives_the_same_figures():
    print("a band that falls with vctrl has the same span and range")
    falling = [(high, low) for low, high in FOUR]
    figures = rf.ring_figures(sweep_table(falling))
    assert figures.curve_fmin_ghz == pytest.approx(2.20)
    assert figures.curve_fmax_ghz == pytest.approx(3.44)
    assert figures.overlap_pct == pytest.approx(10.0, abs=1e-9)


def test_row_order_does_not_matter():
    print("shuffled rows")
    rows = sweep_table(FOUR)
    numpy.random.default_rng(7).shuffle(rows)
    assert rf.ring_figures(rows) == rf.ring_figures(sweep_table(FOUR))


@pytest.mark.parametrize("ends,pair", [
    ([(2.40, 2.80), (2.76, 3.10), (3.00, 3.40)], 0),
    ([(2.40, 2.80), (2.70, 3.10), (3.06, 3.40)], 1),
])
def test_worst_overlap_in_either_order(ends, pair):
    print(f"worst overlap at pair {pair}")
    figures = rf.ring_figures(sweep_table(ends))
    assert figures.overlap_band == pair
    assert figures.overlap_pct == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("ends,pair", [
    ([(2.40, 2.60), (2.60, 2.80), (2.70, 2.90)], 0),
    ([(2.40, 2.60), (2.50, 2.70), (2.70, 2.90)], 1),
])
def test_worst_step_in_either_order(ends, pair):
    print(f"worst step at pair {pair}")
    figures = rf.ring_figures(sweep_table(ends))
    assert figures.step_band == pair
    middle = [(low + high) / 2 for low, high in ends]
    assert figures.max_step_pct == pytest.approx(100 * (middle[pair + 1] / middle[pair] - 1))


def test_a_step_down_counts_by_its_size():
    print("a band below its lower neighbour")
    figures = rf.ring_figures(sweep_table([(2.40, 2.60), (2.45, 2.65), (2.20, 2.40)]))
    assert figures.step_band == 1
    assert figures.max_step_pct == pytest.approx(100 * (1 - 2.30 / 2.55))


@pytest.mark.parametrize("ends,band", [
    ([(2.40, 2.50), (2.45, 2.75), (2.70, 3.00)], 0),
    ([(2.40, 2.70), (2.65, 2.95), (2.90, 3.00)], 2),
])
def test_narrowest_band_in_either_order(ends, band):
    print(f"narrowest band {band}")
    figures = rf.ring_figures(sweep_table(ends))
    assert figures.span_band == band
    low, high = ends[band]
    assert figures.min_span_pct == pytest.approx(100 * (high - low) / ((low + high) / 2))


def test_pairs_below_the_range_are_left_out():
    print("a gap below 2.4 GHz is left out, a pair at the edge is kept")
    figures = rf.ring_figures(sweep_table([(2.00, 2.10), (2.20, 2.33), (2.30, 2.70), (2.60, 3.00), (2.90, 3.30)]))
    assert figures.overlap_band == 1
    assert figures.overlap_pct == pytest.approx(100 * 0.03 / 0.13)
    assert figures.curve_fmin_ghz == pytest.approx(2.00)


def test_pairs_above_the_range_are_left_out():
    print("a gap above 3.2 GHz is left out")
    figures = rf.ring_figures(sweep_table([(2.40, 2.80), (2.70, 3.10), (3.06, 3.40), (3.30, 3.45), (3.50, 3.60)]))
    assert figures.overlap_band == 1
    assert figures.overlap_pct == pytest.approx(10.0, abs=1e-9)
    assert figures.curve_fmax_ghz == pytest.approx(3.60)


def test_gap_gives_a_negative_overlap():
    print("bands that do not meet")
    figures = rf.ring_figures(sweep_table([(2.40, 2.80), (2.90, 3.30)]))
    assert figures.overlap_pct == pytest.approx(-25.0)


@pytest.mark.parametrize("first,last,fmin,fmax", [
    # bottom set by the reserve, 2.34 / 0.983; top by the count window, 3.20 / 0.986
    ((0.975, 1.04), (0.96, 1.05), 2.380468, 3.245436),
    # bottom set by the count window, 2.40 / 1.014; top by the reserve, 3.28 / 1.017
    ((0.95, 1.04), (0.96, 1.025), 2.366864, 3.225172),
])
def test_held_range_of_a_ladder(first, last, fmin, fmax):
    print(f"ladder held from {fmin} to {fmax} GHz")
    figures = rf.ring_figures(curve_table(ladder(SIXTEEN, first, last)))
    assert figures.fmin_ghz == pytest.approx(fmin, abs=2e-6)
    assert figures.fmax_ghz == pytest.approx(fmax, abs=2e-6)
    assert (figures.fmin_band, figures.fmax_band) == (0, 15)
    assert figures.gaps == ()


def test_falling_ladder_holds_the_same_range():
    print("bands that fall with vctrl")
    curves = [(high, middle, low) for low, middle, high in ladder(SIXTEEN, (0.975, 1.04), (0.96, 1.05))]
    figures = rf.ring_figures(curve_table(curves))
    assert figures.fmin_ghz == pytest.approx(2.380468, abs=2e-6)
    assert figures.fmax_ghz == pytest.approx(3.245436, abs=2e-6)


def test_ladder_with_codes_running_down():
    print("band 0 at the top of the range")
    figures = rf.ring_figures(curve_table(ladder(SIXTEEN[::-1], (0.96, 1.05), (0.975, 1.04))))
    assert figures.fmin_ghz == pytest.approx(2.380468, abs=2e-6)
    assert figures.fmax_ghz == pytest.approx(3.245436, abs=2e-6)
    assert (figures.fmin_band, figures.fmax_band) == (15, 0)


def test_reserve_holds_on_both_sides():
    print("band 0 reaches only 0.77% above its middle")
    # held from 2.60 / 1.014 = 2.564103 only up to 2.62 / 1.017 = 2.576205
    figures = rf.ring_figures(curve_table([(2.40, 2.60, 2.62), (2.99, 3.00, 3.01)]))
    assert figures.fmin_ghz == pytest.approx(2.564103, abs=2e-6)
    assert figures.fmax_ghz == pytest.approx(2.576205, abs=2e-6)
    assert figures.fmin_band == figures.fmax_band == 0


def test_reserve_below_the_target():
    print("band 1 reaches only 0.83% below its middle")
    # held from 2.98 / 0.983 = 3.031536 to 3.00 / 0.986 = 3.042596
    figures = rf.ring_figures(curve_table([(2.49, 2.50, 2.51), (2.98, 3.00, 3.20)]))
    assert figures.fmin_ghz == pytest.approx(3.031536, abs=2e-6)
    assert figures.fmax_ghz == pytest.approx(3.042596, abs=2e-6)
    assert figures.fmin_band == figures.fmax_band == 1


@pytest.mark.parametrize("middles,fmin,fmax,bands,gaps", [
    # gap from 2.76 / 0.986 to 2.86 / 1.014, the lower piece longer inside the range
    ([2.36 + 0.04 * step for step in range(11)] + [2.86 + 0.04 * step for step in range(9)],
     2.327416, 2.799189, (0, 10), [(2.799189, 2.820513)]),
    # gap from 2.68 / 0.986 to 2.78 / 1.014, the upper piece longer inside the range
    ([2.44 + 0.04 * step for step in range(7)] + [2.78 + 0.04 * step for step in range(13)],
     2.741617, 3.306288, (7, 19), [(2.4, 2.406312), (2.718053, 2.741617)]),
])
def test_gap_keeps_the_piece_reaching_furthest(middles, fmin, fmax, bands, gaps):
    print(f"gap in the range, held piece {fmin} to {fmax} GHz")
    figures = rf.ring_figures(curve_table(ladder(middles)))
    assert figures.fmin_ghz == pytest.approx(fmin, abs=2e-6)
    assert figures.fmax_ghz == pytest.approx(fmax, abs=2e-6)
    assert (figures.fmin_band, figures.fmax_band) == bands
    assert len(figures.gaps) == len(gaps)
    for found, expected in zip(figures.gaps, gaps):
        assert found == pytest.approx(expected, abs=2e-6)


def test_held_range_agrees_with_a_target_grid():
    print("every 0.1 MHz target from 2.2 to 3.4 GHz against the held pieces")
    rng = numpy.random.default_rng(11)
    middles = numpy.cumsum(rng.uniform(0.01, 0.05, 40)) + 2.25
    curves = [(middle * (1 - rng.uniform(0.01, 0.05)), middle, middle * (1 + rng.uniform(0.01, 0.05)))
              for middle in middles]
    sweep = rf.bands(curve_table(curves))
    pieces = rf.coverage(sweep)
    centres = numpy.array([band.mid_ghz for band in sweep])
    for target in numpy.arange(2.2, 3.4, 1e-4):
        band = sweep[int(numpy.argmin(abs(centres - target)))]
        held = (abs(band.mid_ghz - target) <= 0.014 * target
                and band.lowest_ghz <= 0.983 * target and band.highest_ghz >= 1.017 * target)
        inside = any(piece.start_ghz <= target <= piece.end_ghz for piece in pieces)
        assert held == inside, f"{target:.4f} GHz"


@pytest.mark.parametrize("rows,reason", [
    ([], "no points"),
    ([row for row in sweep_table(FOUR) if row[1] != 1.2], "control voltages"),
    (sweep_table(FOUR)[:-1], "simulated at"),
    ([row for row in sweep_table(FOUR) if row[0] != 1], "lacks bands"),
    (sweep_table(FOUR) + [(0, 0.76, 2.2)], "two points"),
    ([(0, 0.76, 2.2, 1.0)] + sweep_table(FOUR)[1:], "row holds"),
    ([("x", 0.76, 2.2)] + sweep_table(FOUR)[1:], "does not read"),
    ([(0.5, 0.76, 2.2)] + sweep_table(FOUR)[1:], "not a band code"),
    ([(0, 0.76, float("nan"))] + sweep_table(FOUR)[1:], "GHz"),
    ([(0, 0.76, 0.0)] + sweep_table(FOUR)[1:], "GHz"),
    ([(0, 0.70, 2.2)] + sweep_table(FOUR)[1:], "simulated at"),
    (sweep_table([(2.5, 2.9)]), "one band"),
    (sweep_table([(1.0, 1.2), (1.1, 1.3)]), "no band reaches"),
    (sweep_table([(2.5, 2.5), (2.4, 2.9)]), "does not tune"),
    (sweep_table([(2.50, 2.54), (2.53, 2.57)]), "can be held"),
    (sweep_table([(2.40, 2.45), (2.60, 2.65), (2.80, 2.85), (3.00, 3.05)]), "can be held"),
])
def test_bad_sweep_raises(rows, reason):
    print(f"bad sweep: {reason}")
    with pytest.raises(rf.MeasurementError, match=reason):
        rf.ring_figures(rows)


def test_frequency_of_a_sine():
    print("2.7 GHz sine sampled every 5 ps")
    time = numpy.arange(0, 4.5e-9, 5e-12)
    value = 0.3 * numpy.sin(2 * math.pi * 2.7e9 * time + 0.4)
    assert rf.frequency(time, value, 2e-9) == pytest.approx(2.7e9, rel=1e-4)


def test_frequency_ignores_the_start():
    print("a slower first half is not counted")
    time = numpy.arange(0, 4.5e-9, 1e-12)
    phase = numpy.where(time < 2e-9, 1.35e9 * time, 1.35e9 * 2e-9 + 2.7e9 * (time - 2e-9))
    value = numpy.sin(2 * math.pi * phase)
    assert rf.frequency(time, value, 2e-9) == pytest.approx(2.7e9, rel=1e-4)


@pytest.mark.parametrize("time,value,reason", [
    (numpy.arange(0, 4.5e-9, 5e-12), numpy.full(900, 0.3), "fewer than"),
    (numpy.arange(0, 4.5e-9, 5e-12), numpy.sin(2 * math.pi * 0.5e9 * numpy.arange(0, 4.5e-9, 5e-12)), "fewer than"),
    (numpy.arange(0, 4.5e-9, 5e-12), numpy.zeros(899), "matching"),
    (numpy.zeros(900), numpy.zeros(900), "does not increase"),
    (numpy.arange(0, 4.5e-9, 5e-12), numpy.concatenate(([numpy.nan], numpy.zeros(899))), "not a number"),
])
def test_bad_waveform_raises(time, value, reason):
    print(f"bad waveform: {reason}")
    with pytest.raises(rf.MeasurementError, match=reason):
        rf.frequency(time, value, 2e-9)
