#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nundax import loop_metrics as lm  # noqa: E402
from nundax import loop_model as model  # noqa: E402
from nundax.waveform import MeasurementError  # noqa: E402
import slots  # noqa: E402

ENDS = (19.2, 25.6)
MIDDLE = 22.4
LOCK_CYCLES = 3000
STEP_CYCLES = 3000
JITTER_CYCLES = 2000
SPUR_CYCLES = 16384
SPUR_FRACTIONS = (0.0002, 0.001, 0.004, 0.02, 0.1, 0.25, 0.4, 0.5, 0.75, 0.9998)
SPUR_INTEGER = 22
RELEASE = 256
SOURCES = (*model.SOURCES, "model/loop_tb.sv", "rtl/nundax_mash.sv")

# long sweeps (make sweeps): the fraction at every 1/64 of the range, the relock at 20 values of N
SWEEP_POINTS = 65
RELOCK_POINTS = 20

# Two 1% steps of N in one direction from the logic's own lock (review case C4). The second lies 2% from the
# calibrated N, so the logic moves the band with the loop closed and its lock detector needs eight 1024-cycle
# windows to assert lock again. Each N's start-up run goes on into its first C4 run.
C4_RUNS = ((ENDS[0], 1), (MIDDLE, 1), (ENDS[1], -1), (MIDDLE, -1))
C4_SETTLE = 1024
C4_STEP = 3000
C4_AFTER = 12288
C4_HOLD = 1024


def word(ratio):
    return round(ratio * 65536)


def icarus_faults(text):
    """Failed assertions, $error and $fatal lines of an Icarus log, each with the time and scope line that follows."""
    lines = text.splitlines()
    faults = []
    for index, line in enumerate(lines):
        if re.match(r"(?i)\s*(error|fatal)\b", line):
            after = lines[index + 1].strip() if index + 1 < len(lines) else ""
            faults.append(f"{line.strip()} ({after})" if after.startswith("Time:") else line.strip())
    return faults


def refuse(name, faults, returncode=0):
    """Stop the bench on a run that reported a fault or did not exit cleanly, with its first messages."""
    if faults or returncode:
        shown = "".join(f"\n  | {line[:200]}" for line in faults[:5])
        more = f"\n  | and {len(faults) - 5} more" if len(faults) > 5 else ""
        raise SystemExit(f"model: the {name} run failed (exit {returncode}, {len(faults)} model errors){shown}{more}")


def simulate(folder, name, parameters, band, code, cycles, ratios, changes=(), fine=None):
    """One loop model run in Icarus; returns its record."""
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    settings = {"PARAMETER_FILE": f'"{parameters}"', "RECORD": f'"{record}"', "BAND": band, "PUMP": code,
                "CYCLES": cycles, "RELEASE": RELEASE}
    for index, ratio in enumerate(ratios):
        settings[f"RATIO_{index}"] = word(ratio)
    for index, cycle in enumerate(changes, 1):
        settings[f"CHANGE_{index}"] = cycle
    if fine:
        settings["FINE_FROM"], settings["FINE_TO"] = fine
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "nundax_loop_tb"]
    command += [f"-Pnundax_loop_tb.{key}={value}" for key, value in settings.items()]
    command += [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"model: iverilog failed on {name}\n{done.stderr}")
    started = time.process_time()
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(slots.command(["vvp", "-n", str(binary)]), stdout=out, stderr=subprocess.STDOUT)
    faults = icarus_faults(log.read_text(errors="replace"))
    print(f"model: {name}, band {band}, code {code}, {cycles} cycles, {len(faults)} model errors", flush=True)
    refuse(name, faults, done.returncode)
    try:
        return model.read_record(record)
    except MeasurementError as error:
        raise SystemExit(f"model: {error}") from None


def locked_figures(reference, divided, ratio, first, last):
    """Lock verdict and figures between two reference cycles, with the modulator's phase taken off the errors."""
    cycles = reference[:, 0]
    part = (cycles >= first) & (cycles <= last)
    times = reference[part, 1] * 1e-9
    phases = reference[part, 2]
    ring_period = 1 / (ratio * model.REFERENCE_HZ)
    # A divided edge's record holds the modulus of the division that it ends, so each edge takes the next record's.
    inside = numpy.nonzero((divided[:-1, 0] * 1e-9 >= times[0] - 4e-9) & (divided[:-1, 0] * 1e-9 <= times[-1] + 4e-9))[0]
    edges = divided[inside, 0] * 1e-9
    moduli = divided[inside + 1, 1]
    ref_times, errors, indices = lm.pair_edges(times, edges)
    lag, _ = lm.best_lag(errors, indices, moduli, ratio, ring_period)
    corrected = lm.corrected_errors(errors, indices, moduli, ratio, ring_period, lag)
    around = (cycles >= first - 2) & (cycles <= last + 2)
    wide_phases, wide_times = reference[around, 2], reference[around, 1] * 1e-9
    ring_edges = numpy.interp(numpy.arange(math.ceil(wide_phases[0]), math.floor(wide_phases[-1])), wide_phases, wide_times)
    figures = lm.lock_figures(ref_times, corrected, ring_edges, ratio * model.REFERENCE_HZ)
    return figures, corrected


def logic_start(folder, path, ratio, sign):
    """Band and pump code that the start-up logic reaches from reset around the loop model, and the record of the
    same run's two 1% steps of N from that lock in the direction of sign (review case C4)."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    name = f"relock_{ratio:g}_{'up' if sign > 0 else 'down'}".replace(".", "p", 1)
    binary = folder / f"{name}.vvp"
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    first = round(word(ratio) * (1 + 0.01 * sign))
    settings = {"PARAMETER_FILE": f'"{path}"', "RECORD": f'"{record}"', "RATIO": word(ratio), "STEP_1": first,
                "STEP_2": round(first * (1 + 0.01 * sign)), "SETTLE_CYCLES": C4_SETTLE, "STEP_CYCLES": C4_STEP,
                "AFTER_CYCLES": C4_AFTER, "HOLD_CYCLES": C4_HOLD}
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "nundax_logic_loop_tb",
               *[f"-Pnundax_logic_loop_tb.{key}={value}" for key, value in settings.items()],
               *[str(ROOT / source) for source in model.SOURCES], str(ROOT / "model/logic_loop_tb.sv"), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"model: iverilog failed on {name}\n{done.stderr.strip()}")
    with open(folder / f"{name}.log", "w") as out:
        done = subprocess.run(slots.command(["vvp", "-n", str(binary)]), stdout=out, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    faults = icarus_faults(text)
    print(f"model: {name}, start-up and C4 at N = {ratio}, {len(faults)} model errors", flush=True)
    refuse(name, faults, done.returncode)
    found = re.search(r"(?m)^locked cycle (\d+) band (\d+) pump (\d+)", text)
    if not found:
        raise SystemExit(f"model: the start-up logic did not lock at N = {ratio}: {text.splitlines()[-1:]}")
    cycle, band, code = map(int, found.groups())
    print(f"model: the start-up logic locked at N = {ratio} after {cycle} cycles with band {band} and code {code}", flush=True)
    if not re.search(r"(?m)^done cycle (\d+)", text[found.end():]):
        raise SystemExit(f"model: C4 at N = {ratio}: the run after lock did not finish")
    return (band, code), record


def relock_c4(record, ratio, sign):
    """Lock test before the first step and the outcome of each of the two steps of a C4 run."""
    try:
        reference, divided, states, writes = model.read_relock_record(record)
    except MeasurementError as error:
        raise SystemExit(f"model: C4 at N = {ratio}: {error}") from None
    if writes.shape[0] != 2:
        raise SystemExit(f"model: C4 at N = {ratio}: {writes.shape[0]} steps written, not 2")
    start = word(ratio) / 65536
    (first, first_word), (second, second_word) = writes
    figures, _ = locked_figures(reference, divided, start, first - 1000, first - 1)
    print(f"model: C4 at N = {ratio}, lock test before the first step: locked {figures.locked}, "
          f"{figures.freq_error_ppm:+.2f} ppm, corrected error moved {figures.window_move_ps:.1f} ps", flush=True)
    outcomes = []
    for cycle, value, stop, before in ((first, first_word, second, word(ratio)),
                                       (second, second_word, reference[-1, 0] + 1, first_word)):
        outcome = model.step_outcome(reference, states, cycle, stop, value / 65536 * model.REFERENCE_HZ)
        outcomes.append(outcome)
        lock = ("lock held" if outcome.lock_s == 0 else f"lock again after {outcome.lock_s * 1e6:.3f} us"
                if outcome.lock_s is not None else f"no lock at the end, {outcome.span_s * 1e6:.3f} us after the step")
        print(f"model: C4 step from N = {before / 65536:.4f} to {value / 65536:.4f} ({(value / word(ratio) - 1) * 100:+.2f}% "
              f"from the calibrated N), band {outcome.band_before} to {outcome.band_after}: "
              f"{'relocks' if outcome.settled else 'not within 100 ppm at the end, counted as'} in {outcome.relock_s * 1e6:.3f} us, "
              f"{lock}{', band search restarted' if outcome.restarted else ''}, relocked {int(outcome.relocked)}", flush=True)
    return figures.locked, outcomes


def start_point(parameters, ratio):
    band = model.band_search(parameters, ratio)
    code = model.calibrate(parameters, band, ratio)
    volts = model.lock_vctrl(parameters, band, ratio)
    return band, code, volts


def run(folder, path, gain_only=False):
    parameters = model.read_parameters(path)
    scalars = parameters.scalars
    has_logic = (ROOT / "rtl/nundax_logic.sv").exists()
    if not has_logic:
        print("model: no rtl/nundax_logic.sv, so band search and calibration are computed from the fitted figures", flush=True)

    # loop equations at each N, each with the logic's start-up run, which goes on into the first C4 run there
    bandwidths, peakings, points, c4_records = [], [], {}, {}
    for ratio in (ENDS[0], MIDDLE, ENDS[1]):
        try:
            band, code, volts = start_point(parameters, ratio)
        except MeasurementError as error:
            raise SystemExit(f"model: N = {ratio}: {error}") from None
        if has_logic:
            sign = next(sign for point, sign in C4_RUNS if point == ratio)
            started, c4_records[ratio, sign] = logic_start(folder, path, ratio, sign)
            if started != (band, code):
                print(f"model: the start-up logic chose band {started[0]} and code {started[1]} at N = {ratio}, where its "
                      f"rules on the fitted figures give band {band} and code {code}; the logic's choice is used", flush=True)
                band, code = started
                volts = model.lock_vctrl(parameters, band, ratio)
        try:
            kvco = model.ring_slope(parameters, band, volts)
            gain, lock_ns = model.detector_gain(parameters, code, volts)
            bandwidth, peaking = model.closed_loop(scalars["filter_r1"], scalars["filter_c1"], scalars["filter_c2"], gain, kvco, ratio)
        except MeasurementError as error:
            raise SystemExit(f"model: N = {ratio}: {error}") from None
        points[ratio] = (band, code, volts)
        bandwidths.append(bandwidth * 1e-6)
        peakings.append(peaking)
        print(f"model: N = {ratio}, band {band}, code {code}, lock at {volts:.4f} V and {lock_ns:+.3f} ns, "
              f"K_vco {kvco * 1e-6:.1f} MHz/V, gain {gain * 1e6:.2f} uA, bandwidth {bandwidth * 1e-6:.3f} MHz, "
              f"peaking {peaking:.2f} dB", flush=True)

    # Stop at the loop's gain where only bandwidth and peaking are asked for
    if gain_only:
        print(f"bandwidth_mhz = {model.worst_bandwidth(bandwidths):.4f}")
        print(f"peaking_db = {model.worst_high(peakings):.3f}")
        return

    # lock from presets and the 1% steps at both ends
    relocks = []
    for ratio in ENDS:
        band, code, _ = points[ratio]
        sign = 1 if ratio == ENDS[0] else -1
        stepped = ratio * (1 + 0.01 * sign)
        ratios = (ratio, stepped, ratio)
        changes = (LOCK_CYCLES, LOCK_CYCLES + STEP_CYCLES)
        reference, divided, _ = simulate(folder, f"steps_{ratio:g}".replace(".", "p"), path, band, code,
                                         LOCK_CYCLES + 2 * STEP_CYCLES, ratios, changes)
        figures, _ = locked_figures(reference, divided, ratio, LOCK_CYCLES - 1000, LOCK_CYCLES - 1)
        print(f"model: N = {ratio} from presets: locked {figures.locked}, {figures.freq_error_ppm:+.2f} ppm, "
              f"corrected error moved {figures.window_move_ps:.1f} ps between the last two 32-cycle windows", flush=True)
        if not figures.locked:
            raise SystemExit(f"model: the loop did not lock from presets at N = {ratio}")
        times = reference[:, 1] * 1e-9
        for change, target in zip(changes, (stepped, ratio)):
            stop = reference[:, 0] < change + STEP_CYCLES
            step_time = times[reference[:, 0] == change][0]
            try:
                relock = model.relock_time(times[stop], reference[stop, 2], step_time, target * model.REFERENCE_HZ)
            except MeasurementError as error:
                # Count a loop that never settles as the whole run after the step, a bound that still fails the row.
                relock = times[stop][-1] - step_time
                print(f"model: step to N = {target:.4f}: {error}, so the relock time is taken as {relock * 1e6:.3f} us", flush=True)
            relocks.append(relock * 1e6)
            print(f"model: step from N = {ratios[changes.index(change)]:.4f} to {target:.4f} relocks in {relock * 1e6:.3f} us", flush=True)

    # review case C4: two 1% steps in the same direction from the logic's lock, the second moving the band
    c4_first, c4_second, c4_lock, c4_relocked = [], [], [], has_logic
    if not has_logic:
        print("model: C4 needs the start-up logic, so it is not run", flush=True)
    for ratio, sign in C4_RUNS if has_logic else ():
        if (ratio, sign) not in c4_records:
            c4_records[ratio, sign] = logic_start(folder, path, ratio, sign)[1]
        locked, (first_step, second_step) = relock_c4(c4_records[ratio, sign], ratio, sign)
        c4_relocked = c4_relocked and locked and first_step.relocked and second_step.relocked
        c4_first.append(first_step.relock_s * 1e6)
        c4_second.append(second_step.relock_s * 1e6)
        c4_lock.append((second_step.span_s if second_step.lock_s is None else second_step.lock_s) * 1e6)

        # The relock row covers every 1% step of N at the ends of the range, the second one included.
        if ratio in ENDS:
            relocks += [first_step.relock_s * 1e6, second_step.relock_s * 1e6]

    # jitter over 2,000 cycles in lock at N = 22.4
    band, code, _ = points[MIDDLE]
    first = LOCK_CYCLES
    reference, divided, fine = simulate(folder, "jitter", path, band, code, first + JITTER_CYCLES + 1, (MIDDLE,),
                                        fine=(first, first + JITTER_CYCLES))
    figures, corrected = locked_figures(reference, divided, MIDDLE, first, first + JITTER_CYCLES)
    if not figures.locked or fine.shape[0] < 100:
        raise SystemExit("model: the jitter run is not in lock over its window")
    edges = numpy.interp(numpy.arange(math.ceil(fine[0, 1]), math.floor(fine[-1, 1])), fine[:, 1], fine[:, 0] * 1e-9)
    jitter = lm.tie_peak_to_peak(edges) * 1e12
    print(f"model: N = {MIDDLE}, {edges.size} ring edges, corrected detector error {corrected.mean() * 1e9:+.3f} ns mean, "
          f"{(corrected.max() - corrected.min()) * 1e12:.1f} ps peak to peak", flush=True)

    # fractional spurs over the sweep, dither on
    spurs = []
    for fraction in SPUR_FRACTIONS:
        ratio = SPUR_INTEGER + fraction
        try:
            band, code, _ = start_point(parameters, ratio)
        except MeasurementError as error:
            raise SystemExit(f"model: N = {ratio}: {error}") from None
        reference, _, _ = simulate(folder, f"spur_{fraction:g}".replace(".", "p"), path, band, code, LOCK_CYCLES + SPUR_CYCLES, (ratio,))
        tail = reference[:, 0] > LOCK_CYCLES
        level, offset = model.spur_dbc(reference[tail, 2], model.REFERENCE_HZ)
        spurs.append(level)
        print(f"model: N = {ratio:.4f}, largest line {level:.1f} dBc at {offset * 1e-3:.1f} kHz", flush=True)

    print(f"bandwidth_mhz = {model.worst_bandwidth(bandwidths):.4f}")
    print(f"peaking_db = {model.worst_high(peakings):.3f}")
    print(f"relock_us = {model.worst_high(relocks):.3f}")
    if c4_first:
        print(f"relock_c4_first_us = {model.worst_high(c4_first):.3f}")
        print(f"relock_c4_second_us = {model.worst_high(c4_second):.3f}")
        print(f"relock_c4_lock_us = {model.worst_high(c4_lock):.3f}")
    print(f"relock_c4_relocked = {int(c4_relocked)}")
    print(f"frac_spur_dbc = {model.worst_high(spurs):.2f}")
    print(f"dj_pp_ps = {jitter:.2f}")


def relock_limit_us():
    rows = tomllib.loads((ROOT / "signoff/nundax.limits.toml").read_text()).get("spec", [])
    return next(row["max"] for row in rows if row["name"] == "relock")


def fraction_sweep(folder, path, parameters, broken):
    """Fractional spur with dither on at every 1/64 of the range, each run checked for lock before and at the end of
    its spur window; a run that the simulator could not finish is added to broken as well."""
    spurs, failures = [], 0
    for index in range(SWEEP_POINTS):
        ratio = ENDS[0] + index * (ENDS[1] - ENDS[0]) / (SWEEP_POINTS - 1)
        name = f"sweep_{index:02d}"
        try:
            band, code, _ = start_point(parameters, ratio)
            reference, divided, _ = simulate(folder, name, path, band, code, LOCK_CYCLES + SPUR_CYCLES, (ratio,))
            before, _ = locked_figures(reference, divided, ratio, LOCK_CYCLES - 1000, LOCK_CYCLES - 1)
            last = int(reference[-1, 0]) - 2
            after, _ = locked_figures(reference, divided, ratio, last - 1000, last)
            tail = reference[:, 0] > LOCK_CYCLES
            level, offset = model.spur_dbc(reference[tail, 2], model.REFERENCE_HZ)
        except (MeasurementError, SystemExit) as error:
            if isinstance(error, SystemExit):
                broken.append(name)
            failures += 1
            print(f"model: sweep point {index}, N = {ratio:.4f}: failed, {error}", flush=True)
            continue
        locked = before.locked and after.locked
        print(f"model: sweep point {index}, N = {ratio:.4f}, band {band}, code {code}, largest line {level:.1f} dBc at "
              f"{offset * 1e-3:.1f} kHz, locked {int(before.locked)} before and {int(after.locked)} at the end "
              f"({before.freq_error_ppm:+.2f} and {after.freq_error_ppm:+.2f} ppm)", flush=True)
        if not locked:
            failures += 1
            continue
        spurs.append((level, ratio))
    return spurs, failures


def relock_sweep(folder, path, parameters, limit_us, broken):
    """A 1% step of N towards the middle of the range and back at evenly spread values of N: each step's relock time
    (the whole span after it when it never settles, None when it was not run) and whether it relocked within the
    limit."""
    times = []
    for index in range(RELOCK_POINTS):
        ratio = ENDS[0] + index * (ENDS[1] - ENDS[0]) / (RELOCK_POINTS - 1)
        sign = 1 if ratio < sum(ENDS) / 2 else -1
        stepped = ratio * (1 + 0.01 * sign)
        ratios = (ratio, stepped, ratio)
        changes = (LOCK_CYCLES, LOCK_CYCLES + STEP_CYCLES)
        name = f"relock_sweep_{index:02d}"
        try:
            band, code, _ = start_point(parameters, ratio)
            reference, divided, _ = simulate(folder, name, path, band, code, LOCK_CYCLES + 2 * STEP_CYCLES, ratios, changes)
            figures, _ = locked_figures(reference, divided, ratio, LOCK_CYCLES - 1000, LOCK_CYCLES - 1)
        except (MeasurementError, SystemExit) as error:
            if isinstance(error, SystemExit):
                broken.append(name)
            print(f"model: relock point {index}, N = {ratio:.4f}: failed, {error}", flush=True)
            times += [(None, False)] * 2
            continue
        print(f"model: relock point {index}, N = {ratio:.4f}, band {band}, code {code}: locked {figures.locked} before "
              f"the step, {figures.freq_error_ppm:+.2f} ppm", flush=True)
        if not figures.locked:
            times += [(None, False)] * 2
            continue
        stamps = reference[:, 1] * 1e-9
        for change, start, target in zip(changes, (ratio, stepped), (stepped, ratio)):
            stop = reference[:, 0] < change + STEP_CYCLES
            step_time = stamps[reference[:, 0] == change][0]
            try:
                relock = model.relock_time(stamps[stop], reference[stop, 2], step_time, target * model.REFERENCE_HZ) * 1e6
                note = ""
            except MeasurementError as error:
                relock = (stamps[stop][-1] - step_time) * 1e6
                note = f" ({error}, so the whole span after the step is counted)"
            met = relock <= limit_us and not note
            times.append((relock, met))
            print(f"model: relock point {index}, step from N = {start:.4f} to {target:.4f} relocks in {relock:.3f} us"
                  f"{note}{'' if met else ', a miss'}", flush=True)
    return times


def sweeps(folder, path):
    parameters = model.read_parameters(path)
    limit_us = relock_limit_us()
    print(f"model: fraction sweep over {SWEEP_POINTS} values of N, then the relock at {RELOCK_POINTS}", flush=True)
    broken = []
    spurs, failures = fraction_sweep(folder, path, parameters, broken)
    relocks = relock_sweep(folder, path, parameters, limit_us, broken)
    judged = [value for value, _ in relocks if value is not None]
    misses = sum(not met for _, met in relocks)

    print(f"sweep_points = {SWEEP_POINTS}")
    print(f"sweep_lock_failures = {failures}")
    if spurs:
        level, ratio = max(spurs)
        print(f"sweep_spur_worst_dbc = {level:.2f}")
        print(f"sweep_spur_worst_n = {ratio:.4f}")
    print(f"relock_points = {RELOCK_POINTS}")
    print(f"relock_steps = {len(relocks)}")
    print(f"relock_misses = {misses}")
    if judged:
        print(f"relock_worst_us = {max(judged):.3f}")
    if not spurs or not judged:
        raise SystemExit("model: a sweep has no point to judge")

    # Exit non-zero after the figures when a simulation failed, so that the run does not read as complete.
    if broken:
        raise SystemExit(f"model: {len(broken)} sweep runs failed in the simulator: {', '.join(broken)}")


def main():
    parser = argparse.ArgumentParser(description="fit the blocks and run the loop model")
    parser.add_argument("--parameters", help="run the loop model on this parameter file instead of fitting")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--gain", action="store_true", help="stop after bandwidth and peaking at the three values of N")
    mode.add_argument("--sweeps", action="store_true", help="run the fraction sweep and the relock sweep instead")
    options = parser.parse_args()
    started = time.process_time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/runs/model/dev")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if options.parameters:
        path = pathlib.Path(options.parameters).resolve()
    else:
        import model_fit
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"model: {', '.join(missing)} not set")
        path, _ = model_fit.fit(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                                pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(), os.environ["SIGNOFF_CORNER"],
                                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LV"]))
    try:
        if options.sweeps:
            sweeps(folder, path)
        else:
            run(folder, path, options.gain)
    except MeasurementError as error:
        raise SystemExit(f"model: {error}") from None
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s of CPU with the simulators", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
