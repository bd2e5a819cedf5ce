"""Reference spur from the control-voltage ripple."""

import dataclasses
import math
import pathlib
import tomllib

import numpy

from nundax.waveform import MeasurementError, checked

POINTS_PER_CYCLE = 1024
HARMONICS = 16


@dataclasses.dataclass
class Ripple:
    amplitude_v: float
    drift_v_per_cycle: float
    halves_v: tuple


def fundamental(time, value, start, stop, cycles):
    """Peak amplitude of the component at cycles / (stop - start) and the slope of the drift, over one window.

    A line and the first harmonics are fitted together, so a ramp does not leak into the fundamental.
    """
    time, value = checked(time, value)
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError("the window must hold a whole number of cycles")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the window lies outside the waveform")

    # resample the window evenly
    cycles = int(cycles)
    count = cycles * POINTS_PER_CYCLE
    grid = start + (stop - start) * numpy.arange(count) / count
    samples = numpy.interp(grid, time, value)

    # fit offset, drift and harmonics together
    phase = 2 * math.pi * cycles * (grid - start) / (stop - start)
    columns = [numpy.ones(count), (grid - start) / (stop - start)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [numpy.cos(harmonic * phase), numpy.sin(harmonic * phase)]
    basis = numpy.column_stack(columns)
    weights, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(weights[2], weights[3])
    slope = weights[1] / (stop - start)
    return amplitude, slope


def ripple(time, value, reference_edges, cycles=16):
    """Ripple at the reference frequency over the last cycles between reference edges.

    The figure is the larger of the two halves of the window, so a ripple that still changes counts at its worst.
    """
    edges = numpy.asarray(reference_edges, dtype=float)
    if cycles < 2 or cycles % 2:
        raise MeasurementError("the window needs an even number of cycles, two or more")
    if edges.size < cycles + 1:
        raise MeasurementError(f"{edges.size} reference edges, fewer than the {cycles + 1} the window needs")
    edges = edges[-cycles - 1:]
    periods = numpy.diff(edges)
    if periods.max() - periods.min() > 0.01 * numpy.median(periods):
        raise MeasurementError("the reference period changes within the window")

    # take the drift over the whole window and the ripple of each half
    middle = cycles // 2
    _, slope = fundamental(time, value, edges[0], edges[-1], cycles)
    halves = (fundamental(time, value, edges[0], edges[middle], middle)[0],
              fundamental(time, value, edges[middle], edges[-1], middle)[0])
    period = (edges[-1] - edges[0]) / cycles
    return Ripple(max(halves), slope * period, halves)


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz):
    """First sideband of narrowband FM by a ripple of ripple_v peak on a VCO of gain kvco_hz_per_v, relative to the carrier."""
    for name, number in (("K_vco", kvco_hz_per_v), ("ripple", ripple_v), ("reference frequency", reference_hz)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise MeasurementError(f"the {name} must be a positive number, not {number!r}")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz))


def net_charge(time, stored, reference_edges, cycles):
    """Net charge a cycle into the filter over the last cycles between reference edges, from the charge it stores.

    stored is the charge held by the filter's capacitors at each time point. The mean of each cycle is taken, and the
    slope of a straight line through those means is the charge a cycle, so the ripple and any charge that only moves
    between the capacitors drop out.
    """
    time, stored = checked(time, stored)
    edges = numpy.asarray(reference_edges, dtype=float)
    if int(cycles) != cycles or cycles < 2:
        raise MeasurementError("the net charge needs a whole number of cycles, two or more")
    cycles = int(cycles)
    if edges.ndim != 1 or edges.size < cycles + 1 or not numpy.all(numpy.isfinite(edges)):
        raise MeasurementError(f"{edges.size} reference edges, fewer than the {cycles + 1} the charge needs")
    edges = edges[-cycles - 1:]
    if numpy.any(numpy.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the reference edges do not lie in order within the waveform")

    # average each cycle on an even grid
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = numpy.linspace(start, stop, POINTS_PER_CYCLE + 1)
        means.append(numpy.trapezoid(numpy.interp(grid, time, stored), grid) / (stop - start))

    # fit a line through the cycle means
    slope, _ = numpy.polyfit(numpy.arange(cycles), means, 1)
    return float(slope)


def next_offset(trials, spacing):
    """Secant step towards the offset that nulls the net charge, from (offset, charge) trials in the order they ran.

    The step starts from the latest trial and takes the slope to the latest earlier trial that lies at least spacing
    away, so that two trials close to the null do not give a slope made of noise. The charge must rise as the divided
    clock lags further, because the up pulse then grows.
    """
    if len(trials) < 2:
        raise MeasurementError("a secant step needs two trials")
    for trial in trials:
        if len(trial) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in trial):
            raise MeasurementError(f"a trial must be a finite offset and charge, not {trial!r}")
    if not (isinstance(spacing, (int, float)) and spacing > 0):
        raise MeasurementError(f"the spacing must be a positive number, not {spacing!r}")

    # pick the partner trial and step along the slope
    offset, charge = trials[-1]
    partners = [trial for trial in trials[:-1] if abs(trial[0] - offset) >= spacing]
    if not partners:
        raise MeasurementError(f"no earlier trial lies {spacing:.3g} s or more from the latest")
    other_offset, other_charge = partners[-1]
    slope = (charge - other_charge) / (offset - other_offset)
    if not slope > 0:
        raise MeasurementError(f"the net charge falls or stays as the divided clock lags ({slope:.3g} C/s)")
    return offset - charge / slope


def halves_agree(halves, tolerance=0.05):
    """True when the two halves of a window differ by no more than tolerance of the larger."""
    first, second = (float(x) for x in halves)
    if not (math.isfinite(first) and math.isfinite(second) and first >= 0 and second >= 0) or max(first, second) == 0:
        raise MeasurementError(f"the halves {halves!r} are not two positive numbers")
    return abs(first - second) <= tolerance * max(first, second)


@dataclasses.dataclass
class Presets:
    band: int
    pump: int
    vctrl_v: float
    kvco_hz_per_v: float


def loop_presets(path, corner):
    """Band, pump code, lock-point vctrl and K_vco of one corner from the loop presets ([corner] with band, pump, vctrl and kvco)."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise MeasurementError(f"{path} gives no presets for corner {corner}")

    # check each entry's type and range
    def number(name, low, high):
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not low < value < high:
            raise MeasurementError(f"{path} gives {name} {value!r} for corner {corner}, not a number between {low:g} and {high:g}")
        return value

    def code(name, top):
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise MeasurementError(f"{path} gives {name} {value!r} for corner {corner}, not 0 to {top}")
        return value

    return Presets(band=code("band", 63), pump=code("pump", 127), vctrl_v=float(number("vctrl", 0.0, 3.0)),
                   kvco_hz_per_v=float(number("kvco", 0.0, math.inf)))
