#!/usr/bin/env python3
"""Nundax reference spur bench"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nundax import loop_metrics as lm  # noqa: E402
from nundax.kit import standard_cells  # noqa: E402
from nundax import spur  # noqa: E402
import slots  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_tiehi", "sg13g2_tielo")
PRESETS = ROOT / "tests/cases/loop_presets.toml"
VECTORS = ["vctrl", "ref_in", "div_in", "up", "dn", "vdda", "c1_top", "dump"]
SAVED = ["vctrl", "ref_in", "div_in", "up", "dn", "vdda", "xfilter.c1_top", "xcp.dump"]
PERIOD = 8e-9
LEAD = 4e-9

# lengths and limits of the start-up, the trials and the final run
# A run that ngspice stops goes again at the next finer step, because a step above 10 ps once stopped a similar
# deck at the bias start-up. The trials only place the final run, whose own net charge is checked, so they take
# 20 ps, which moves the null by 3 ps at most. The net charge is linear in the offset near the null, so the secant
# through the first guess and the probe needs no third trial.
STARTUP = 1000e-9
STARTUP_STEPS = (500e-12, 50e-12, 10e-12)
TRIAL_STEPS = (20e-12, 10e-12)
STEP = 10e-12
TRIALS = 2
PROBE = 200e-12
# units of the pump's offset source, which put the null near PERIOD x OFFSET_UNITS / (code + 1) early
OFFSET_UNITS = 5
SPACING = 50e-12
TRIAL_SETTLE = 3
TRIAL_CYCLES = 4
SETTLE = 4
CYCLES = 8
NULL_LIMIT = 1e-15

# nodes held by sources, and nodes that every run starts at the lock point
# Each cap_cmim holds its capacitance behind an inner node, so that node needs the start value too.
DRIVEN = {"vdda", "vdd_lv", "vdd_logic", "vtail", "refsource", "divsource", "0"}
FILTER_NODES = ("vctrl", "xfilter.c1_top", "xfilter.xc1.1", "xfilter.xc2.1")
DUMP_NODES = ("xcp.dump", "xcp.xcdump.1")


def settings():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"refspur: {', '.join(missing)} not set")
    return [os.environ[name] for name in names]


class Runner:
    """Writes the deck with one run's settings and start values, runs ngspice and keeps its outputs under the run's name."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        title, body = (ROOT / "benches/refspur.sp").read_text().split("\n", 1)
        (folder / "refspur.sp").write_text("\n".join([title, f".include {header}", f".include {netlist}", body]))
        self.cpu = 0.0
        self.capacitance = None

    def run(self, name, *, stop, step, clock, start, offset=0.0, ramp=False, save_from=0.0, keep_state=False):
        # write the run's settings and start values
        lines = [f"* {name} run, written by benches/refspur.py",
                 f".param supply_start={0 if ramp else 1} tclock={clock:.6e} toffset={offset:.6e}",
                 f".csparam warm_state={1 if keep_state else 0}",
                 f".tran 10p {stop:.6e} {save_from:.6e} {step:.6e}{' uic' if ramp else ''}"]
        if not keep_state:
            lines.append(".save " + " ".join(f"v({node})" for node in SAVED))
        lines += [f".ic v({node})={value:.9g}" for node, value in sorted(start.items())]
        (self.folder / "refspur_run.spice").write_text("\n".join(lines) + "\n")
        for output in ("refspur.txt", "refspur_state.raw", f"{name}.txt", f"{name}_state.raw"):
            (self.folder / output).unlink(missing_ok=True)

        # run ngspice and check that it finished clean
        log = self.folder / f"{name}.log"
        print(f"refspur: {name} run, {stop * 1e9:.0f} ns, offset {offset * 1e12:.1f} ps", flush=True)
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as out:
            done = subprocess.run(slots.command(["ngspice", "-b", "refspur.sp"]),
                                  cwd=self.folder, stdout=out, stderr=subprocess.STDOUT,
                                  env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
        self.cpu += seconds
        print(f"refspur: {name} run took {seconds:.0f} s of CPU", flush=True)
        text = log.read_text(errors="replace")
        bad = [line for line in text.split("\n")
               if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open", line)]
        if done.returncode or bad or not (self.folder / "refspur.txt").exists():
            sys.stdout.write("".join(f"  | {line[:160]}\n" for line in bad[:5]))
            raise lm.MeasurementError(f"ngspice stopped in the {name} run, see {log.name}")
        (self.folder / "refspur.txt").replace(self.folder / f"{name}.txt")
        if keep_state:
            (self.folder / "refspur_state.raw").replace(self.folder / f"{name}_state.raw")

        # read the filter capacitance that the corner's models give
        capacitance = {}
        for part in ("xc1", "xc2"):
            match = re.search(rf"@c\.xfilter\.{part}\.c1\[capacitance\]\s*=\s*(\S+)", text)
            if not match:
                raise lm.MeasurementError(f"the {name} run printed no capacitance for the filter's {part}")
            capacitance[part] = float(match[1])

        # check that the run drew the same devices as the start-up
        # Under a mismatch run every run reads the same seed, and a sample holds only when all draw alike.
        if self.capacitance is None:
            self.capacitance = capacitance
        elif capacitance != self.capacitance:
            raise lm.MeasurementError(f"the {name} run drew other devices than the start-up (filter {capacitance})")
        data = lm.read_wrdata(self.folder / f"{name}.txt", VECTORS)
        data["stored"] = capacitance["xc1"] * data["c1_top"] + capacitance["xc2"] * data["vctrl"]
        data["capacitance"] = capacitance
        return data

    def run_stepped(self, name, steps, **settings):
        # run at each finer step in turn while ngspice stops
        for index, step in enumerate(steps):
            try:
                return self.run(name, step=step, **settings)
            except lm.MeasurementError as error:
                if index == len(steps) - 1:
                    raise
                print(f"refspur: {error}, so the {name} run goes again with a {steps[index + 1] * 1e12:.0f} ps step",
                      flush=True)


def final_state(path):
    """Node voltages at the last point of an ascii raw file, by node name."""
    try:
        lines = path.read_text().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = lines[lines.index("Values:") + 1:]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise lm.MeasurementError(f"cannot read the state in {path.name}: {error}") from None

    # take the last complete point
    numbers = [float(field) for line in values for field in line.split()[-1:] if field]
    point = numbers[-count:]
    if len(numbers) % count or len(point) != count or not numpy.all(numpy.isfinite(point)):
        raise lm.MeasurementError(f"{path.name} ends in an incomplete or garbled point")
    state = {}
    for name, value in zip(names, point):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match and match[1] not in DRIVEN:
            state[match[1]] = value
    if "vctrl" not in state or "xcp.dump" not in state:
        raise lm.MeasurementError(f"{path.name} holds no vctrl or dump node")
    return state


def warm_start(state, vctrl):
    """Start values for a warm run: the start-up's state with the filter at the lock point and the dump node moved alike."""
    values = dict(state)
    shift = vctrl - state["vctrl"]
    for node in FILTER_NODES:
        values[node] = vctrl
    for node in DUMP_NODES:
        values[node] = state[node] + shift
    return values


def window(data, cycles):
    """Reference edges of the last cycles, after checking that the detector fired once a cycle on each output."""
    time = data["time"]
    vdda = float(numpy.median(data["vdda"]))
    logic = float(data["ref_in"].max())
    edges = lm.rising_edges(time, data["ref_in"], logic / 2, logic / 10)
    if edges.size < cycles + 1:
        raise lm.MeasurementError(f"the reference has {edges.size} edges, fewer than {cycles + 1}")
    edges = edges[-cycles - 1:]
    for name in ("up", "dn"):
        pulses = lm.rising_edges(time, data[name], vdda / 2, vdda / 10)
        count = numpy.count_nonzero((pulses >= edges[0]) & (pulses < edges[-1]))
        if count != cycles:
            raise lm.MeasurementError(f"{name} pulsed {count} times in the {cycles} cycles of the window")
    return edges


def measured_offset(data, edges):
    """Mean delay of the divided clock's edges after the reference's, within the window."""
    logic = float(data["ref_in"].max())
    divided = lm.rising_edges(data["time"], data["div_in"], logic / 2, logic / 10)
    _, errors, _ = lm.pair_edges(edges, divided)
    if errors.size < edges.size - 1:
        raise lm.MeasurementError("the divided clock misses edges within the window")
    return float(numpy.mean(errors))


def main():
    header, netlist, run_dir, corner = settings()
    folder = pathlib.Path(run_dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    presets = spur.loop_presets(PRESETS, corner)
    print(f"refspur: corner {corner}, band {presets.band}, pump code {presets.pump}, "
          f"vctrl {presets.vctrl_v:.4f} V, K_vco {presets.kvco_hz_per_v * 1e-6:.1f} MHz/V", flush=True)

    # cut the kit cells and tie the pump code
    (folder / "kit_cells.spice").write_text(standard_cells(KIT_CELLS))
    ties = [f"xtiep{bit} pump{bit} vdd_logic 0 sg13g2_{'tiehi' if presets.pump >> bit & 1 else 'tielo'}" for bit in range(7)]
    (folder / "pump_code.spice").write_text("* pump code, written by benches/refspur.py\n" + "\n".join(ties) + "\n")
    runner = Runner(folder, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve())

    # start the bias with the clocks idle and keep the last state
    # The pump's p-side reference slews its large gate node for about 400 ns, so the start-up runs 1000 ns.
    start = {node: presets.vctrl_v for node in FILTER_NODES + DUMP_NODES}
    runner.run_stepped("startup", STARTUP_STEPS, stop=STARTUP, clock=2 * STARTUP, start=start, ramp=True,
                       save_from=STARTUP - 1e-9, keep_state=True)
    state = final_state(folder / "startup_state.raw")
    values = warm_start(state, presets.vctrl_v)
    print(f"refspur: start-up ends at vctrl {state['vctrl']:.4f} V, dump {state['xcp.dump']:.4f} V, "
          f"{len(values)} nodes carried over", flush=True)

    # find the offset that nulls the net charge
    trials = []
    offset = -PERIOD * OFFSET_UNITS / (presets.pump + 1)
    stop = LEAD + (TRIAL_SETTLE + TRIAL_CYCLES) * PERIOD + 1e-9
    for index in range(TRIALS):
        data = runner.run_stepped(f"trial{index + 1}", TRIAL_STEPS, stop=stop, clock=LEAD, offset=offset, start=values)
        edges = window(data, TRIAL_CYCLES)
        charge = spur.net_charge(data["time"], data["stored"], edges, TRIAL_CYCLES)
        trials.append((offset, charge))
        print(f"refspur: trial {index + 1} at {offset * 1e12:.1f} ps nets {charge * 1e15:.3f} fC a cycle", flush=True)
        if index == 0:
            offset = offset - PROBE if charge > 0 else offset + PROBE
        else:
            offset = spur.next_offset(trials, SPACING)
        if not -LEAD < offset < PERIOD / 2:
            raise lm.MeasurementError(f"the search left the range of offsets, at {offset * 1e12:.0f} ps")

    # measure the ripple at that offset
    stop = LEAD + (SETTLE + CYCLES) * PERIOD + 1e-9
    data = runner.run("final", stop=stop, step=STEP, clock=LEAD, offset=offset, start=values)
    edges = window(data, CYCLES)
    charge = spur.net_charge(data["time"], data["stored"], edges, CYCLES)
    result = spur.ripple(data["time"], data["vctrl"], edges, CYCLES)
    delay = measured_offset(data, edges)
    reference_hz = CYCLES / (edges[-1] - edges[0])
    inside = (data["time"] >= edges[0]) & (data["time"] <= edges[-1])
    print(f"refspur: window {edges[0] * 1e9:.1f} to {edges[-1] * 1e9:.1f} ns, vctrl {data['vctrl'][inside].mean():.4f} V, "
          f"divided edge {delay * 1e12:.1f} ps after the reference at the buffers", flush=True)
    middle = CYCLES // 2
    halves = (spur.net_charge(data["time"], data["stored"], edges[:middle + 1], middle),
              spur.net_charge(data["time"], data["stored"], edges[middle:], middle))
    print(f"refspur: net charge in each half {halves[0] * 1e15:.3f} and {halves[1] * 1e15:.3f} fC a cycle, "
          f"ripple in each half {result.halves_v[0] * 1e6:.2f} and {result.halves_v[1] * 1e6:.2f} uV", flush=True)

    # report the figures
    print(f"spur_dbc = {spur.spur_dbc(presets.kvco_hz_per_v, result.amplitude_v, reference_hz):.2f}")
    print(f"offset_ps = {offset * 1e12:.1f}")
    print(f"net_charge_fc = {charge * 1e15:.3f}")
    print(f"ripple_mv = {result.amplitude_v * 1e3:.4f}")
    print(f"ripple_first_half_mv = {result.halves_v[0] * 1e3:.4f}")
    print(f"ripple_second_half_mv = {result.halves_v[1] * 1e3:.4f}")
    print(f"cpu_minutes = {runner.cpu / 60:.2f}")

    # fail when the window is not steady or the charge is not nulled
    failed = False
    if not spur.halves_agree(result.halves_v, 0.05):
        print("refspur: the two halves of the window differ by more than 5%")
        failed = True
    if abs(charge) > NULL_LIMIT:
        print(f"refspur: the net charge at the offset found exceeds {NULL_LIMIT * 1e15:.1f} fC a cycle")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasurementError as error:
        print(f"refspur: no figures, {error}")
        sys.exit(1)
