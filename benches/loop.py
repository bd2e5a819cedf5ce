#!/usr/bin/env python3
"""Nundax closed-loop bench"""

import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tomllib

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nundax import loop_metrics as lm  # noqa: E402
from nundax.kit import standard_cells  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_HZ = 125e6
KIT_CELLS = ("sg13g2_buf_1",)
CODE_BITS = {"band": 6, "pump": 7}
WAVES = ["ref_in", "div_out", "ph_p0", "ph_n0", "p0", "p1", "p2", "p3", "vctrl", "cp_en", "xip.up", "xip.dn", "preset1",
         "xip.xfilter.c1_top"]
# At least 50 steps a ring cycle. Trap with 7 ps steps stopped on "timestep too small" in the divider's
# output converter as the divider woke up, and 5 ps ran through.
LARGEST_STEP = 5e-12

# The bias is up by about 40 ns, the ring is kicked at 45 ns and the logic releases the modulator at the
# first divided edge after 90 ns. It then watches ten divisions and places the reference, so the loop
# closes by about 200 ns.
CLOSES_BY = 200e-9

# The linear loop at the calibrated gain meets the lock test 0.84 us after a 0.6 ns phase error. The run
# keeps the loop closed for 1.3 us, because at about 3.3 s of CPU a nanosecond (tt) a longer run at every
# corner no longer fits CI's two hours.
CLOSED = 1.3e-6
POWER_WINDOW = 64e-9
PULSE_PAIRS = 8


def arguments():
    parser = argparse.ArgumentParser(description="closed loop on transistors with the modulator co-simulated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="+", default=[os.environ["SIGNOFF_NETLIST"]] if "SIGNOFF_NETLIST" in os.environ else None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--closed", type=float, default=CLOSED, help="closed-loop time after the reference starts, in seconds")
    parser.add_argument("--largest-step", type=float, default=LARGEST_STEP, help="development only: largest time step, in seconds")
    parser.add_argument("--behavioural", default="", help="development only: cells to replace by behavioural models, comma separated")
    parser.add_argument("--power", action="store_true", help="supply power at the power presets instead of the lock run")
    parser.add_argument("--measure", action="store_true", help="development only: measure the waveforms of an earlier run again")
    options = parser.parse_args()
    if not (options.header and options.netlist and options.dir):
        parser.error("needs a model header, a netlist and a run folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    return options


def code_ties(presets):
    """The preset codes, each held at a logic rail through 1 kOhm as a static logic output would hold it."""
    lines = []
    for name, width in CODE_BITS.items():
        value = int(presets[name])
        if not 0 <= value < 2 ** width:
            raise SystemExit(f"loop: preset {name} = {value} does not fit {width} bits")
        for bit in range(width):
            rail = "vdd_logic" if value >> bit & 1 else "0"
            lines.append(f"rtie_{name}{bit} {name}{bit} {rail} 1k")
    return "\n".join(lines) + "\n"


def analog_top(behavioural):
    """The analog top, with development stand-ins where asked."""
    text = (ROOT / "spice/nundax_analog.spice").read_text().replace("\n+", " ")
    for cell in filter(None, behavioural.split(",")):
        text, count = re.subn(rf"(?m)^(x\w+ .*? ){cell}$", rf"\g<1>{cell}_behavioural", text)
        if not count:
            raise SystemExit(f"loop: no instance of {cell} to replace")
    return text


def initial_conditions(presets):
    """Preset control voltage on both filter nodes and on the inner nodes of their MIM capacitors."""
    volts = float(presets["vctrl"])
    nodes = ("vctrl", "xip.xfilter.c1_top", "xip.xfilter.xc1.1", "xip.xfilter.xc2.1")
    return ".ic " + " ".join(f"v({node})={volts}" for node in nodes) + "\n"


def stimulus(stop, ring_hz, largest=LARGEST_STEP):
    step = min(largest, 1 / (ring_hz * 50))
    return f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic\n"


def control(measures=()):
    """One run from power-up to the end, then the waveforms and the CPU time."""
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        *measures,
        f"wrdata waves.txt {' '.join(f'v({name})' for name in WAVES)}",
        "rusage everything",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlists, top, stop, ring_hz, measures=(), largest=LARGEST_STEP):
    """Write the deck and run ngspice on it; True when it ran clean."""
    body = (ROOT / "benches/loop.sp").read_text().split("\n", 1)
    levels = [path for path in sorted((ROOT / "spice").glob("*.spice")) if path.name != "nundax_analog.spice"]
    text = [body[0], f".include {header}", *(f".include {path}" for path in [*netlists, *levels]), top]
    if "_behavioural" in top:
        text.append(f".include {ROOT / 'benches/dev/behavioural.spice'}")
    text.append(body[1])
    (folder / "loop.sp").write_text("\n".join(text))
    (folder / "stimulus.spice").write_text(stimulus(stop, ring_hz, largest))
    (folder / "control.spice").write_text(control(measures))
    log = folder / "loop.log"
    print(f"loop: running ngspice in {folder.name}, {stop * 1e6:.3f} us", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|failed!|assertion", line)]
    if done.returncode or bad:
        sys.stdout.write(f"loop: ngspice stopped; see {log.name}\n")
        sys.stdout.write("".join(f"  | {line[:160]}\n" for line in bad[:5]))
        return False
    return True


def edges(data, vdd_lv):
    ring = lm.rising_edges(data["time"], data["ph_p0"] - data["ph_n0"], 0.0, 0.05)
    reference = lm.rising_edges(data["time"], data["ref_in"], vdd_lv / 2, vdd_lv * 0.1)
    divided = lm.rising_edges(data["time"], data["div_out"], vdd_lv / 2, vdd_lv * 0.1)
    return ring, reference, divided


def moduli_at(data, divided, vdd_lv):
    """The modulus word on the program pins 3 ns after each divided edge."""
    times = divided[divided + 3e-9 <= data["time"][-1]] + 3e-9
    bits = [lm.sample(data["time"], data[f"p{bit}"], times) > vdd_lv / 2 for bit in range(4)]
    return 16 + sum(bit.astype(int) << place for place, bit in enumerate(bits))


def power(folder, header, netlists, top, ring_hz, vdd, vdd_lv):
    """Mean supply power over the last 64 ns of a run at the power presets, in milliwatts."""
    stop = CLOSES_BY + 120e-9
    supplies = {"vdda": vdd, "vlv": vdd_lv, "vlogic": vdd_lv}
    measures = [f"meas tran current_{name} avg i({name}) from={stop - POWER_WINDOW:.6e} to={stop:.6e}" for name in supplies]
    if not simulate(folder, header, netlists, top, stop, ring_hz, measures):
        return 1
    text = (folder / "loop.log").read_text(errors="replace")
    total = 0.0
    for name, volts in supplies.items():
        match = re.search(rf"(?m)^current_{name}\s*=\s*(\S+)", text)
        if not match:
            print(f"loop: the power run measured no current on {name}")
            return 1
        milliwatts = -float(match[1]) * volts * 1e3
        total += milliwatts
        print(f"{name}_mw = {milliwatts:.3f}")
    data = lm.read_wrdata(folder / "waves.txt", WAVES)
    ring = lm.rising_edges(data["time"], data["ph_p0"] - data["ph_n0"], 0.0, 0.05)
    ring = ring[ring > stop - POWER_WINDOW]
    if ring.size < 3:
        print("loop: the ring did not run in the power window")
        return 1
    print(f"ring_ghz = {(ring.size - 1) / (ring[-1] - ring[0]) * 1e-9:.4f}")
    print(f"total_mw = {total:.3f}")
    return 0


def pulse_pairs(data, reference, vdd):
    """Up and down pulse widths around each of the first reference edges, in picoseconds (0 where none)."""
    time = data["time"]
    widths = []
    for name in ("xip.up", "xip.dn"):
        rises = lm.rising_edges(time, data[name], vdd / 2, vdd * 0.1)
        falls = lm.rising_edges(time, -data[name], -vdd / 2, vdd * 0.1)
        found = []
        for edge in reference[:PULSE_PAIRS]:
            near = rises[numpy.abs(rises - edge) < 4e-9]
            after = falls[falls > near[0]] if near.size else numpy.array([])
            found.append((after[0] - near[0]) * 1e12 if after.size else 0.0)
        widths.append(found)
    return list(zip(*widths))


def measure(folder, ratio, vdd, vdd_lv, ring_hz, cpu):
    """Lock figures of the closed-loop run's waveforms."""
    log = (folder / "loop.log").read_text(errors="replace") if (folder / "loop.log").exists() else ""
    for line in re.findall(r"(?m)^loop_cosim: (?!\d+ ns$|cycle \d+,).*$", log):
        print(line)
    data = lm.read_wrdata(folder / "waves.txt", WAVES)
    ring, reference, divided = edges(data, vdd_lv)
    for cycle, (up, down) in enumerate(pulse_pairs(data, reference, vdd)):
        print(f"loop: reference cycle {cycle}, up {up:.0f} ps, down {down:.0f} ps")
    moduli = moduli_at(data, divided, vdd_lv)
    times, errors, indices = lm.pair_edges(reference, divided)
    keep = indices < moduli.size
    times, errors, indices = times[keep], errors[keep], indices[keep]
    lag, scores = lm.best_lag(errors, indices, moduli, ratio, 1 / ring_hz)
    corrected = lm.corrected_errors(errors, indices, moduli, ratio, 1 / ring_hz, lag)
    figures = lm.lock_figures(times, corrected, ring, ring_hz)
    numpy.savetxt(folder / "errors.txt", numpy.column_stack((times, errors, corrected)), header="time error corrected")

    print(f"cycles = {times.size}")
    print(f"initial_error_ps = {errors[0] * 1e12:.1f}")
    print(f"modulator_lag = {lag}")
    print(f"mean_modulus = {moduli.mean():.4f}")
    print(f"ratio = {ratio:.4f}")
    print(f"locked = {figures.locked}")
    if math.isnan(figures.settle_us):
        print("loop: the lock test never held to the end, so settle_us is not printed")
    else:
        print(f"settle_us = {(figures.settle_us * 1e-6 - times[0]) * 1e6:.4f}")
    print(f"freq_error_ppm = {figures.freq_error_ppm:.2f}")
    print(f"phase_offset_ps = {figures.phase_offset_ps:.2f}")
    print(f"window_move_ps = {figures.window_move_ps:.2f}")
    print(f"dj_pp_ps = {figures.dj_pp_ps:.2f}")
    print(f"vctrl_final = {data['vctrl'][-1]:.4f}")
    print(f"cpu_minutes = {cpu:.2f}")
    return 0


def main():
    options = arguments()
    corner = options.corner
    cases = tomllib.loads((ROOT / "tests/cases/loop_presets.toml").read_text())
    table = cases["power"] if options.power else cases
    if corner not in table:
        raise SystemExit(f"loop: tests/cases/loop_presets.toml has no {'power ' if options.power else ''}presets for corner {corner}")
    presets = table[corner]
    ratio = float(table["ratio"])
    vdd = float(os.environ.get("SIGNOFF_VDD", {"tt": 2.5, "slow": 2.375, "fast": 2.625}.get(corner, 2.5)))
    vdd_lv = float(os.environ.get("SIGNOFF_VDD_LV", {"tt": 1.2, "slow": 1.14, "fast": 1.26}.get(corner, 1.2)))
    ring_hz = ratio * REFERENCE_HZ
    folder = pathlib.Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if options.measure:
        return measure(folder, ratio, vdd, vdd_lv, ring_hz, 0.0)

    # prepare the run folder
    header = pathlib.Path(options.header).resolve()
    netlists = [pathlib.Path(path).resolve() for path in options.netlist]
    cosim = ROOT / table["cosim"]
    if not cosim.exists():
        raise SystemExit(f"loop: {table['cosim']} is missing; run make cosim")
    (folder / "logic.vvp").unlink(missing_ok=True)
    shutil.copy(cosim, folder / "logic.vvp")
    (folder / "kit_cells.spice").write_text(standard_cells(KIT_CELLS))
    (folder / "codes.spice").write_text(code_ties(presets))
    top = analog_top(options.behavioural) + initial_conditions(presets)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    if options.power:
        return power(folder, header, netlists, top, ring_hz, vdd, vdd_lv)

    # one run: power-up, kick, placed reference, closed loop
    if not simulate(folder, header, netlists, top, CLOSES_BY + options.closed, ring_hz, largest=options.largest_step):
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
    return measure(folder, ratio, vdd, vdd_lv, ring_hz, cpu)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasurementError as error:
        print(f"loop: no figures, {error}")
        sys.exit(1)
