#!/usr/bin/env python3
"""Nundax phase spacing bench: the eight phase outputs at 3.2 GHz, untrimmed, one mismatch sample a run"""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nundax.waveform import MeasurementError, checked  # noqa: E402
import slots  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PRESETS = ROOT / "tests/cases/loop_presets.toml"
REFERENCE_HZ = 125e6
# The row's frequency: the N = 25.6 presets of the loop bench's power run, 25.6 x 125 MHz
TARGET_HZ = 3.2e9
FREQUENCY_TOLERANCE = 0.01
PHASES = 8
# the band's control window, v_mid +- 0.44 V with v_mid = 0.48 vdd (benches/ring_sweep.py)
MID_SHARE = 0.48
WINDOW = 0.44
SPACING_DEG = 360 / PHASES

# The ring is kicked at 45 ns (benches/phases.sp), but it starts only once the bias is up. At tt without
# mismatch the eight spacings were within 0.01 deg of 45 deg from 60 ns on. At slow (sample 1) the ring
# first crossed zero at 61.6 ns, and its frequency settled within 0.05% of its value at 115 ns by 85 ns.
# A mismatch sample moves the ring by several percent at the presets' control voltage (-4.3% to +3.2% over
# the ten samples at tt, -4.5% in sample 1 at slow), so the run steps vctrl towards 3.2 GHz, as the loop
# would hold it, with the presets' tuning slope. Each step measures LOCK_CYCLES cycles from its start and
# moves vctrl LOCK_SPAN after its start.
LOCK_STARTS = (85e-9, 101e-9)
LOCK_CYCLES = 16
LOCK_SPAN = 6e-9
# The window starts at the first rising crossing of phase 0 after SETTLE, 10 ns after the last step, and
# holds CYCLES whole cycles.
SETTLE = 117e-9
CYCLES = 32
# cycles of the target frequency simulated beyond the window, for a ring up to 1% slow and the last crossings
SPARE_CYCLES = 3
KEEP_BEFORE = 2e-9
# Against a 2 ps step, 5 ps moved no spacing error by more than 0.02 deg in the mean over the window (tt,
# sample 1), and the run takes half the CPU time.
LARGEST_STEP = 5e-12
FAULTS = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|singular matrix"


def arguments():
    parser = argparse.ArgumentParser(description="adjacent-phase spacing of the eight phase outputs at 3.2 GHz")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--largest-step", type=float, default=LARGEST_STEP, help="development only: largest time step, in seconds")
    parser.add_argument("--measure", action="store_true", help="development only: measure the waveforms of an earlier run again")
    options = parser.parse_args()
    if not (options.corner and options.header and options.netlist and options.dir):
        parser.error("needs a corner, a model header, a netlist and a run folder "
                     "(SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    return options


def power_presets(path, corner):
    """Band, control voltage and tuning slope that put the ring at N x 125 MHz for N = 25.6 at the corner
    ([power.CORNER] of the loop presets)."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    power = table.get("power")
    if not isinstance(power, dict):
        raise MeasurementError(f"{path} holds no [power] presets, the N = 25.6 start points")
    ratio = power.get("ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or abs(ratio * REFERENCE_HZ - TARGET_HZ) > 1:
        raise MeasurementError(f"{path} gives the [power] presets for N = {ratio!r}, not for {TARGET_HZ * 1e-9:g} GHz (N = 25.6)")
    entry = power.get(corner)
    if not isinstance(entry, dict):
        raise MeasurementError(f"{path} gives no N = 25.6 presets for corner {corner}")

    def number(name, low, high):
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and low < value < high):
            raise MeasurementError(f"{path} gives {name} {value!r} for corner {corner}, not a number between {low:g} and {high:g}")
        return float(value)

    band = entry.get("band")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 63:
        raise MeasurementError(f"{path} gives band {band!r} for corner {corner}, not a code of 0 to 63")
    return band, number("vctrl", 0, 3), number("kvco", 1e7, 1e10)


def stop_time():
    """End of the transient: the window and a few cycles to spare."""
    return SETTLE + (CYCLES + SPARE_CYCLES) / TARGET_HZ


def run_settings(band, volts, kvco, step):
    """phases_run.spice: the band bits tied to the rails through 1 kOhm, the preset control voltage, the
    transient, and the control section that steps vctrl onto the target before the window."""
    lines = ["* band, control voltage, transient and lock steps, written by benches/phases.py",
             f".param vc_preset={volts:.6f}"]
    lines += [f"rtie_band{bit} band{bit} {'vdd_lv' if band >> bit & 1 else '0'} 1k" for bit in range(6)]
    lines += [f".tran {step:.3e} {stop_time():.6e} 0 {step:.3e} uic",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"let vc = {volts:.6f}", "echo preset $&vc > lock.txt"]
    for index, start in enumerate(LOCK_STARTS, 1):
        # run to the end of the step's measurement, measure, move vctrl by the presets' slope
        lines += [f"stop when time > {start + LOCK_SPAN:.6e}", "run" if index == 1 else "resume",
                  f"meas tran lock{index}_a when v(ph_p0)=v(ph_n0) rise=1 td={start:.6e}",
                  f"meas tran lock{index}_b when v(ph_p0)=v(ph_n0) rise={LOCK_CYCLES + 1} td={start:.6e}",
                  f"let lock{index}_hz = {LOCK_CYCLES}/(lock{index}_b-lock{index}_a)",
                  f"let vc = vc + ({TARGET_HZ:.6e}-lock{index}_hz)/{kvco:.6e}",
                  "alter vctrl dc = $&vc",
                  f"echo lock $&lock{index}_hz $&vc >> lock.txt",
                  "delete all"]
    lines += ["resume",
              "wrdata phases.txt " + " ".join(f"v(ph_p{k})-v(ph_n{k})" for k in range(PHASES)) + " v(vctrl)",
              "rusage totaltime", ".endc"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, settings):
    """Write the deck and run ngspice; the CPU seconds it took. Only the window's part of the waveforms is kept."""
    title, body = (ROOT / "benches/phases.sp").read_text().split("\n", 1)
    includes = [f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/vco.spice'}"]
    (folder / "phases.sp").write_text("\n".join([title, *includes, body]))
    (folder / "phases_run.spice").write_text(settings)
    for name in ("phases.txt", "lock.txt"):
        (folder / name).unlink(missing_ok=True)
    log = folder / "phases.log"
    step = float(re.search(r"(?m)^\.tran (\S+)", settings)[1])
    print(f"phases: simulating {stop_time() * 1e9:.1f} ns with a {step * 1e12:g} ps step", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(slots.command(["ngspice", "-b", "phases.sp"]),
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    faults = [line for line in log.read_text(errors="replace").splitlines() if re.search(FAULTS, line)]
    if done.returncode or faults or not (folder / "phases.txt").exists():
        detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
        raise SystemExit(f"phases: ngspice stopped (exit {done.returncode}), see {log.name}{detail}")

    # keep the window and a little before it
    lines = (folder / "phases.txt").read_text().split("\n")
    kept = [line for line in lines[1:] if line.split() and float(line.split()[0]) >= SETTLE - KEEP_BEFORE]
    (folder / "phases.txt").write_text("\n".join([lines[0], *kept, ""]))
    return seconds


def lock_steps(path):
    """The preset control voltage, then each lock step's measured frequency in Hz and the control voltage it set."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
        preset = [float(word) for word in rows[0][1:]] if rows and rows[0][0] == "preset" else []
        steps = [tuple(float(word) for word in row[1:]) for row in rows[1:] if row[0] == "lock" and len(row) == 3]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the lock steps in {path}: {error}") from None
    if len(preset) != 1 or len(steps) != len(LOCK_STARTS) or len(rows) != len(steps) + 1:
        raise MeasurementError(f"{path} does not hold the preset and {len(LOCK_STARTS)} lock steps")
    return preset[0], steps


def read_waves(path):
    """Time, the eight differential outputs (rows) and vctrl from the run's wrdata file."""
    try:
        table = numpy.loadtxt(path, ndmin=2, comments=("#", "time", "v("))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != PHASES + 2 or table.shape[0] < 2:
        raise MeasurementError(f"{path} holds {table.shape} values, not time, {PHASES} outputs and vctrl")
    return table[:, 0], table[:, 1:PHASES + 1].T, table[:, PHASES + 1]


def crossings(time, value, rising):
    """Times at which value crosses zero in one direction, interpolated linearly between points."""
    time, value = checked(time, value)
    signed = value if rising else -value
    places = numpy.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    share = -signed[places] / (signed[places + 1] - signed[places])
    return time[places] + share * (time[places + 1] - time[places])


def window(time, reference, start, cycles):
    """The first cycles + 1 rising crossings of the reference output after start."""
    edges = crossings(time, reference, True)
    edges = edges[edges > start]
    if edges.size < cycles + 1:
        raise MeasurementError(f"phase 0 crosses {edges.size} times after {start * 1e9:.1f} ns, fewer than the {cycles + 1} "
                               f"of {cycles} cycles")
    return edges[:cycles + 1]


def deviations(time, outputs, edges, rising, order):
    """Each output's phase error in degrees in every cycle of the window, against k x 45 deg after phase 0's
    rising crossing (plus 180 deg for falling crossings), with k counted along order (+1 or -1).

    Returns an array of outputs x cycles. Each output must cross once in each direction within half a
    spacing of its place in every cycle."""
    periods = numpy.diff(edges)
    result = numpy.empty((len(outputs), periods.size))
    for k, value in enumerate(outputs):
        found = crossings(time, value, rising)
        ideal = (order * k * SPACING_DEG + (0 if rising else 180)) % 360
        expected = edges[:-1] + periods * ideal / 360
        nearest = numpy.searchsorted(found, expected)
        for cycle, (at, index) in enumerate(zip(expected, nearest)):
            near = [found[i] for i in (index - 1, index) if 0 <= i < found.size]
            if not near:
                raise MeasurementError(f"phase {k} has no {'rising' if rising else 'falling'} crossing near cycle {cycle}")
            error = min(near, key=lambda x: abs(x - at)) - at
            degrees = 360 * error / periods[cycle]
            if abs(degrees) >= SPACING_DEG / 2:
                raise MeasurementError(f"phase {k}'s {'rising' if rising else 'falling'} crossing is {degrees:.1f} deg from its "
                                       f"place in cycle {cycle}, so the outputs are not in order")
            result[k, cycle] = degrees
    return result


def direction(time, outputs, edges):
    """+1 when phase k + 1 lags phase k by 45 deg, -1 when it leads."""
    later = crossings(time, outputs[1], True)
    first = later[(later > edges[0]) & (later < edges[1])]
    if first.size != 1:
        raise MeasurementError(f"phase 1 crosses {first.size} times in the first cycle of the window")
    degrees = 360 * (first[0] - edges[0]) / (edges[1] - edges[0])
    for order, ideal in ((1, SPACING_DEG), (-1, 360 - SPACING_DEG)):
        if abs(degrees - ideal) < SPACING_DEG / 2:
            return order
    raise MeasurementError(f"phase 1 crosses {degrees:.1f} deg after phase 0, neither 45 nor 315 deg")


def spacing_errors(mean_deviation, order):
    """The eight adjacent spacings' errors from 45 deg, phase k to phase k + 1 and phase 7 to phase 0, each
    positive where the two lie further apart than 45 deg."""
    mean_deviation = numpy.asarray(mean_deviation, dtype=float)
    return order * (numpy.roll(mean_deviation, -1) - mean_deviation)


def measure(time, outputs, start=SETTLE, cycles=CYCLES):
    """Figures of one run: frequency, the spacing errors of the rising and the falling crossings over the
    window's mean, and how far the two halves of the window differ."""
    edges = window(time, outputs[0], start, cycles)
    order = direction(time, outputs, edges)
    figures = {"freq_ghz": cycles / (edges[-1] - edges[0]) * 1e-9, "order": order, "edges": edges}
    half = cycles // 2
    for name, rising in (("rise", True), ("fall", False)):
        each = deviations(time, outputs, edges, rising, order)
        errors = spacing_errors(each.mean(axis=1), order)
        halves = [spacing_errors(part.mean(axis=1), order) for part in (each[:, :half], each[:, half:])]
        figures[name] = errors
        figures[f"{name}_halves"] = float(numpy.abs(halves[0] - halves[1]).max())
        figures[f"{name}_cycle_spread"] = float(numpy.abs(each - each.mean(axis=1, keepdims=True)).max())
    return figures


def report(figures):
    """Print each spacing and the figures; the run fails when the frequency is more than 1% from 3.2 GHz."""
    ghz = figures["freq_ghz"]
    print(f"phases: window of {CYCLES} cycles from {figures['edges'][0] * 1e9:.3f} to {figures['edges'][-1] * 1e9:.3f} ns, "
          f"phase k + 1 {'lags' if figures['order'] > 0 else 'leads'} phase k")
    for name in ("rise", "fall"):
        print(f"phases: {name} spacing errors, phase 0-1 to 7-0 (deg): " + " ".join(f"{e:+.3f}" for e in figures[name]))
        print(f"phases: {name}, halves of the window differ by up to {figures[f'{name}_halves']:.4f} deg, "
              f"a crossing strays from its mean by up to {figures[f'{name}_cycle_spread']:.4f} deg")
    print(f"freq_ghz = {ghz:.5f}")
    miss = ghz * 1e9 / TARGET_HZ - 1
    if abs(miss) > FREQUENCY_TOLERANCE:
        print(f"phases: the ring ran at {ghz:.4f} GHz, {100 * miss:+.2f}% from {TARGET_HZ * 1e-9:g} GHz, more than "
              f"{100 * FREQUENCY_TOLERANCE:g}%, after the lock steps from the presets, so no spacing is reported")
        return 1
    rise, fall = (float(numpy.abs(figures[name]).max()) for name in ("rise", "fall"))
    print(f"spacing_error_rise_deg = {rise:.4f}")
    print(f"spacing_error_fall_deg = {fall:.4f}")
    print(f"spacing_error_deg = {max(rise, fall):.4f}")
    return 0


def main():
    options = arguments()
    folder = pathlib.Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    band, volts, kvco = power_presets(PRESETS, options.corner)
    seed = os.environ.get("SIGNOFF_SEED") or "none (no mismatch)"
    print(f"phases: corner {options.corner}, band {band}, vctrl {volts:.5f} V, K_vco {kvco * 1e-6:.1f} MHz/V "
          f"(N = 25.6 presets), sample seed {seed}", flush=True)
    if not options.measure:
        seconds = simulate(folder, pathlib.Path(options.header).resolve(), pathlib.Path(options.netlist).resolve(),
                           run_settings(band, volts, kvco, options.largest_step))
        print(f"phases: ngspice took {seconds:.0f} s of CPU", flush=True)

    # the lock steps, and the control voltage that the window ran at
    preset, steps = lock_steps(folder / "lock.txt")
    for index, (hertz, set_volts) in enumerate(steps, 1):
        print(f"phases: lock step {index} measured {hertz * 1e-9:.5f} GHz ({100 * (hertz / TARGET_HZ - 1):+.2f}%) "
              f"and set vctrl to {set_volts:.5f} V", flush=True)
    time, outputs, vctrl = read_waves(folder / "phases.txt")
    held = float(numpy.median(vctrl))
    if abs(held - steps[-1][1]) > 1e-3:
        raise MeasurementError(f"the window ran at vctrl {held:.4f} V instead of the {steps[-1][1]:.4f} V of the last lock step")
    print(f"first_miss_pct = {100 * (steps[0][0] / TARGET_HZ - 1):.3f}")
    print(f"vctrl_v = {held:.5f}")
    status = report(measure(time, outputs))

    # The band stays the presets' one. Where the sample's vctrl leaves the band's window, v_mid +- 0.44 V,
    # band search would have chosen a neighbouring band; the ring still runs at 3.2 GHz, so this is only said.
    middle = MID_SHARE * float(os.environ.get("SIGNOFF_VDD", "nan"))
    if math.isfinite(middle) and abs(held - middle) > WINDOW:
        print(f"phases: note: vctrl {held:.4f} V lies outside the band's window {middle - WINDOW:.3f} to {middle + WINDOW:.3f} V, "
              f"where band search would have chosen a neighbouring band for this sample")
    if not options.measure:
        print(f"cpu_minutes = {seconds / 60:.2f}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"phases: no figures, {error}")
        sys.exit(1)
