#!/usr/bin/env python3
"""Loop bench reference placement"""

# The loop decks stop now and then before their loop closes and call this script from their control block. It
# reads the co-simulated logic's placement of the reference from the run's log and writes it as a rawfile, which
# the control block loads and turns into the reference, enable and preset sources before it resumes the run.

import argparse
import math
import pathlib
import re
import sys

PLACEMENT = re.compile(r"(?m)^loop_cosim: .*divided edge due at (\S+) ns, reference placed at (\S+) ns")
ENABLE_LEAD = 3e-9
# the first source edge must lie at least this far after the time point where the run stopped
MARGIN = 1e-9
WAITING, PLACED, TOO_LATE = 0, 1, 2
NAMES = ("place_state", "place_reference", "place_enable", "place_next")


def decide(text, now, look):
    """(state, reference edge, enable edge, next stop) from the run's log at time now."""
    match = PLACEMENT.search(text)
    if not match:
        return WAITING, 0.0, 0.0, now + look
    reference = float(match[2]) * 1e-9
    enable = reference - ENABLE_LEAD
    return (PLACED if enable > now + MARGIN else TOO_LATE), reference, enable, now


def write_raw(path, values):
    """One point of each value as an ASCII rawfile that ngspice's load reads."""
    lines = ["Title: reference placement", "Date: -", "Plotname: placement", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(values)]
    lines += ["Values:", f" 0\t{list(values.values())[0]:.12e}"]
    lines += [f"\t{value:.12e}" for value in list(values.values())[1:]]
    path.write_text("\n".join(lines) + "\n")


def read_raw(path):
    """The values of a rawfile that write_raw wrote."""
    text = path.read_text().split("\n")
    names = [line.split("\t")[2] for line in text if re.match(r"\t\d+\t", line)]
    start = text.index("Values:") + 1
    values = [float(line.split()[-1]) for line in text[start:start + len(names)]]
    return dict(zip(names, values))


def main():
    parser = argparse.ArgumentParser(description="write the reference placement for a loop deck's control block")
    parser.add_argument("--log", default="loop.log")
    parser.add_argument("--now", type=float, required=True, help="time of the run's last point, in seconds")
    parser.add_argument("--look", type=float, required=True, help="time to the next look, in seconds")
    options = parser.parse_args()
    if not math.isfinite(options.now) or options.look <= 0:
        sys.exit("loop_placement: bad --now or --look")
    text = pathlib.Path(options.log).read_text(errors="replace")
    state, reference, enable, following = decide(text, options.now, options.look)
    write_raw(pathlib.Path("placement.raw"), dict(zip(NAMES, (state, reference, enable, following))))

    # record each look for the bench
    words = {WAITING: "no placement yet", PLACED: "placed", TOO_LATE: "placed too late"}[state]
    with open("placement.log", "a") as log:
        log.write(f"{options.now * 1e9:.4f} ns: {words}, reference {reference * 1e9:.6f} ns, enable {enable * 1e9:.6f} ns\n")


if __name__ == "__main__":
    main()
