"""Waveform checks shared by the bench measurements"""

import numpy


class MeasurementError(ValueError):
    """The waveforms cannot give the figure asked for."""


def checked(time, value):
    """Time and value as float arrays, after the checks that every measurement needs."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("a waveform needs matching time and value columns of two or more points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("a waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("waveform time does not increase")
    return time, value
