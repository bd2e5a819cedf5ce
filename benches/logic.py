#!/usr/bin/env python3
"""Logic bench and reset test"""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nundax import loop_model  # noqa: E402
import slots  # noqa: E402

MODEL = tuple(pathlib.Path(source) for source in loop_model.SOURCES)
BENCH = pathlib.Path("tests/logic/logic_tb.sv")
RESET = pathlib.Path("tests/logic/reset_tb.sv")
CASES = (
    "lock_19p2", "lock_22p4", "lock_25p6", "no_band", "cal_fail", "ndiv_range",
    "write_search", "write_search_restart", "write_calibration", "step_1pct", "step_1p5pct",
    "slip", "drift", "overrides", "band_fail_recovery", "consecutive_steps",
    "carry_above_31", "carry_between", "carry_below_32", "carry_move_down",
)

CHECK = re.compile(r"check (\w+)\.(\w+) (ok|FAIL)(?: (.*))?")
CASE = re.compile(r"case (\w+) (pass|FAIL) failures=(\d+) cycles=(\d+)")
UNKNOWN = re.compile(r"unknown_outputs=(\d+)")
ASSERTION = re.compile(r"(ERROR|FATAL):")
DONE = re.compile(r"(logic|reset)_tb: done")


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Outcome:
    name: str
    checks: int = 0
    failed: list = dataclasses.field(default_factory=list)
    assertions: list = dataclasses.field(default_factory=list)
    ended: bool = False
    cycles: int = 0
    unknown: int | None = None

    @property
    def failures(self):
        return len(self.failed) + len(self.assertions) + (0 if self.ended else 1)


def parse(name, text):
    """Read one run's log. A line that starts like a result but does not parse is an error."""
    outcome = Outcome(name)
    summary = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK.fullmatch(line)
            if not match or match.group(1) != name:
                raise BenchError(f"{name}: garbled check line: {line!r}")
            outcome.checks += 1
            if match.group(3) == "FAIL":
                outcome.failed.append(f"{match.group(2)} {match.group(4) or ''}".strip())
        elif line.startswith("case "):
            match = CASE.fullmatch(line)
            if not match or match.group(1) != name or summary is not None:
                raise BenchError(f"{name}: garbled case line: {line!r}")
            summary = match
        elif line.startswith("unknown_outputs"):
            match = UNKNOWN.fullmatch(line)
            if not match:
                raise BenchError(f"{name}: garbled unknown_outputs line: {line!r}")
            outcome.unknown = int(match.group(1))
        elif ASSERTION.match(line):
            outcome.assertions.append(line)
        elif DONE.fullmatch(line):
            done = True
    if summary is not None:
        if int(summary.group(3)) != len(outcome.failed) or (summary.group(2) == "pass") != (not outcome.failed):
            raise BenchError(f"{name}: the case line disagrees with its checks: {summary.group(0)!r}")
        outcome.cycles = int(summary.group(4))
    outcome.ended = done and summary is not None and outcome.checks > 0
    return outcome


def compile_bench(folder, top, sources, defines=()):
    target = folder / f"{top}.vvp"
    library = ["-y", str(ROOT / "model"), "-Y", ".sv"] if (ROOT / "model").is_dir() else []
    command = ["iverilog", "-g2012", "-s", top, "-o", str(target), *library,
               *[f"-D{define}" for define in defines], *[str(ROOT / source) for source in sources]]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"iverilog failed on {top}:\n{(done.stdout + done.stderr)[-2000:]}")
    return target


def simulate(folder, image, name, arguments=()):
    log = folder / f"{name}.log"
    done = subprocess.run(slots.command(["vvp", "-n", str(image), *arguments]),
                          cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    outcome = parse(name, done.stdout + done.stderr)
    if done.returncode:
        outcome.ended = False
    return outcome


def report(outcome, bench="logic"):
    status = "pass" if outcome.failures == 0 else "FAIL"
    ending = f"{outcome.cycles} cycles" if outcome.ended else "did not reach its end"
    print(f"{bench}: case {outcome.name} {status}, {outcome.checks} checks, {outcome.failures} failures, {ending}", flush=True)
    for line in outcome.failed:
        print(f"{bench}:   failed {line}", flush=True)
    for line in outcome.assertions[:5]:
        print(f"{bench}:   assertion {line}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="logic bench around the analog model, and the reset test")
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    parser.add_argument("--model", help="one analog model source in place of the block models, relative to the project root")
    parser.add_argument("--parameters", default="", help="fitted parameter file for the model")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=4, help="cases simulated at once (default 4)")
    options = parser.parse_args()

    folder = pathlib.Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/logic/bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the bench closes its loops around the block models; the stand-in serves the short tests only
    models = (pathlib.Path(options.model),) if options.model else MODEL
    missing = [str(model) for model in models if not (ROOT / model).is_file()]
    if missing:
        raise SystemExit(f"logic: the analog model source {', '.join(missing)} is missing")
    print(f"logic: model {' '.join(map(str, models))}", flush=True)

    rtl = sorted(path.relative_to(ROOT) for path in (ROOT / "rtl").glob("*.sv"))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        parameters = (ROOT / options.parameters).resolve() if options.parameters else None
        if parameters and not parameters.is_file():
            raise BenchError(f"no parameter file {options.parameters}")
        defines = [f'MODEL_PARAMETERS="{parameters}"'] if parameters else []
        bench = compile_bench(folder, "nundax_logic_tb", [*rtl, *models, BENCH], defines)
        reset = compile_bench(folder, "nundax_reset_tb", [*rtl, RESET])

        # run the cases side by side, and report them in their listed order
        names = options.case or CASES
        print(f"logic: running {len(names)} cases and the reset test, {options.jobs} at a time", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            runs = [pool.submit(simulate, folder, bench, name, [f"+case={name}"]) for name in names]
            reset_run = pool.submit(simulate, folder, reset, "reset")
            outcomes = [run.result() for run in runs]
            reset_outcome = reset_run.result()
        for outcome in [*outcomes, reset_outcome]:
            report(outcome)
    except BenchError as error:
        print(f"logic: {error}", flush=True)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime

    everything = [*outcomes, reset_outcome]
    print(f"failures = {sum(outcome.failures for outcome in everything)}")
    print(f"cases = {sum(outcome.ended for outcome in everything)}")
    print(f"checks = {sum(outcome.checks for outcome in everything)}")
    print(f"cpu_seconds = {cpu:.1f}")
    if not reset_outcome.ended or reset_outcome.unknown is None:
        print("logic: the reset test did not report its unknown outputs", flush=True)
        return 1
    print(f"unknown_outputs = {reset_outcome.unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
