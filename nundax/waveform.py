"""Waveform checks shared by the bench measurements"""

import pathlib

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


def read_tagged(path, widths):
    """Lines of a run record that begin with a tag, as a list of float rows a tag; widths gives the numbers
    that follow each tag, and any other line fails."""
    rows = {tag: [] for tag in widths}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if not words or words[0] not in widths or len(words) != widths[words[0]] + 1:
                raise ValueError
            rows[words[0]].append([float(word) for word in words[1:]])
        except ValueError:
            raise MeasurementError(f"{path} line {number} does not read: {line[:80]}") from None
    return rows
