#!/usr/bin/env python3
"""Ring band sweep"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nundax import ring_figures as rf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANDS = 64
SIDES = {"low": -1, "mid": 0, "high": 1}
WINDOW = 0.44
MID_SHARE = 0.48
# At most 8 ps a step: against 5 ps it reads every band 0.06% (2 GHz) to 0.16% (4.2 GHz) lower and moves the
# carries by under 0.01 points, for 22% less CPU (ring_carries bench, tt, extracted: 112.5 s against 144.7 s)
STEP = 8e-12
STOP = 4.5e-9
SETTLE = 2e-9

# ngspice processes that a sweep is split over, one thread each
PARTS = 4

FAULTS = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|singular matrix"
RECOVERED = r"(?i)true gmin stepping completed|source stepping completed"


def log_faults(lines):
    """Fault lines of an ngspice log. A singular matrix met in dynamic gmin stepping is no fault when the
    operating point then converges by true gmin or source stepping before the next note. The OSDI models'
    debug lines can fall between them, so they are passed over."""
    faults = []
    for index, line in enumerate(lines):
        if not re.search(FAULTS, line):
            continue
        if re.search(r"(?i)singular matrix", line):
            following = [later for later in lines[index + 1:] if not re.search(r"OSDI\(debug\)", later)][:7]
            notes = [later for later in following if re.search(r"(?i)^\s*(note|warning):", later)]
            if any(re.search(RECOVERED, note) for note in notes[:3]):
                continue
        faults.append(line)
    return faults


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"ring_sweep: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def wave_name(band, side):
    return f"band{band:02d}_{side}.txt"


# Codes on each side of every carry into band bits 3 to 5, where a bank unit that is wired or sized wrong
# shows as a step far beyond the others
CARRY_BITS = (3, 4, 5)


def carry_pairs():
    """(lower, upper) codes on each side of every carry into CARRY_BITS."""
    return [(upper - 1, upper) for upper in range(1, BANDS) if (upper & -upper).bit_length() - 1 in CARRY_BITS]


def carry_steps(middles):
    """Step of the frequency at v_mid across each carry, in percent of the lower code's, from {code: GHz}."""
    steps = []
    for lower, upper in carry_pairs():
        if lower not in middles or upper not in middles:
            raise rf.MeasurementError(f"the carry from band {lower} to {upper} was not simulated")
        if not middles[lower] > 0:
            raise rf.MeasurementError(f"band {lower} gives no frequency")
        steps.append((lower, upper, 100 * (middles[upper] - middles[lower]) / middles[lower]))
    return steps


def every_point():
    """Band and side of every point of the full sweep, in the order that the deck runs them."""
    return [(band, side) for band in range(BANDS) for side in SIDES]


def deck(header, netlist, points=None):
    """The point template with the sweep appended as a control loop of alterparam and reset."""
    title, body = (ROOT / "benches/ring_point.sp").read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/vco.spice'}", body,
             ".control", "set wr_singlescale", "save ph_p0 ph_n0 vctrl_source"]
    for band, side in points or every_point():
        lines += [
            f"alterparam band = {band}",
            f"alterparam side = {SIDES[side]}",
            "reset",
            f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
            f"wrdata {wave_name(band, side)} v(ph_p0)-v(ph_n0) v(vctrl_source)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, header, netlist, points=None):
    """Run the sweep split over PARTS ngspice processes, one thread each, and report each band as its last point
    lands. Every point starts from its own reset, so the split does not change a figure."""
    points = points or every_point()
    last = {band: side for band, side in points}
    for old in [*folder.glob("band*_*.txt"), *folder.glob("ring_sweep*.sp"), *folder.glob("ring_sweep*.log")]:
        old.unlink()
    print(f"ring_sweep: simulating {len(points)} points of {len(last)} bands in {folder.name}, "
          f"{min(PARTS, len(points))} processes", flush=True)
    started = time.monotonic()

    # Give each process a run of whole bands in the sweep's order
    size = math.ceil(len(points) / PARTS)
    chunks = [points[index:index + size] for index in range(0, len(points), size)]
    processes = []
    for part, chunk in enumerate(chunks):
        name = f"ring_sweep_{part}"
        (folder / f"{name}.sp").write_text(deck(header, netlist, chunk))
        out = open(folder / f"{name}.log", "w")
        processes.append((name, out, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                                      stderr=subprocess.STDOUT, env=os.environ | {"PDK": "ihp-sg13g2"})))

    # Report bands as they land, whichever process has them
    waiting = list(last)
    while any(process.poll() is None for _, _, process in processes):
        time.sleep(5)
        for band in [band for band in waiting if (folder / wave_name(band, last[band])).exists()]:
            print(f"ring_sweep: band {band} simulated, {time.monotonic() - started:.0f} s", flush=True)
            waiting.remove(band)

    # ngspice carries on after a failed point, so each log is read as well as each exit code
    failed = []
    for name, out, process in processes:
        out.close()
        faults = log_faults((folder / f"{name}.log").read_text(errors="replace").splitlines())
        if process.returncode or faults:
            detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
            failed.append(f"{name} (exit {process.returncode}), see {name}.log{detail}")
    if failed:
        raise SystemExit("ring_sweep: ngspice stopped in " + "; ".join(failed))
    print(f"ring_sweep: sweep done in {time.monotonic() - started:.0f} s", flush=True)


def point(path, expected_volts):
    """Frequency in GHz and control voltage of one point's waveform."""
    if not path.exists():
        raise rf.MeasurementError(f"{path.name} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise rf.MeasurementError(f"{path.name} does not read: {error}") from None
    if data.shape[1] != 3:
        raise rf.MeasurementError(f"{path.name} holds {data.shape[1]} columns instead of time, phase and vctrl")
    volts = float(numpy.median(data[:, 2]))
    if abs(volts - expected_volts) > 1e-3:
        raise rf.MeasurementError(f"{path.name} ran at vctrl {volts:.4f} V instead of {expected_volts:.4f} V")
    return rf.frequency(data[:, 0], data[:, 1], SETTLE) * 1e-9, volts


def measure(folder, middle):
    """Table of band, control voltage and frequency in GHz from every point's waveform."""
    table = []
    for band in range(BANDS):
        for side, sign in SIDES.items():
            ghz, volts = point(folder / wave_name(band, side), middle + sign * WINDOW)
            table.append((band, volts, ghz))
    return table


def report(table):
    """Print one line a band, the held range and its gaps, then the figures."""
    try:
        figures = rf.ring_figures(table)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None

    # print one line a band
    sweep = rf.bands(table)
    for lower, upper in zip(sweep, [*sweep[1:], None]):
        step = f", step {100 * (upper.mid_ghz - lower.mid_ghz) / lower.mid_ghz:+.2f}%" if upper else ""
        overlap = f", overlap {rf.overlap_pct(lower, upper):.1f}%" if upper and lower.span_ghz > 0 else ""
        print(f"band {lower.code:2d}: {lower.low_ghz:.4f} {lower.mid_ghz:.4f} {lower.high_ghz:.4f} GHz, "
              f"span {lower.span_pct:.2f}%{step}{overlap}")
    print(f"worst overlap between bands {figures.overlap_band} and {figures.overlap_band + 1}, "
          f"worst step between bands {figures.step_band} and {figures.step_band + 1}, narrowest band {figures.span_band}")

    # print the held range and its gaps
    print(f"held after band search from {figures.fmin_ghz:.4f} GHz in band {figures.fmin_band} "
          f"to {figures.fmax_ghz:.4f} GHz in band {figures.fmax_band}")
    low, high = rf.RANGE_GHZ
    for start, end in figures.gaps:
        print(f"not held from {start:.4f} to {end:.4f} GHz")
    if not figures.gaps:
        print(f"no gap from {low} to {high} GHz")

    # print the figures
    print(f"fmin_ghz = {figures.fmin_ghz:.5f}")
    print(f"fmax_ghz = {figures.fmax_ghz:.5f}")
    print(f"curve_fmin_ghz = {figures.curve_fmin_ghz:.5f}")
    print(f"curve_fmax_ghz = {figures.curve_fmax_ghz:.5f}")
    print(f"overlap_pct = {figures.overlap_pct:.3f}")
    print(f"max_step_pct = {figures.max_step_pct:.4f}")
    print(f"min_span_pct = {figures.min_span_pct:.4f}")


def carries(settings, folder, middle):
    """The ring at v_mid on each side of every carry into band bits 3 to 5, and the largest step across one."""
    points = [(code, "mid") for pair in carry_pairs() for code in pair]
    simulate(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], points)
    try:
        middles = {code: point(folder / wave_name(code, side), middle)[0] for code, side in points}
        steps = carry_steps(middles)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None
    for lower, upper, step in steps:
        print(f"carry from band {lower} to {upper}: {middles[lower]:.4f} to {middles[upper]:.4f} GHz, step {step:+.2f}%")
    print(f"carry_step_pct = {max(abs(step) for _, _, step in steps):.4f}")


def main():
    settings = environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    middle = MID_SHARE * float(settings["SIGNOFF_VDD"])
    print(f"ring_sweep: corner {settings['SIGNOFF_CORNER']}, window {middle - WINDOW:.3f} to {middle + WINDOW:.3f} V", flush=True)
    if "--carries" in sys.argv[1:]:
        return carries(settings, folder, middle)

    simulate(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])

    try:
        table = measure(folder, middle)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None
    report(table)


if __name__ == "__main__":
    main()
