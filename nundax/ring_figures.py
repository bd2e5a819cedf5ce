"""Ring tuning-range figures"""

import dataclasses
import math

import numpy

from nundax.waveform import MeasurementError, checked

RANGE_GHZ = (2.4, 3.2)
SEARCH_PCT = 1.4
RESERVE_PCT = 1.7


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
    def lowest_ghz(self):
        return min(self.low_ghz, self.mid_ghz, self.high_ghz)

    @property
    def highest_ghz(self):
        return max(self.low_ghz, self.mid_ghz, self.high_ghz)

    @property
    def span_ghz(self):
        return self.top_ghz - self.bottom_ghz

    @property
    def span_pct(self):
        return 100 * self.span_ghz / self.mid_ghz


@dataclasses.dataclass(frozen=True)
class Piece:
    start_ghz: float
    end_ghz: float
    start_band: int
    end_band: int


@dataclasses.dataclass(frozen=True)
class RingFigures:
    fmin_ghz: float
    fmax_ghz: float
    fmin_band: int
    fmax_band: int
    gaps: tuple
    curve_fmin_ghz: float
    curve_fmax_ghz: float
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


def coverage(sweep, search_pct=SEARCH_PCT, reserve_pct=RESERVE_PCT):
    """Pieces of target frequency that band search accepts and the loop holds with its reserve, lowest first."""
    order = sorted(sweep, key=lambda band: (band.mid_ghz, band.code))
    search, reserve = search_pct / 100, reserve_pct / 100
    pieces = []
    for index, band in enumerate(order):
        # take the targets nearer this band's middle than any other
        below = (order[index - 1].mid_ghz + band.mid_ghz) / 2 if index else -math.inf
        above = (band.mid_ghz + order[index + 1].mid_ghz) / 2 if index + 1 < len(order) else math.inf

        # Accept the band within the count window, and keep the reserve on both sides of the target,
        # because the 1% step and the drift can go either way.
        start = max(below, band.mid_ghz / (1 + search), band.lowest_ghz / (1 - reserve))
        end = min(above, band.mid_ghz / (1 - search), band.highest_ghz / (1 + reserve))
        if start > end:
            continue

        # join targets that the band below already holds
        if pieces and start <= pieces[-1].end_ghz:
            pieces[-1] = dataclasses.replace(pieces[-1], end_ghz=end, end_band=band.code)
        else:
            pieces.append(Piece(start, end, band.code, band.code))
    return pieces


def gaps(pieces, low_ghz, high_ghz):
    """Stretches of low_ghz to high_ghz that no piece covers."""
    found = []
    edge = low_ghz
    for piece in pieces:
        if piece.start_ghz > edge and edge < high_ghz:
            found.append((edge, min(piece.start_ghz, high_ghz)))
        edge = max(edge, piece.end_ghz)
    if edge < high_ghz:
        found.append((edge, high_ghz))
    return tuple(found)


def ring_figures(table, low_ghz=RANGE_GHZ[0], high_ghz=RANGE_GHZ[1]):
    """Held range, curve extremes, worst overlap, worst step and narrowest span of a band sweep."""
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

    # pick the held piece reaching furthest into the range
    pieces = [piece for piece in coverage(sweep)
              if min(piece.end_ghz, high_ghz) > max(piece.start_ghz, low_ghz)]
    if not pieces:
        raise MeasurementError(f"no target in {low_ghz} to {high_ghz} GHz can be held after band search")
    held = max(pieces, key=lambda piece: min(piece.end_ghz, high_ghz) - max(piece.start_ghz, low_ghz))

    return RingFigures(
        fmin_ghz=held.start_ghz,
        fmax_ghz=held.end_ghz,
        fmin_band=held.start_band,
        fmax_band=held.end_band,
        gaps=gaps(pieces, low_ghz, high_ghz),
        curve_fmin_ghz=min(band.lowest_ghz for band in sweep),
        curve_fmax_ghz=max(band.highest_ghz for band in sweep),
        overlap_pct=overlap,
        overlap_band=overlap_lower,
        max_step_pct=step,
        step_band=step_lower,
        min_span_pct=span,
        span_band=span_code,
    )
