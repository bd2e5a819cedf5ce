#!/usr/bin/env python3
"""Lock transient of the settling run"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from nundax import loop_metrics as lm  # noqa: E402
import loop  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="Draw vctrl and the corrected PFD time error of the loop bench's "
                                                 "settling run.")
    parser.add_argument("run", type=pathlib.Path, help="the settling run's folder (loop bench, settle)")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    return parser.parse_args()


def first_crossing(time, value, rising):
    """Time at which value first crosses half its largest swing in the given direction."""
    middle = (value.max() + value.min()) / 2
    above = value > middle
    changes = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return time[changes[0] + 1] if changes.size else None


def printed(path, pattern):
    """The first number that pattern captures in a text file, or None."""
    if not path.exists():
        return None
    match = re.search(pattern, path.read_text(errors="replace"), re.MULTILINE)
    return float(match[1]) if match else None


def main():
    options = arguments()
    folder = options.run

    # read the run
    print(f"lock_transient: reading {folder}", flush=True)
    try:
        waves = lm.read_wrdata(folder / "waves.txt", loop.SETTLE_WAVES)
    except lm.MeasurementError as error:
        raise SystemExit(f"lock_transient: {error}") from None
    errors_path = folder / "errors.txt"
    if not errors_path.exists():
        raise SystemExit(f"lock_transient: {errors_path} is missing")
    errors = numpy.loadtxt(errors_path, ndmin=2)
    if errors.shape[1] != 3:
        raise SystemExit(f"lock_transient: {errors_path} holds {errors.shape[1]} columns instead of time, error and corrected")

    # find the logic's events
    events = {}
    released = printed(folder / "loop.log", r"^loop_cosim: modulator released at (\S+) ns")
    if released is not None:
        events["modulator released"] = released * 1e-9
    preset_off = first_crossing(waves["time"], waves["preset1"], rising=False)
    if preset_off is not None:
        events["preset released"] = preset_off
    enabled = first_crossing(waves["time"], waves["cp_en"], rising=True)
    if enabled is not None:
        events["cp_en asserted"] = enabled
    settled = printed(folder.parent / "command.log", r"^settle_us = (\S+)")
    if settled is not None:
        events["lock test held"] = errors[0, 0] + settled * 1e-6
    for name, when in events.items():
        print(f"lock_transient: {name} at {when * 1e9:.1f} ns", flush=True)

    # draw vctrl and the corrected error
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 5), sharex=True, constrained_layout=True)
    upper.plot(waves["time"] * 1e6, waves["vctrl"], linewidth=0.6, color="tab:blue")
    upper.set_ylabel("vctrl (V)")
    lower.plot(errors[:, 0] * 1e6, errors[:, 2] * 1e9, linewidth=0.8, marker=".", markersize=2, color="tab:red")
    lower.set_ylabel("corrected PFD time error (ns)")
    lower.set_xlabel("time (µs)")

    # mark the events
    styles = ["--", ":", "-.", "-"]
    for (name, when), style in zip(events.items(), styles):
        for axis in (upper, lower):
            axis.axvline(when * 1e6, color="0.3", linestyle=style, linewidth=0.8, label=name)
    upper.legend(loc="lower right", fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.text(0.005, 0.005, "made by doc/plots/lock_transient.py", fontsize=6, color="0.4")

    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output, dpi=90, metadata={"Software": None})
    print(f"lock_transient: wrote {options.output}", flush=True)


if __name__ == "__main__":
    main()
