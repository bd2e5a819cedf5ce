"""Phase-noise budget of the loop"""

import dataclasses
import math
import pathlib
import re

import numpy

from nundax.waveform import MeasurementError, checked

BOLTZMANN = 1.380649e-23
START_HZ = 10e3
STOP_HZ = 40e6


@dataclasses.dataclass
class Loop:
    """Loop parameters at the calibrated gain (pump current in A, K_vco in Hz/V, filter in Ohm and F).

    The filter has no default, so that every corner is shaped with the values measured at that corner.
    """
    pump_a: float
    kvco_hz_per_v: float
    ratio: float
    r1: float
    c1: float
    c2: float
    reference_hz: float = 125e6

    def __post_init__(self):
        for name, number in dataclasses.asdict(self).items():
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
                raise MeasurementError(f"the loop's {name} must be a positive number, not {number!r}")

    @property
    def output_hz(self):
        return self.ratio * self.reference_hz


def pump_current(code, unit_a=1.25e-6):
    """Pump current of a DAC code, (code + 1) units."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
        raise MeasurementError(f"pump code {code!r} is not 0 to 127")
    return (code + 1) * unit_a


def frequencies(frequency):
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not numpy.all(numpy.isfinite(frequency)) or numpy.any(frequency <= 0):
        raise MeasurementError("a spectrum needs two or more positive frequencies")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("spectrum frequencies do not increase")
    return frequency


def impedance(loop, frequency):
    """Filter impedance at vctrl: R1 in series with C1, C2 across both."""
    s = 2j * math.pi * frequencies(frequency)
    series = loop.r1 + 1 / (s * loop.c1)
    return series / (1 + s * loop.c2 * series)


def open_loop(loop, frequency):
    """Loop gain G = I_cp/(2 pi) Z(s) 2 pi K_vco / (s N)."""
    s = 2j * math.pi * frequencies(frequency)
    return loop.pump_a / (2 * math.pi) * impedance(loop, frequency) * 2 * math.pi * loop.kvco_hz_per_v / (s * loop.ratio)


def input_gain(loop, frequency):
    """|N G / (1 + G)|^2, from phase at the detector's input to output phase."""
    gain = open_loop(loop, frequency)
    return numpy.abs(loop.ratio * gain / (1 + gain)) ** 2


def oscillator_gain(loop, frequency):
    """|1 / (1 + G)|^2, from the free-running oscillator's phase to output phase."""
    return numpy.abs(1 / (1 + open_loop(loop, frequency))) ** 2


def shaped(loop, frequency, spectrum, kind):
    """Output phase noise in rad^2/Hz (one-sided) from a source spectrum.

    kind is "input" (phase at the detector's input, rad^2/Hz), "pump" (current into the filter, A^2/Hz),
    "control" (open-loop voltage at vctrl, V^2/Hz), "frequency" (the oscillator's frequency, Hz^2/Hz) or
    "oscillator" (free-running phase, rad^2/Hz).
    """
    frequency = frequencies(frequency)
    spectrum = numpy.asarray(spectrum, dtype=float)
    if spectrum.shape != frequency.shape or not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0):
        raise MeasurementError("a source spectrum needs one finite, non-negative value a frequency")
    if kind == "input":
        return input_gain(loop, frequency) * spectrum
    if kind == "pump":
        return input_gain(loop, frequency) * (2 * math.pi / loop.pump_a) ** 2 * spectrum
    if kind == "control":
        return oscillator_gain(loop, frequency) * (loop.kvco_hz_per_v / frequency) ** 2 * spectrum
    if kind == "frequency":
        return oscillator_gain(loop, frequency) * spectrum / frequency ** 2
    if kind == "oscillator":
        return oscillator_gain(loop, frequency) * spectrum
    raise MeasurementError(f"unknown kind of source {kind!r}")


def integrate(frequency, spectrum, start=START_HZ, stop=STOP_HZ):
    """Integral of a spectrum from start to stop, taken as a power law between points.

    The grid must cover the band; the ends are interpolated on the same power laws.
    """
    frequency = frequencies(frequency)
    spectrum = numpy.asarray(spectrum, dtype=float)
    if spectrum.shape != frequency.shape or not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0):
        raise MeasurementError("a spectrum needs one finite, non-negative value a frequency")
    if not 0 < start < stop or frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {start:.3g} to {stop:.3g} Hz")

    # cut the grid to the band on the local power law
    floor = numpy.maximum(spectrum, 1e-300)
    logf, logs = numpy.log(frequency), numpy.log(floor)
    inner = (frequency > start) & (frequency < stop)
    grid = numpy.concatenate(([start], frequency[inner], [stop]))
    values = numpy.exp(numpy.interp(numpy.log(grid), logf, logs))
    values[values <= 1e-299] = 0

    # sum power-law pieces
    total = 0.0
    for low, high, first, second in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if first == 0 or second == 0:
            total += 0.5 * (first + second) * (high - low)
            continue
        slope = math.log(second / first) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def jitter_ps(loop, frequency, phase_spectrum, start=START_HZ, stop=STOP_HZ):
    """Rms jitter in ps of the output from its one-sided phase noise in rad^2/Hz."""
    return math.sqrt(integrate(frequency, phase_spectrum, start, stop)) / (2 * math.pi * loop.output_hz) * 1e12


def dbc_per_hz(phase_spectrum):
    """Single-sideband L(f) in dBc/Hz from a one-sided phase spectrum in rad^2/Hz."""
    return 10 * numpy.log10(numpy.maximum(numpy.asarray(phase_spectrum, dtype=float) / 2, 1e-300))


def reference_spectrum(frequency, floor_dbc=-140.0):
    """Phase at the detector's input from a flat reference floor in dBc/Hz."""
    return numpy.full(frequencies(frequency).shape, 2 * 10 ** (floor_dbc / 10))


def quantisation_spectrum(loop, frequency, order=3):
    """Phase at the detector's input from the modulator's shaped quantisation.

    The quantiser's error is white with variance 1/12 at the reference rate. The divider integrates the
    modulus error once, so the phase carries order - 1 differences, (2 pi / N)^2 / (6 f_ref) |2 sin(pi f / f_ref)|^(2 order - 2).
    """
    frequency = frequencies(frequency)
    if order not in (1, 2, 3, 4):
        raise MeasurementError(f"modulator order {order!r} is not 1 to 4")
    shaping = numpy.abs(2 * numpy.sin(math.pi * frequency / loop.reference_hz)) ** (2 * order - 2)
    return (2 * math.pi / loop.ratio) ** 2 / (6 * loop.reference_hz) * shaping


def edge_spectrum(frequency, edge_jitter_s, rate_hz):
    """Phase at the detector's input from white jitter of edge_jitter_s rms on each edge at rate_hz."""
    frequency = frequencies(frequency)
    if not (math.isfinite(edge_jitter_s) and edge_jitter_s >= 0 and math.isfinite(rate_hz) and rate_hz > 0):
        raise MeasurementError("edge jitter must be non-negative and the rate positive")
    return numpy.full(frequency.shape, (2 * math.pi * rate_hz) ** 2 * 2 * edge_jitter_s ** 2 / rate_hz)


# Pump states in lock

PUMP_STATES = ("on", "up", "dn", "off")


def pump_states(up_s, dn_s, period_s):
    """Share of the cycle in each state of the pump's switches, from the up and dn pulse widths.

    Both pulses end at the same reset, so both switches conduct for the shorter pulse, the switch of the
    longer one alone for the difference, and neither for the rest of the cycle.
    """
    for name, value in (("up", up_s), ("dn", dn_s), ("period", period_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the {name} width must be a positive number, not {value!r}")
    if max(up_s, dn_s) >= period_s:
        raise MeasurementError(f"a pulse of {max(up_s, dn_s) * 1e9:.3g} ns fills the {period_s * 1e9:.3g} ns cycle")
    both = min(up_s, dn_s)
    return {"on": both / period_s, "up": (up_s - both) / period_s, "dn": (dn_s - both) / period_s,
            "off": 1 - max(up_s, dn_s) / period_s}


def cycle_average(time, value, edges):
    """Mean of value over the whole cycles between the first and last of edges, by the trapezoid rule.

    The edges must lie in order within the waveform, and the value is interpolated at each of them.
    """
    time, value = checked(time, value)
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not numpy.all(numpy.isfinite(edges)):
        raise MeasurementError("an average over cycles needs two or more edges")
    if numpy.any(numpy.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the cycle edges do not lie in order within the waveform")
    inside = (time > edges[0]) & (time < edges[-1])
    grid = numpy.concatenate(([edges[0]], time[inside], [edges[-1]]))
    samples = numpy.interp(grid, time, value)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(grid)) / (edges[-1] - edges[0]))


# Ring impulse sensitivity

@dataclasses.dataclass
class Sensitivity:
    phases: numpy.ndarray
    radians_per_coulomb: numpy.ndarray
    mean: float
    rms: float
    floor: float
    period_s: float


def rising_crossings(time, value):
    """Interpolated times at which a differential value rises through zero."""
    time, value = checked(time, value)
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = numpy.nonzero(below & above)[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_times(time, value, threshold, rising):
    """Interpolated times at which value crosses threshold in one direction, with the slope there in V/s."""
    time, value = checked(time, value)
    sign = 1 if rising else -1
    above = sign * (value - threshold) > 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + share * (time[index + 1] - time[index])
    slopes = numpy.abs(value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return times, slopes


def periodic_average(phases, values):
    """Mean over one cycle of a function sampled at unequal phases in [0, 1), by the periodic trapezoid rule."""
    order = numpy.argsort(phases)
    phases, values = numpy.asarray(phases)[order], numpy.asarray(values)[order]
    closed_phases = numpy.concatenate((phases, [phases[0] + 1]))
    closed_values = numpy.concatenate((values, [values[0]]))
    return float(numpy.sum(0.5 * (closed_values[1:] + closed_values[:-1]) * numpy.diff(closed_phases)))


def kick_shifts(crossings, kicks, settle=3, fit=6):
    """Shift in s of the crossings that each kick causes, from quadratic fits before and after it.

    The fit before a kick uses the last fit crossings before it, the fit after it the fit crossings that
    follow the first settle ones. Both are taken to the first crossing after the kick. Returns the shifts and
    the phase of each kick in [0, 1) after the last crossing before it.
    """
    crossings = numpy.asarray(crossings, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 * fit or numpy.any(numpy.diff(crossings) <= 0):
        raise MeasurementError("the crossings are too few or do not increase")
    shifts, phases = [], []
    for kick in kicks:
        before = numpy.nonzero(crossings < kick)[0]
        after = numpy.nonzero(crossings > kick)[0]
        if before.size < fit or after.size < settle + fit:
            raise MeasurementError(f"the kick at {kick * 1e9:.3f} ns has too few crossings around it")
        before, after = before[-fit:], after[settle:settle + fit]
        earlier = kicks[kicks < kick]
        if earlier.size:
            recovered = numpy.nonzero(crossings > earlier.max())[0][settle:]
            if before[0] < (recovered[0] if recovered.size else crossings.size):
                raise MeasurementError(f"the kick before {kick * 1e9:.3f} ns leaves too few crossings to fit")
        later = kicks[kicks > kick]
        if later.size and crossings[after[-1]] > later.min():
            raise MeasurementError(f"the kick after {kick * 1e9:.3f} ns comes before its fit ends")
        first = before[-1] + 1
        early = numpy.polyval(numpy.polyfit(before - first, crossings[before], 2), 0)
        late = numpy.polyval(numpy.polyfit(after - first, crossings[after], 2), 0)
        period = numpy.polyfit(before - first, crossings[before], 1)[0]
        shifts.append(late - early)
        phases.append(((kick - crossings[before[-1]]) / period) % 1.0)
    return numpy.array(shifts), numpy.array(phases)


def sensitivity(crossings, kicks, charges, settle=3, fit=6):
    """Phase per charge (rad/C) of every kick, with the mean and rms over a cycle.

    A delay is a negative phase. Kicks of zero charge give the measurement floor, the rms of their
    phase over the mean kicked charge.
    """
    charges = numpy.asarray(charges, dtype=float)
    shifts, phases = kick_shifts(crossings, kicks, settle, fit)
    if charges.shape != shifts.shape:
        raise MeasurementError("one charge is needed for every kick")
    period = float(numpy.median(numpy.diff(crossings)))
    kicked = charges != 0
    if numpy.count_nonzero(kicked) < 8:
        raise MeasurementError("fewer than eight kicks carry charge")
    phase_shift = -2 * math.pi * shifts / period
    ratio = phase_shift[kicked] / charges[kicked]
    mean = periodic_average(phases[kicked], ratio)
    rms = math.sqrt(periodic_average(phases[kicked], ratio ** 2))
    quiet = phase_shift[~kicked]
    floor = float(numpy.sqrt(numpy.mean(quiet ** 2)) / numpy.mean(numpy.abs(charges[kicked]))) if quiet.size else math.nan
    return Sensitivity(phases[kicked], ratio, mean, rms, floor, period)


def ring_spectrum(frequency, node_spectrum, white_spectrum, mean, rms, nodes):
    """Free-running phase noise in rad^2/Hz of a ring from the noise current at its nodes.

    node_spectrum is each node's current noise in A^2/Hz at the offsets, white_spectrum its level near the
    carrier's harmonics. The mean of the sensitivity turns low-frequency noise into phase, the rest of its
    square mean turns the noise around the harmonics, both as a random walk: h^2 S_i / (2 pi f)^2. The
    nodes are taken as alike and uncorrelated.
    """
    frequency = frequencies(frequency)
    node_spectrum = numpy.asarray(node_spectrum, dtype=float)
    if node_spectrum.shape != frequency.shape or not numpy.all(numpy.isfinite(node_spectrum)) or numpy.any(node_spectrum < 0):
        raise MeasurementError("the node spectrum needs one finite, non-negative value a frequency")
    if not (math.isfinite(white_spectrum) and white_spectrum >= 0 and abs(mean) <= rms and nodes >= 1):
        raise MeasurementError("the white level, the sensitivity or the node count is out of range")
    return nodes * (mean ** 2 * node_spectrum + (rms ** 2 - mean ** 2) * white_spectrum) / (2 * math.pi * frequency) ** 2


# ngspice noise files

@dataclasses.dataclass
class NoiseRun:
    frequency: numpy.ndarray
    output: numpy.ndarray
    devices: dict
    referred: numpy.ndarray = None

    def gain(self):
        """Gain from the run's source to its output, the ratio of output to input-referred density."""
        if self.referred is None or numpy.any(self.referred <= 0):
            raise MeasurementError("the noise run has no gain from its source")
        return self.output / self.referred

    def block(self, prefix):
        """Output noise density of every device whose instance path starts with prefix (e.g. "xcp.")."""
        squares = [value ** 2 for name, value in self.devices.items() if name.startswith(prefix)]
        if not squares:
            raise MeasurementError(f"no noise source lies in {prefix!r}")
        return numpy.sqrt(numpy.sum(squares, axis=0))


def read_noise(path):
    """Output density and the density of each device from an ngspice ASCII raw file of noise1.

    The run must have given a summary at every point, so each device has its own vector. A device's total is
    a vector whose name is no other vector's name with a suffix after an underscore (flicker, ibd, ...), and it
    is keyed by its instance path (xcp.xmsw_up). The squares of the totals must add up to the output's.
    """
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    head, separator, body = text.partition("Values:\n")
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    names = re.findall(r"^\t\d+\t([^\t\n]+)\t", head, re.M)
    if not separator or not points or not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasurementError(f"{path} is not an ASCII noise file with frequency and onoise_spectrum")
    try:
        numbers = numpy.array(re.sub(r"(?m)^\s*\d+\t", " ", body).split(), dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from None
    count = int(points[1])
    if count < 2 or numbers.size != count * len(names):
        raise MeasurementError(f"{path} holds {numbers.size} values, not {count} points of {len(names)} vectors")
    table = numbers.reshape(count, len(names))
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    columns = {name: table[:, index] for index, name in enumerate(names)}

    # keep each device's total
    sources = [name for name in dict.fromkeys(names) if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(sources)

    def part(name):
        offset = name.rfind(".") + 1
        return any(name[:offset + match.start()] in known for match in re.finditer("_", name[offset:]) if match.start())

    totals = [name for name in sources if not part(name)]
    devices = {}
    for name in totals:
        path_name = name[len("onoise_"):].split(".", 1)
        key = path_name[1].rsplit(".", 1)[0] if len(path_name) == 2 and "." in path_name[1] else name[len("onoise_"):]
        devices[key] = numpy.sqrt(devices.get(key, 0) ** 2 + columns[name] ** 2)
    output = columns["onoise_spectrum"]
    if not devices:
        raise MeasurementError(f"{path} holds no device noise, so the run gave no summary")
    summed = numpy.sqrt(numpy.sum([value ** 2 for value in devices.values()], axis=0))
    if numpy.any(numpy.abs(summed - output) > 0.02 * output + 1e-30):
        raise MeasurementError(f"the device noise in {path} does not add up to the output noise")
    return NoiseRun(frequencies(columns["frequency"]), output, devices, columns.get("inoise_spectrum"))


# ngspice logs

FAULTS = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|singular matrix|too many iterations"
RECOVERED = r"(?i)(true gmin|source) stepping completed"
NEXT_SEARCH = r"(?i)starting dynamic gmin stepping"


def log_faults(lines):
    """Fault lines of an ngspice log.

    A singular matrix is no fault when true gmin or source stepping then completes before the next operating
    point search starts. ngspice writes its notes and its listings on two streams, so the lines between
    them fall in any order and only the notes are read.
    """
    faults = []
    for index, line in enumerate(lines):
        if not re.search(FAULTS, line):
            continue
        if re.search(r"(?i)singular matrix", line):
            for later in lines[index + 1:]:
                if re.search(RECOVERED, later):
                    break
                if re.search(NEXT_SEARCH, later):
                    faults.append(line)
                    break
            else:
                faults.append(line)
            continue
        faults.append(line)
    return faults


# Settled state and DC holds

THERMAL_NODES = ("t", "dt")


def ramped(deck):
    """The deck with every supply source at {vdd} or {vdd_lv} ramped from 0 V in 1 ns."""
    return re.sub(r"(?m)^(v\w+ \w+ 0) \{(vdd|vdd_lv)\}$", r"\1 pwl(0 0 1n {\2})", deck)


def read_state(text):
    """Node voltages from the lines that ngspice's wrnodev writes (.ic v(node) = value)."""
    state = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\)\s*=\s*(\S+)", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"the node file holds a line that does not read: {line[:80]}")
        state[match[1]] = value
    if not state:
        raise MeasurementError("the node file holds no node voltage")
    return state


def hold_lines(state, prefix, henry=1e6):
    """A source through an inductor of henry on every node under prefix, at its voltage in state.

    The inductors short at DC and are open across the noise sweep. Thermal nodes of the kit's devices are
    left free. Returns the deck lines and the inductor names.
    """
    lines, names = [], []
    for number, (node, value) in enumerate(state.items()):
        if not node.startswith(prefix) or node.rsplit(".", 1)[-1] in THERMAL_NODES:
            continue
        lines += [f"vhold{number} hold{number} 0 {value:.6g}", f"lhold{number} hold{number} {node} {henry:g}"]
        names.append(f"lhold{number}")
    if not names:
        raise MeasurementError(f"no node to hold lies under {prefix!r}")
    return lines, names


def read_holds(text, names):
    """Current in A through each hold, from lines of the inductor's name and its current."""
    currents = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in names:
            try:
                currents[fields[0]] = float(fields[1])
            except ValueError:
                pass
    missing = [name for name in names if not math.isfinite(currents.get(name, math.nan))]
    if missing:
        raise MeasurementError(f"no current was read for {len(missing)} holds, {', '.join(missing[:3])} first")
    return currents
