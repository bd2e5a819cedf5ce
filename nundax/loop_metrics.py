"""Closed-loop figures from simulated waveforms."""

import dataclasses
import math
import re

import numpy

from nundax.waveform import MeasurementError, checked, read_tagged


def rising_edges(time, value, threshold, hysteresis):
    """Times at which value rises through threshold, interpolated, after it was last below threshold - hysteresis."""
    time, value = checked(time, value)

    # arm below the lower level, fire at the threshold
    edges = []
    armed = value[0] < threshold - hysteresis
    above = value > threshold
    for index in range(1, time.size):
        if value[index] < threshold - hysteresis:
            armed = True
        elif armed and above[index] and not above[index - 1]:
            share = (threshold - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return numpy.array(edges)


def sample(time, value, at):
    """Value of a waveform at the given times, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    at = numpy.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("a sample time lies outside the waveform")
    return numpy.interp(at, time, value)


def pair_edges(reference, divided):
    """Each reference edge with the divided-clock edge nearest to it: reference times, time errors and divided-edge indices."""
    reference = numpy.asarray(reference, dtype=float)
    divided = numpy.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 2:
        raise MeasurementError("too few edges to pair the reference with the divided clock")
    period = numpy.median(numpy.diff(reference))
    places = numpy.searchsorted(divided, reference)
    times, errors, indices = [], [], []
    for edge, place in zip(reference, places):
        near = [i for i in (place - 1, place) if 0 <= i < divided.size]
        best = min(near, key=lambda i: abs(divided[i] - edge))
        if abs(divided[best] - edge) < period / 2:
            times.append(edge)
            errors.append(divided[best] - edge)
            indices.append(best)
    return numpy.array(times), numpy.array(errors), numpy.array(indices, dtype=int)


def modulator_phase(moduli, ratio, ring_period):
    """Accumulated phase the modulator puts on the divided clock, sum of (M - N) times the ring period, from the first edge."""
    moduli = numpy.asarray(moduli, dtype=float)
    if moduli.size == 0:
        raise MeasurementError("no modulus was read")
    return numpy.concatenate(([0.0], numpy.cumsum(moduli - ratio)[:-1])) * ring_period


def corrected_errors(errors, indices, moduli, ratio, ring_period, lag):
    """PFD time errors less the modulator's accumulated phase at each paired divided edge, taken about its
    mean over those edges.

    moduli[k] is the modulus read at divided edge k; it sets the division that starts at edge k + lag.
    The accumulated phase has no fixed origin: every division before the first paired edge (the start-up
    divisions before the modulator's release among them) adds a constant to it. Taking it about its mean
    leaves the corrected errors' mean equal to the mean error that the detector sees.
    """
    errors = numpy.asarray(errors, dtype=float)
    indices = numpy.asarray(indices, dtype=int)
    if lag < 0:
        raise MeasurementError("a negative lag has no meaning")
    if errors.shape != indices.shape or errors.size < 2:
        raise MeasurementError("too few paired cycles to correct")
    phase = numpy.concatenate((numpy.zeros(lag), modulator_phase(moduli, ratio, ring_period)))
    if indices.max() >= phase.size or indices.min() < 0:
        raise MeasurementError("a paired divided edge has no modulus read for it")
    paired = phase[indices]
    return errors - (paired - paired.mean())


def ring_frequency(ring_edges, start, stop):
    """Mean frequency of the ring between two times, from its interpolated edge count."""
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    if stop <= start:
        raise MeasurementError("an empty window")
    if ring_edges.size < 2 or start < ring_edges[0] or stop > ring_edges[-1]:
        raise MeasurementError("the ring edges do not cover the window")
    index = numpy.arange(ring_edges.size, dtype=float)
    cycles = numpy.interp(stop, ring_edges, index) - numpy.interp(start, ring_edges, index)
    return cycles / (stop - start)


@dataclasses.dataclass
class LockFigures:
    locked: int
    settle_us: float
    freq_error_ppm: float
    phase_offset_ps: float
    dj_pp_ps: float
    window_move_ps: float


def window_means(values, width):
    """Means of consecutive, non-overlapping windows, ending at the last value."""
    values = numpy.asarray(values, dtype=float)
    count = values.size // width
    if count < 1:
        raise MeasurementError(f"fewer than {width} cycles")
    tail = values[values.size - count * width:]
    return tail.reshape(count, width).mean(axis=1)


def tie_peak_to_peak(edges):
    """Peak-to-peak time-interval error of a clock's edges against its own best straight line."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError("too few edges for jitter")
    index = numpy.arange(edges.size, dtype=float)
    slope, offset = numpy.polyfit(index, edges, 1)
    residue = edges - (offset + slope * index)
    return float(residue.max() - residue.min())


def lock_figures(reference_times, errors, ring_edges, target_hz, *, cycles=64, mean_width=32, ppm_limit=100.0, move_limit=20e-12):
    """The loop's lock verdict and figures over the last reference cycles of a run."""
    reference_times = numpy.asarray(reference_times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if reference_times.size != errors.size:
        raise MeasurementError("reference times and errors differ in length")
    if errors.size < max(cycles, 2 * mean_width) + 1:
        raise MeasurementError(f"the run holds {errors.size} reference cycles, fewer than the {max(cycles, 2 * mean_width) + 1} the lock test needs")

    # frequency over the last window
    start, stop = reference_times[-cycles - 1], reference_times[-1]
    frequency = ring_frequency(ring_edges, start, stop)
    ppm = (frequency / target_hz - 1.0) * 1e6

    # movement of the corrected error between the last two windows
    means = window_means(errors, mean_width)
    move = abs(means[-1] - means[-2]) if means.size >= 2 else math.inf
    locked = int(abs(ppm) <= ppm_limit and move < move_limit)

    # settling: the first window from which every later one passes
    settle = math.nan
    step = 8
    final = means[-1]
    passes = []
    for end in range(cycles + 1, errors.size + 1, step):
        window_start, window_stop = reference_times[end - cycles - 1], reference_times[end - 1]
        try:
            window_ppm = (ring_frequency(ring_edges, window_start, window_stop) / target_hz - 1.0) * 1e6
        except MeasurementError:
            passes.append((window_stop, False))
            continue
        window_mean = errors[end - mean_width:end].mean()
        passes.append((window_stop, abs(window_ppm) <= ppm_limit and abs(window_mean - final) < move_limit))
    if locked:
        for place in range(len(passes)):
            if all(ok for _, ok in passes[place:]):
                settle = passes[place][0]
                break

    # jitter of the settled part
    settled = ring_edges[ring_edges >= (settle if not math.isnan(settle) else start)]
    jitter = tie_peak_to_peak(settled) if settled.size >= 3 else math.nan
    offset = errors[-mean_width:].mean()
    return LockFigures(locked, settle * 1e6, ppm, offset * 1e12, jitter * 1e12, move * 1e12)


def division_count_errors(ring, divided, moduli, lag, after):
    """Divisions after `after` whose count of ring edges differs from the word written `lag` edges before
    their start, and the number of divisions checked.

    Each window is shifted so that its ends fall midway between ring edges, because a divided edge can
    land on a ring edge, where one sample step decides which division the edge belongs to.
    """
    ring, divided, moduli = (numpy.asarray(values, dtype=float) for values in (ring, divided, moduli))
    if ring.size < 2 or divided.size < 2:
        raise MeasurementError("too few ring or divided edges to count divisions")
    period = float(numpy.median(numpy.diff(ring)))
    if not period > 0:
        raise MeasurementError("the ring edges are not in order")
    inside = divided[(divided > ring[0]) & (divided < ring[-1])]
    if inside.size == 0:
        raise MeasurementError("no divided edge falls within the ring edges")
    before = ring[numpy.searchsorted(ring, inside) - 1]
    angle = 2 * math.pi * (inside - before) / period
    delay = (math.atan2(numpy.sin(angle).mean(), numpy.cos(angle).mean()) % (2 * math.pi)) * period / (2 * math.pi)
    shift = period / 2 - delay
    wrong = checked = 0
    for k in range(divided.size - 1):
        if divided[k] < after or k - lag < 0 or k - lag >= moduli.size:
            continue
        start, stop = divided[k] + shift, divided[k + 1] + shift
        if stop > ring[-1]:
            break
        count = int(numpy.count_nonzero((ring > start) & (ring <= stop)))
        checked += 1
        wrong += count != int(moduli[k - lag])
    return wrong, checked


def best_lag(errors, indices, moduli, ratio, ring_period, lags=(0, 1, 2), tail=128):
    """The lag between the sampled modulus and the division it sets: the one that leaves the smoothest corrected error."""
    scores = {}
    for lag in lags:
        corrected = corrected_errors(errors, indices, moduli, ratio, ring_period, lag)
        part = corrected[-min(tail, corrected.size):]
        scores[lag] = float(numpy.std(numpy.diff(part)))
    return min(scores, key=scores.get), scores


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file, as a dict of numpy arrays by name with "time".

    Either one time column shared by all vectors (wr_singlescale) or a (time, value) pair a vector.
    """
    try:
        table = numpy.loadtxt(path, ndmin=2, comments=("#", "time"))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    if table.shape[1] == 1 + len(names):
        columns = list(range(1, table.shape[1]))
    elif table.shape[1] == 2 * len(names):
        for column in range(2, table.shape[1], 2):
            if not numpy.array_equal(table[:, column], table[:, 0]):
                raise MeasurementError(f"{path} does not share one time column")
        columns = list(range(1, table.shape[1], 2))
    else:
        raise MeasurementError(f"{path} holds {table.shape[1]} columns, which fit no layout of {len(names)} vectors")
    data = {"time": table[:, 0]}
    data.update({name: table[:, column] for name, column in zip(names, columns)})
    return data


def read_event_rises(path):
    """Times at which a digital node of an ngspice eprint file rises to 1, from its results table."""
    try:
        lines = path.read_text(errors="replace").split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if "**** Results Data ****" not in [line.strip() for line in lines]:
        raise MeasurementError(f"{path} holds no eprint results")
    start = [line.strip() for line in lines].index("**** Results Data ****")
    rows = []
    for line in lines[start + 1:]:
        if line.strip().startswith("****"):
            break
        match = re.fullmatch(r"\s*([-+0-9.eE]+)\s+([01UuXxZz])[sSrRzZuU]", line)
        if match:
            rows.append((float(match[1]), match[2]))
        elif re.match(r"\s*[-+0-9.]", line):
            raise MeasurementError(f"{path} holds a row that is not a time and a state: {line.strip()!r}")
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two events")
    times = numpy.array([time for time, _ in rows])
    if not numpy.all(numpy.diff(times) >= 0):
        raise MeasurementError(f"{path} has events out of time order")
    return numpy.array([time for (time, level), (_, before) in zip(rows[1:], rows[:-1]) if level == "1" and before != "1"])


def loop_edges(data, vdd_lv):
    """Ring, reference and divided-clock rising edges of a transistor run's waveforms."""
    if "ph_p0" not in data or "ph_n0" not in data or "ref_in" not in data:
        raise MeasurementError("the waveforms lack the ring's phase 0 or the reference")
    ring = rising_edges(data["time"], data["ph_p0"] - data["ph_n0"], 0.0, 0.05)
    reference = rising_edges(data["time"], data["ref_in"], vdd_lv / 2, vdd_lv * 0.1)
    divided = rising_edges(data["time"], data["div_out"], vdd_lv / 2, vdd_lv * 0.1) if "div_out" in data else None
    return ring, reference, divided


def settled_window(reference, first, count):
    """Start and end of the settled reference cycles first to first + count."""
    reference = numpy.asarray(reference, dtype=float)
    if first < 0 or count < 1:
        raise MeasurementError("a settled window needs a first cycle and one cycle or more")
    if reference.size < first + count + 1:
        raise MeasurementError(f"the run holds {max(reference.size - 1, 0)} reference cycles, fewer than the "
                               f"{first + count} that its settled window needs")
    return float(reference[first]), float(reference[first + count])


def cycle_frequencies(ring_edges, reference):
    """Mean ring frequency over each reference cycle, from its interpolated edge count."""
    reference = numpy.asarray(reference, dtype=float)
    return numpy.array([ring_frequency(ring_edges, start, stop) for start, stop in zip(reference[:-1], reference[1:])])


@dataclasses.dataclass
class RingLock:
    locked: int
    worst_pct: float
    mean_pct: float
    cycles: int


def ring_lock(ring_edges, reference, target_hz, first, count, limit_pct=0.1):
    """Whether the ring stays within limit_pct of its target over every settled reference cycle; the signed
    error of the cycle furthest off and the mean error over the window, in percent."""
    start, stop = settled_window(reference, first, count)
    inside = numpy.asarray(reference, dtype=float)[first:first + count + 1]
    errors = (cycle_frequencies(ring_edges, inside) / target_hz - 1.0) * 100
    worst = float(errors[numpy.argmax(numpy.abs(errors))])
    mean = (ring_frequency(ring_edges, start, stop) / target_hz - 1.0) * 100
    return RingLock(int(abs(worst) <= limit_pct), worst, mean, count)


def transistor_lock(data, target_hz, vdd_lv, first, count, limit_pct=0.1):
    """The ring test of lock on a transistor run's waveforms over its settled reference cycles."""
    ring, reference, _ = loop_edges(data, vdd_lv)
    return ring_lock(ring, reference, target_hz, first, count, limit_pct)


def settled_jitter(ring_edges, reference, first, count):
    """Peak-to-peak time-interval error of the ring edges within the settled reference cycles, in seconds."""
    start, stop = settled_window(reference, first, count)
    ring_edges = numpy.asarray(ring_edges, dtype=float)
    if ring_edges.size < 2 or ring_edges[0] > start or ring_edges[-1] < stop:
        raise MeasurementError("the ring edges do not cover the settled window")
    return tie_peak_to_peak(ring_edges[(ring_edges >= start) & (ring_edges <= stop)])


def time_mean(time, value, start, stop):
    """Time-weighted mean of a waveform between two times, by the trapezoid rule on its own points."""
    time, value = checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the waveform does not cover the window of its mean")
    inner = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inner], [stop]))
    values = numpy.interp(points, time, value)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2 / (stop - start))


def step_error(measured, modelled, initial, block=8):
    """Largest gap between two corrected error series in means over blocks of cycles, in percent of the initial error."""
    measured = numpy.asarray(measured, dtype=float)
    modelled = numpy.asarray(modelled, dtype=float)
    count = min(measured.size, modelled.size) // block
    if count < 2:
        raise MeasurementError("too few cycles in common to compare the step responses")
    if not numpy.isfinite(initial) or abs(initial) < 1e-12:
        raise MeasurementError("the step has no initial error to compare against")
    if not (numpy.all(numpy.isfinite(measured)) and numpy.all(numpy.isfinite(modelled))):
        raise MeasurementError("a step response holds a value that is not a number")
    means = [series[: count * block].reshape(count, block).mean(axis=1) for series in (measured, modelled)]
    return float(numpy.abs(means[0] - means[1]).max() / abs(initial) * 100)


STEP_TAGS = {"r": 1, "d": 1, "w": 1, "c": 3}


def read_step_record(path):
    """Reference edges, divided edges and the words read after them from the model's step record, in seconds."""
    rows = read_tagged(path, STEP_TAGS)
    if len(rows["r"]) < 2 or len(rows["d"]) < 2:
        raise MeasurementError(f"{path} holds too few edges")
    reference, divided = (numpy.array(rows[tag])[:, 0] * 1e-9 for tag in "rd")
    return reference, divided, numpy.array([int(row[0]) for row in rows["w"]], dtype=int)


def read_step_filter(path):
    """Times in seconds, large-capacitor and control voltages that the model's step record holds at each
    reference edge."""
    rows = read_tagged(path, STEP_TAGS)["c"]
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds too few filter samples")
    table = numpy.array(rows)
    return table[:, 0] * 1e-9, table[:, 1], table[:, 2]


def read_logic_outputs(path):
    """Times in seconds and output words (0, 1, x or z, most significant bit first) of each change that the
    co-simulated logic wrote to its record."""
    times, words = [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time = float(fields[0]) * 1e-9
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: no time") from None
        if len(fields) != 2 or not set(fields[1].lower()) <= set("01xz") or (words and len(fields[1]) != len(words[0])):
            raise MeasurementError(f"{path}, line {number}: no output word")
        times.append(time)
        words.append(fields[1].lower())
    return numpy.array(times), words


def logic_edges(times, words, bit):
    """Times and new levels (1 rising, 0 falling) of one output bit of the co-simulated logic, counted bit 0
    from the right. d_cosim starts every output low and passes on known levels only, so the level starts at 0
    and an unknown level changes nothing."""
    level, edges, levels = 0, [], []
    for time, word in zip(times, words):
        value = word[len(word) - 1 - bit]
        if value in "01" and int(value) != level:
            level = int(value)
            edges.append(time)
            levels.append(level)
    return numpy.array(edges), numpy.array(levels, dtype=int)


def level_edges(time, value, threshold, hysteresis):
    """Times and new levels (1 rising, 0 falling) of a logic waveform's crossings of threshold."""
    rising = rising_edges(time, value, threshold, hysteresis)
    falling = rising_edges(time, -numpy.asarray(value, dtype=float), -threshold, hysteresis)
    edges = numpy.concatenate((rising, falling))
    levels = numpy.concatenate((numpy.ones(rising.size, dtype=int), numpy.zeros(falling.size, dtype=int)))
    order = numpy.argsort(edges, kind="stable")
    return edges[order], levels[order]


@dataclasses.dataclass
class EdgeCount:
    sent: int
    arrived: int
    missing: list
    unexpected: list

    @property
    def ok(self):
        return not self.missing and not self.unexpected


def count_edges(sent, arrived, *, latest=2e-9, until=math.inf):
    """Each edge that the co-simulated logic sent paired with the first edge of the same sense that arrived at
    the analog side within `latest` after it. Edges sent after `until` are left out, and an arrival after
    `until` that pairs with none is not counted as unexpected. The edges are (times, levels) pairs."""
    sent_times, sent_levels = (numpy.asarray(values) for values in sent)
    arrived_times, arrived_levels = (numpy.asarray(values) for values in arrived)
    keep = sent_times <= until
    sent_times, sent_levels = sent_times[keep], sent_levels[keep]
    keep = arrived_times <= until + latest
    arrived_times, arrived_levels = arrived_times[keep], arrived_levels[keep]
    used = numpy.zeros(arrived_times.size, dtype=bool)
    missing = []
    for time, level in zip(sent_times, sent_levels):
        candidates = numpy.nonzero(~used & (arrived_levels == level) & (arrived_times >= time)
                                   & (arrived_times <= time + latest))[0]
        if candidates.size:
            used[candidates[0]] = True
        else:
            missing.append(float(time))
    unexpected = [float(time) for time in arrived_times[~used & (arrived_times <= until)]]
    return EdgeCount(int(sent_times.size), int(numpy.count_nonzero(used)) + len(unexpected), missing, unexpected)
