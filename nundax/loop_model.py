"""Loop model figures: band search, calibration, loop equations and run records."""

import dataclasses
import math
import pathlib

import numpy

from nundax.waveform import MeasurementError, read_tagged

REFERENCE_HZ = 125e6
BANDS = 64
SEARCH_CYCLES = 512
SEARCH_WINDOW = 7
CALIBRATION_CYCLES = 4096
CALIBRATION_MIN_COUNT = 32

# sequencer states of band search and calibration, with the loop open
RESTART_STATES = (1, 2, 3, 7)

# Calibration sets code + 1 = K_CAL / (count at v_hi - count at v_lo). The constant gives code 39 (50 uA)
# for 200 MHz/V at N = 22.4 over the nominal 0.4 V preset span: 40 x 4096 x 200e6 x 0.4 / (22.4 x 125e6).
K_CAL = 4681
MODULATOR_SWING_NS = 0.7

SCALARS = ("vdd", "preset_lo", "preset_mid", "preset_hi", "filter_r1", "filter_c1", "filter_c2", "detector_code", "offset_a",
           "pump_ib_cp", "ring_ib_vtoi", "bias_ib_cp", "bias_ib_vtoi", "bias_vbn", "phase_buffer_vbn")

# block models in the order that Icarus reads them, relative to the project root
SOURCES = ("model/bias.sv", "model/ring.sv", "model/pump.sv", "model/detector.sv", "model/filter.sv",
           "model/divider.sv", "model/phase_buffer.sv", "model/nundax_analog_model.sv")


@dataclasses.dataclass
class Parameters:
    scalars: dict
    ring_volts: list
    ring: dict
    pump_volts: list
    pump_up: dict
    pump_down: dict
    detector: list
    phase_buffer: list


def read_parameters(path):
    """The fitted parameter file that the SystemVerilog model reads."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    scalars, ring, up, down, detector, buffer = {}, {}, {}, {}, [], []
    ring_volts, pump_volts = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path} line {number} holds a value that is not a number: {line}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number} holds no finite value: {line}")
        key = words[0]
        if key == "ring_volts":
            ring_volts = values[1:]
        elif key == "pump_volts":
            pump_volts = values[1:]
        elif key == "ring":
            ring[int(values[0])] = values[1:]
        elif key == "pump_up":
            up[int(values[0])] = values[1:]
        elif key == "pump_down":
            down[int(values[0])] = values[1:]
        elif key == "detector":
            detector.append(tuple(values))
        elif key == "phase_buffer":
            buffer.append(tuple(values))
        else:
            scalars[key] = values[0]
    missing = [key for key in SCALARS if key not in scalars]
    if missing:
        raise MeasurementError(f"{path} gives no {', '.join(missing)}")
    if len(ring_volts) < 3 or sorted(ring) != list(range(BANDS)) or any(len(row) != len(ring_volts) for row in ring.values()):
        raise MeasurementError(f"{path} lacks a full ring table of {BANDS} bands")
    if len(pump_volts) < 2 or not up or sorted(up) != sorted(down) or any(len(row) != len(pump_volts) for row in [*up.values(), *down.values()]):
        raise MeasurementError(f"{path} lacks a pump table with matching up and down rows")
    if len(detector) < 3 or any(len(point) != 2 for point in detector):
        raise MeasurementError(f"{path} lacks a detector curve")
    if len(buffer) < 2 or any(len(point) != 3 for point in buffer) or any(value <= 0 for point in buffer for value in point):
        raise MeasurementError(f"{path} lacks phase buffer delays at two or more ring frequencies")
    if [point[0] for point in buffer] != sorted({point[0] for point in buffer}):
        raise MeasurementError(f"{path} gives the phase buffer delays out of frequency order")
    if not all(scalars[key] > 0 for key in ("pump_ib_cp", "ring_ib_vtoi", "bias_ib_cp", "bias_ib_vtoi", "bias_vbn")):
        raise MeasurementError(f"{path} gives a bias figure that is not positive")
    detector.sort()
    return Parameters(scalars, ring_volts, ring, pump_volts, up, down, detector, buffer)


def bias_scale(parameters):
    """Pump current at the bias cell's ib_cp over that at the pump fit's ib_cp."""
    return parameters.scalars["bias_ib_cp"] / parameters.scalars["pump_ib_cp"]


def preset_volts(parameters):
    """v_lo, v_mid and v_hi, with the span following the pump's unit current as the replica's does."""
    scale = bias_scale(parameters)
    middle = parameters.scalars["preset_mid"]
    return (middle - scale * (middle - parameters.scalars["preset_lo"]), middle,
            middle + scale * (parameters.scalars["preset_hi"] - middle))


def buffer_delays(parameters, hertz):
    """Tap-to-phase and tap-to-divider-input delays in ns at a ring frequency, held at the fitted ends."""
    points = parameters.phase_buffer
    frequencies = [point[0] for point in points]
    return (float(numpy.interp(hertz, frequencies, [point[1] for point in points])),
            float(numpy.interp(hertz, frequencies, [point[2] for point in points])))


def ring_hz(parameters, band, volts, ring_error=0.0):
    """Ring frequency on a quadratic through the three nearest fitted points, as the SystemVerilog model does."""
    points = parameters.ring_volts
    first = 0
    while first + 3 < len(points) and volts > points[first + 2]:
        first += 1
    x = points[first:first + 3]
    y = parameters.ring[band][first:first + 3]
    total = 0.0
    for k in range(3):
        term = y[k]
        for j in range(3):
            if j != k:
                term *= (volts - x[j]) / (x[k] - x[j])
        total += term
    return (1.0 + ring_error) * total


def ring_slope(parameters, band, volts):
    step = 1e-4
    return (ring_hz(parameters, band, volts + step) - ring_hz(parameters, band, volts - step)) / (2 * step)


def count(hertz, ratio, cycles):
    """Divided-clock edges counted over a number of reference cycles."""
    return math.floor(cycles * hertz / (ratio * REFERENCE_HZ))


def band_search(parameters, ratio):
    """Band that band search keeps at v_mid: a 6-bit successive approximation, then the nearer of the bracketing bands."""
    middle = parameters.scalars["preset_mid"]
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if count(ring_hz(parameters, trial, middle), ratio, SEARCH_CYCLES) <= SEARCH_CYCLES:
            code = trial
    neighbours = [band for band in (code - 1, code, code + 1) if 0 <= band < BANDS]
    residue, band = min((abs(count(ring_hz(parameters, band, middle), ratio, SEARCH_CYCLES) - SEARCH_CYCLES), band) for band in neighbours)
    if residue > SEARCH_WINDOW:
        raise MeasurementError(f"band search ends {residue} counts from the target at N = {ratio}")
    return band


def calibrate(parameters, band, ratio):
    """Pump code from the count difference between v_hi and v_lo."""
    lowest, _, highest = preset_volts(parameters)
    low = count(ring_hz(parameters, band, lowest), ratio, CALIBRATION_CYCLES)
    high = count(ring_hz(parameters, band, highest), ratio, CALIBRATION_CYCLES)
    delta = high - low
    if delta < CALIBRATION_MIN_COUNT:
        raise MeasurementError(f"calibration counts differ by {delta}, below {CALIBRATION_MIN_COUNT}")
    code = round(K_CAL / delta) - 1
    if not 0 <= code <= 127:
        raise MeasurementError(f"calibration gives code {code}, outside 0 to 127")
    return code


def lock_vctrl(parameters, band, ratio):
    """Control voltage at which the band runs at N x 125 MHz, by bisection over the fitted window."""
    target = ratio * REFERENCE_HZ
    low, high = parameters.ring_volts[0], parameters.ring_volts[-1]
    if not ring_hz(parameters, band, low) <= target <= ring_hz(parameters, band, high):
        raise MeasurementError(f"band {band} does not reach {target * 1e-9:.4f} GHz inside the fitted window")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring_hz(parameters, band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def pump_current(parameters, side, code, volts, fitted=False):
    """Pump current of one side at a code and control voltage, per unit interpolated between fitted codes, at the
    bias cell's ib_cp or, with fitted set, at the pump fit's."""
    table = parameters.pump_up if side == "up" else parameters.pump_down
    codes = sorted(table)
    units = [numpy.interp(volts, parameters.pump_volts, table[c]) / (c + 1) for c in codes]
    return (code + 1) * float(numpy.interp(code, codes, units)) * (1.0 if fitted else bias_scale(parameters))


def detector_charge(parameters, error_ns):
    errors, charges = zip(*parameters.detector)
    return float(numpy.interp(error_ns, errors, charges))


def detector_gain(parameters, code, volts):
    """Detector and pump gain in A (charge a cycle per second of error) at the lock point, as the chord over the
    modulator's swing, with the curve scaled from its own code to this code."""
    errors = [point[0] for point in parameters.detector]
    period = 1 / REFERENCE_HZ
    reference = int(parameters.scalars["detector_code"])
    middle = parameters.scalars["preset_mid"]
    scale_up = pump_current(parameters, "up", code, volts) / pump_current(parameters, "up", reference, middle, fitted=True)
    scale_down = pump_current(parameters, "down", code, volts) / pump_current(parameters, "down", reference, middle, fitted=True)
    offset = parameters.scalars["offset_a"] * bias_scale(parameters)

    def net(error):
        scale = scale_up if error >= 0 else scale_down
        return detector_charge(parameters, error) * 1e-15 * scale + offset * period

    low, high = errors[0], errors[-1]
    if net(low) > 0 or net(high) < 0:
        raise MeasurementError("the detector curve does not cross zero net charge within its sweep")
    for _ in range(60):
        centre = 0.5 * (low + high)
        if net(centre) < 0:
            low = centre
        else:
            high = centre
    lock = 0.5 * (low + high)
    left, right = max(errors[0], lock - MODULATOR_SWING_NS), min(errors[-1], lock + MODULATOR_SWING_NS)
    return (net(right) - net(left)) / ((right - left) * 1e-9), lock


def closed_loop(r1, c1, c2, gain_a, kvco_hz_per_v, ratio):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB of the charge-pump loop.

    The open loop is gain_a x Z(s) x K_vco / (s N), with gain_a the net charge a cycle per second of phase error.
    """
    for name, value in (("R1", r1), ("C1", c1), ("C2", c2), ("gain", gain_a), ("K_vco", kvco_hz_per_v), ("N", ratio)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, not {value!r}")

    def response(hertz):
        s = 2j * math.pi * numpy.asarray(hertz, dtype=float)
        impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
        loop = gain_a * impedance * kvco_hz_per_v / (s * ratio)
        return numpy.abs(loop / (1 + loop))

    grid = numpy.logspace(3, 10, 7001)
    magnitude = response(grid)
    peaking = 20 * math.log10(max(1.0, magnitude.max()))
    below = numpy.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the closed loop does not fall 3 dB below 10 GHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if response(middle) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peaking


def worst_bandwidth(values, low=1.0, high=2.0):
    """The bandwidth nearest to leaving, or furthest outside, the window from low to high."""
    values = list(values)
    if not values:
        raise MeasurementError("no bandwidth to judge")
    return min(values, key=lambda value: min(value - low, high - value))


def worst_high(values):
    """The largest of the values (peaking, relock time, spur, jitter)."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no finite figure to judge in {values}")
    return max(values)


def window_frequencies(times, phases, width=32):
    """Mean ring frequency over consecutive windows of width reference cycles: window end times and frequencies."""
    times = numpy.asarray(times, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if times.shape != phases.shape or times.size < width + 1:
        raise MeasurementError(f"fewer than {width + 1} reference edges for a window")
    ends = numpy.arange(width, times.size, width)
    starts = ends - width
    return times[ends], (phases[ends] - phases[starts]) / (times[ends] - times[starts])


def relock_time(times, phases, step_time, target_hz, ppm=100.0, width=32):
    """Time from a step until the windowed mean ring frequency stays within ppm of the target, to the end of the
    first window from which every later one passes."""
    times = numpy.asarray(times, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    after = times >= step_time
    if after.sum() < 2 * width + 1:
        raise MeasurementError("too few reference edges after the step")
    ends, hertz = window_frequencies(times[after], phases[after], width)
    good = numpy.abs(hertz / target_hz - 1) * 1e6 <= ppm
    if not good[-1]:
        raise MeasurementError("the ring is not within the tolerance at the end of the run")
    failing = numpy.nonzero(~good)[0]
    settled = ends[failing[-1] + 1] if failing.size else ends[0]
    return settled - step_time


def spur_dbc(phase_cycles, sample_hz, low_hz=10e3):
    """Largest spectral line of a phase record sampled at sample_hz, in dBc, reading every bin as a tone.

    A phase tone of peak beta radians gives sidebands of beta / 2. The trend (frequency and phase) is removed first.
    """
    phase = numpy.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or phase.size < 256 or not numpy.all(numpy.isfinite(phase)):
        raise MeasurementError("a spur needs a finite phase record of 256 samples or more")
    index = numpy.arange(phase.size)
    residue = phase - numpy.polyval(numpy.polyfit(index, phase, 1), index)
    window = numpy.hanning(phase.size)
    spectrum = numpy.abs(numpy.fft.rfft(residue * window)) * 2 / window.sum()
    hertz = numpy.fft.rfftfreq(phase.size, 1 / sample_hz)
    usable = hertz >= max(low_hz, 3 * sample_hz / phase.size)
    if not usable.any():
        raise MeasurementError("the record is too short for the lowest offset")
    peak = spectrum[usable].max() * 2 * math.pi
    return 20 * math.log10(max(peak, 1e-12) / 2), float(hertz[usable][spectrum[usable].argmax()])


def read_record(path):
    """Reference edges, divided edges and fine phase samples of a loop model run."""
    rows = read_tagged(path, {"r": 5, "d": 2, "f": 2})
    if len(rows["r"]) < 2 or len(rows["d"]) < 2:
        raise MeasurementError(f"{path} holds too few edges")
    fine = numpy.array(rows["f"]) if rows["f"] else numpy.zeros((0, 2))
    return numpy.array(rows["r"]), numpy.array(rows["d"]), fine


def read_relock_record(path):
    """Reference edges, divided edges, the logic's state, band, pump code and lock at each change, and the NDIV
    writes of a relock run (model/logic_loop_tb.sv with its steps)."""
    rows = read_tagged(path, {"r": 5, "d": 2, "s": 5, "w": 2})
    if len(rows["r"]) < 2 or len(rows["d"]) < 2 or not rows["s"]:
        raise MeasurementError(f"{path} holds too few edges")
    return (numpy.array(rows["r"]), numpy.array(rows["d"]), numpy.array(rows["s"]),
            numpy.array(rows["w"]) if rows["w"] else numpy.zeros((0, 2)))


@dataclasses.dataclass
class StepOutcome:
    relock_s: float
    settled: bool
    locked_at_end: bool
    lock_s: float | None
    restarted: bool
    band_before: int
    band_after: int
    span_s: float

    @property
    def relocked(self):
        """Lock = 1 at the end and the mean ring frequency within the tolerance from the relock time on."""
        return self.settled and self.locked_at_end and not self.restarted


def status_at(states, cycle):
    """The logic's state, band, pump code and lock in force at a reference cycle, from its record of changes."""
    states = numpy.asarray(states, dtype=float)
    before = numpy.nonzero(states[:, 0] <= cycle)[0]
    if before.size == 0:
        raise MeasurementError(f"no record of the logic's state at cycle {cycle}")
    return tuple(int(value) for value in states[before[-1], 1:])


def step_outcome(reference, states, start, stop, target_hz, ppm=100.0):
    """Relock after an NDIV write at reference cycle start, judged over the cycles up to stop: the time to within
    ppm of the target (the whole span when the ring is not within it at the end), whether the logic holds lock at
    the end, the time to its last rise of lock when it dropped, and whether it went back to band search."""
    reference = numpy.asarray(reference, dtype=float)
    states = numpy.asarray(states, dtype=float)
    cycles = reference[:, 0]
    span = (cycles >= start) & (cycles < stop)
    if span.sum() < 2:
        raise MeasurementError(f"no reference edges from cycle {start} to {stop}")
    times, phases = reference[span, 1] * 1e-9, reference[span, 2]
    step_time = times[0]
    try:
        relock, settled = float(relock_time(times, phases, step_time, target_hz, ppm)), True
    except MeasurementError:
        relock, settled = float(times[-1] - step_time), False
    inside = states[(states[:, 0] > start) & (states[:, 0] < stop)]
    restarted = bool(numpy.isin(inside[:, 1].astype(int), RESTART_STATES).any()) if inside.size else False
    before, after = status_at(states, start), status_at(states, stop - 1)
    drops = numpy.nonzero(inside[:, 4] == 0)[0] if inside.size else numpy.zeros(0, dtype=int)
    lock_s = None
    if after[3] == 1:
        if drops.size == 0:
            lock_s = 0.0
        else:
            rise = inside[drops[-1] + 1, 0]
            lock_s = float(reference[cycles == rise, 1][0] * 1e-9 - step_time)
    return StepOutcome(relock, settled, after[3] == 1, lock_s, restarted, before[1], after[1], float(times[-1] - step_time))
