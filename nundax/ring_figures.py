"""Ring tuning-range figures"""

import dataclasses
import math

import numpy

from nundax.waveform import MeasurementError, checked

RANGE_GHZ = (2.4, 3.2)


@dataclasses.dataclass(frozen=True)
class Band:
    code: int
    low_ghz: float
    mid_ghz: float
    high_ghz: float

    @property
    def bottom_ghz(self):
        return min(self.low_ghz, self.high_ghz)

    @property
    def top_ghz(self):
        return max(self.low_ghz, self.high_ghz)

    @property
    def span_ghz(self):
        return self.top_ghz - self.bottom_ghz

    @property
    def span_pct(self):
        return 100 * self.span_ghz / self.mid_ghz


@dataclasses.dataclass(frozen=True)
class RingFigures:
    fmin_ghz: float
    fmax_ghz: float
    overlap_pct: float
    overlap_band: int
    max_step_pct: float
    step_band: int
    min_span_pct: float
    span_band: int


def frequency(time, value, start):
    """Mean frequency in Hz of the whole cycles of value's rising zero crossings after start."""
    time, value = checked(time, value)

    # interpolate each rising crossing after start
    places = numpy.nonzero((value[:-1] < 0) & (value[1:] >= 0) & (time[1:] > start))[0]
    share = -value[places] / (value[places + 1] - value[places])
    crossings = time[places] + share * (time[places + 1] - time[places])
    crossings = crossings[crossings > start]
    if crossings.size < 4:
        raise MeasurementError(f"{crossings.size} rising crossings after {start:.3g} s, fewer than the 4 for three cycles")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def bands(table):
    """Bands from rows of (band, vctrl in V, frequency in GHz), each band at the same three control voltages."""
    rows = list(table)
    if not rows:
        raise MeasurementError("the sweep holds no points")
    points = {}
    for row in rows:
        if len(row) != 3:
            raise MeasurementError(f"a row holds {len(row)} values instead of band, vctrl and frequency: {row!r}")
        try:
            code, volts, ghz = int(row[0]), float(row[1]), float(row[2])
        except (TypeError, ValueError):
            raise MeasurementError(f"a row does not read as band, vctrl and frequency: {row!r}") from None
        if code != row[0] or code < 0:
            raise MeasurementError(f"{row[0]!r} is not a band code")
        if not (math.isfinite(volts) and math.isfinite(ghz)) or ghz <= 0:
            raise MeasurementError(f"band {code} holds a point at {volts} V and {ghz} GHz")
        key = round(volts, 6)
        if key in points.setdefault(code, {}):
            raise MeasurementError(f"band {code} holds two points at {volts} V")
        points[code][key] = ghz

    # every band from the lowest code up, at the same window
    codes = sorted(points)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        missing = sorted(set(range(codes[0], codes[-1] + 1)) - set(codes))
        raise MeasurementError(f"the sweep lacks bands {missing}")
    window = sorted(points[codes[0]])
    if len(window) != 3:
        raise MeasurementError(f"band {codes[0]} holds {len(window)} control voltages instead of the window's ends and middle")
    for code in codes:
        if sorted(points[code]) != window:
            raise MeasurementError(f"band {code} was simulated at {sorted(points[code])} V, not at {window} V")
    return [Band(code, *(points[code][volts] for volts in window)) for code in codes]


def overlap_pct(lower, upper):
    """Overlap of two adjacent bands as a share of the lower band's span."""
    if lower.span_ghz <= 0:
        raise MeasurementError(f"band {lower.code} does not tune over the window")
    return 100 * (lower.top_ghz - upper.bottom_ghz) / lower.span_ghz


def reaches(band, low_ghz, high_ghz):
    return band.top_ghz >= low_ghz and band.bottom_ghz <= high_ghz


def ring_figures(table, low_ghz=RANGE_GHZ[0], high_ghz=RANGE_GHZ[1]):
    """Range, worst overlap, worst step and narrowest span of a band sweep."""
    sweep = bands(table)
    if len(sweep) < 2:
        raise MeasurementError("a sweep of one band has no adjacent bands")

    # overlap of pairs where either band reaches into the range
    pairs = [(lower, upper) for lower, upper in zip(sweep, sweep[1:])
             if reaches(lower, low_ghz, high_ghz) or reaches(upper, low_ghz, high_ghz)]
    if not pairs:
        raise MeasurementError(f"no band reaches into {low_ghz} to {high_ghz} GHz")
    overlap, overlap_lower = min((overlap_pct(lower, upper), lower.code) for lower, upper in pairs)

    # steps at the middle of the window
    step, step_lower = max((100 * abs(upper.mid_ghz - lower.mid_ghz) / lower.mid_ghz, lower.code)
                           for lower, upper in zip(sweep, sweep[1:]))
    span, span_code = min((band.span_pct, band.code) for band in sweep)

    return RingFigures(
        fmin_ghz=min(sweep[0].low_ghz, sweep[0].mid_ghz, sweep[0].high_ghz),
        fmax_ghz=max(sweep[-1].low_ghz, sweep[-1].mid_ghz, sweep[-1].high_ghz),
        overlap_pct=overlap,
        overlap_band=overlap_lower,
        max_step_pct=step,
        step_band=step_lower,
        min_span_pct=span,
        span_band=span_code,
    )
