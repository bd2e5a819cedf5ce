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


def loop_presets(path, corner):
    """Pump code and K_vco in Hz/V of one corner from the loop presets ([corner] with pump and kvco)."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    entry = table.get(corner)
    if not isinstance(entry, dict):
        raise MeasurementError(f"{path} gives no presets for corner {corner}")
    gain, code = entry.get("kvco"), entry.get("pump")
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"{path} gives K_vco {gain!r} for corner {corner}, not a positive number")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
        raise MeasurementError(f"{path} gives pump code {code!r} for corner {corner}, not 0 to 127")
    return code, float(gain)
