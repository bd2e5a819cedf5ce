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

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_HZ = 125e6
KIT_CELLS = ("sg13g2_buf_1",)
CODE_BITS = {"band": 6, "pump": 7, "preset": 2}
SETTLE = 100e-9
SETTLE_STEP = 3.5e-12
# A noiseless ring sits on its balanced point, and the divider behind it wakes with runt pulses that
# ngspice cannot follow. A 30 ps current pulse into one phase output, once the bias is up, starts the
# ring through the buffer's base-collector capacitance.
KICK_SOURCE = "ikick ph_p0 0 pulse(0 2m 45n 10p 10p 30p 1)"
PRESET_SETTLE = 20e-9
KICK = 0.1
SUPPLIES = ("vdda", "vdd_lv", "vdd_logic", "0")
PHASE_ERROR = 1e-9
STEPS_PER_CYCLE = 50


def arguments():
    parser = argparse.ArgumentParser(description="closed loop on transistors with the modulator co-simulated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="+", default=[os.environ["SIGNOFF_NETLIST"]] if "SIGNOFF_NETLIST" in os.environ else None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stop", type=float, default=2.5e-6, help="run length in seconds")
    parser.add_argument("--behavioural", default="", help="development only: cells to replace by behavioural models, comma separated")
    parser.add_argument("--cosim", default=None, help="co-simulated modulator, default from the presets")
    parser.add_argument("--power", action="store_true", help="supply power at the power presets instead of the lock run")
    parser.add_argument("--measure", action="store_true", help="development only: measure the waveforms of an earlier run again")
    options = parser.parse_args()
    if not (options.header and options.netlist and options.dir):
        parser.error("needs a model header, a netlist and a run folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    return options


def kit_cells():
    """The kit buffer and tie cells the bench uses, cut out of the kit's netlist."""
    text = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    parts = []
    for name in KIT_CELLS:
        match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SystemExit(f"loop: the kit has no {name}")
        parts.append(match[0])
    return "\n".join(parts) + "\n"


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


def stimulus(reference_delay, enable_time, stop, ring_hz, extra=(), ramp=False, step=None, largest=None, keep_from=0.0):
    """Reference phase, pump enable and run length; supplies ramp from zero only in the settling run."""
    step = step or 1 / (ring_hz * STEPS_PER_CYCLE)
    largest = largest or 1 / (ring_hz * STEPS_PER_CYCLE)
    half = 1 / (2 * REFERENCE_HZ)
    lines = [
        f".param supply_start={0 if ramp else 1}",
        f"vrefsource refsource 0 pulse(0 {{vdd_lv}} {reference_delay:.6e} 100p 100p {half - 100e-12:.6e} {2 * half:.6e})",
        f"venable enable 0 pwl(0 0 {enable_time:.6e} 0 {enable_time + 100e-12:.6e} {{vdd_lv}})",
        f".tran {step:.4e} {stop:.6e} {keep_from:.6e} {min(step, largest):.4e} uic",
        *extra,
    ]
    return "\n".join(lines) + "\n"


def initial_conditions(presets):
    """Control voltage on both filter nodes and on the inner nodes of their MIM capacitors."""
    volts = float(presets["vctrl"])
    nodes = ("vctrl", "xip.xfilter.c1_top", "xip.xfilter.xc1.1", "xip.xfilter.xc2.1")
    return ".ic " + " ".join(f"v({node})={volts}" for node in nodes) + "\n"


def settled_state(raw, presets):
    """.ic lines for every node at the end of the settling run, the ring's first tap pulled apart to start it."""
    text = raw.read_text(errors="replace")
    head, _, values = text.partition("\nValues:")
    listing = re.findall(r"(?m)^\s+(\d+)\s+(\S+)\s+(\S+)$", head.partition("\nVariables:")[2])
    if not listing or not values:
        raise lm.MeasurementError(f"{raw.name} holds no variables or no values")
    numbers = values.split()
    rows = len(numbers) // (len(listing) + 1)
    if rows < 1:
        raise lm.MeasurementError(f"{raw.name} holds no complete point")
    last = numbers[(rows - 1) * (len(listing) + 1) + 1:rows * (len(listing) + 1)]
    columns = {name: int(place) for place, name, _ in listing}
    names = [name for _, name, kind in listing if kind == "voltage"]
    state = {}
    for name in names:
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or node in SUPPLIES:
            continue
        state[node] = float(last[columns[name]].split(",")[0])
    for node in ("xip.xvco.tap_p0", "xip.xvco.tap_n0"):
        if node not in state:
            raise lm.MeasurementError(f"the settling run has no node {node}")
    state["xip.xvco.tap_p0"] += KICK
    state["xip.xvco.tap_n0"] -= KICK
    for node in ("vctrl", "xip.xfilter.c1_top", "xip.xfilter.xc1.1", "xip.xfilter.xc2.1"):
        state[node] = float(presets["vctrl"])
    return "".join(f".ic v({node})={volts:.6g}\n" for node, volts in sorted(state.items()))


def simulate(folder, tag, header, netlists, top, extra, everything=False):
    """Write one deck and run ngspice on it; True when it ran clean."""
    deck = folder / f"{tag}.sp"
    body = (ROOT / "benches/loop.sp").read_text().split("\n", 1)
    levels = [path for path in sorted((ROOT / "spice").glob("*.spice")) if path.name != "nundax_analog.spice"]
    text = [body[0], f".include {header}", *(f".include {path}" for path in [*netlists, *levels]), top]
    if (ROOT / "benches/dev/behavioural.spice").exists() and "_behavioural" in top:
        text.append(f".include {ROOT / 'benches/dev/behavioural.spice'}")
    rest = body[1].replace("waves.txt", f"{tag}.txt")
    if everything:
        rest = re.sub(r"(?m)^\.save .*$", ".save all", rest)
        rest = re.sub(r"(?m)^wrdata .*$", f"set filetype=ascii\nwrite {tag}.raw", rest)
        # the power-up transient needs the truncation tolerance that XSPICE sets by default
        rest = rest.replace(" xtrtol=7", "")
    text.append(rest)
    (folder / "stimulus.spice").write_text(extra)
    deck.write_text("\n".join(text))
    log = folder / f"{tag}.log"
    print(f"loop: running {tag} at {folder.name}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open", line)]
    if done.returncode or bad:
        sys.stdout.write(f"loop: ngspice stopped on {tag}; see {log.name}\n")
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


def settle(folder, header, netlists, top, presets, ring_hz):
    """Power up from zero with the pump off and the reference still; the end state, kicked, starts every later run."""
    quiet = SETTLE + 10e-9
    if not simulate(folder, "settle", header, netlists, top + initial_conditions(presets),
                    stimulus(quiet, quiet, SETTLE, ring_hz, (KICK_SOURCE,), ramp=True, step=1e-9, largest=SETTLE_STEP,
                             keep_from=SETTLE - 1e-9),
                    everything=True):
        return None
    return settled_state(folder / "settle.raw", presets)


def power(folder, header, netlists, top, presets, ring_hz):
    """Mean supply currents over the last 64 ns of a run at the power presets, as milliwatts."""
    stop = float(presets.get("stop", 120e-9))
    supplies = {"vdda": "SIGNOFF_VDD", "vlv": "SIGNOFF_VDD_LV", "vlogic": "SIGNOFF_VDD_LV"}
    meas = [f".meas tran current_{name} avg i({name}) from={stop - 64e-9:.6e} to={stop:.6e}" for name in supplies]
    state = settle(folder, header, netlists, top, presets, ring_hz)
    if state is None or not simulate(folder, "power", header, netlists, top + state, stimulus(2e-9, 5e-9, stop, ring_hz, meas)):
        return 1
    text = (folder / "power.log").read_text(errors="replace")
    total = 0.0
    for name, variable in supplies.items():
        match = re.search(rf"(?m)^current_{name}\s*=\s*(\S+)", text)
        if not match:
            print(f"loop: the power run measured no current on {name}")
            return 1
        volts = float(os.environ.get(variable, {"vdda": 2.5}.get(name, 1.2)))
        milliwatts = -float(match[1]) * volts * 1e3
        total += milliwatts
        print(f"{name}_mw = {milliwatts:.3f}")
    data = lm.read_wrdata(folder / "power.txt", ["ref_in", "div_out", "ph_p0", "ph_n0", "p0", "p1", "p2", "p3", "vctrl"])
    ring = lm.rising_edges(data["time"], data["ph_p0"] - data["ph_n0"], 0.0, 0.05)
    ring = ring[ring > stop - 64e-9]
    if ring.size < 3:
        print("loop: the ring did not run in the power run")
        return 1
    print(f"ring_ghz = {(ring.size - 1) / (ring[-1] - ring[0]) * 1e-9:.4f}")
    print(f"total_mw = {total:.3f}")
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
    vdd_lv = float(os.environ.get("SIGNOFF_VDD_LV", {"tt": 1.2, "slow": 1.14, "fast": 1.26}.get(corner, 1.2)))
    ring_hz = ratio * REFERENCE_HZ
    folder = pathlib.Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(options.header).resolve()
    netlists = [pathlib.Path(path).resolve() for path in options.netlist]

    # prepare the run folder
    cosim = ROOT / (options.cosim or table["cosim"])
    if not cosim.exists():
        raise SystemExit(f"loop: {cosim.relative_to(ROOT)} is missing; run make cosim")
    (folder / "mash.vvp").unlink(missing_ok=True)
    shutil.copy(cosim, folder / "mash.vvp")
    (folder / "cells.spice").write_text(kit_cells())
    (folder / "codes.spice").write_text(code_ties(presets))
    top = analog_top(options.behavioural)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    if options.power:
        return power(folder, header, netlists, top, presets, ring_hz)

    if options.measure:
        return measure(folder, ratio, vdd_lv, ring_hz, 0.0)

    # settled start, then an open-loop run: where the divided edges fall with the pump off
    state = settle(folder, header, netlists, top, presets, ring_hz)
    if state is None:
        return 1
    top += state
    if not simulate(folder, "preset", header, netlists, top, stimulus(2e-9, PRESET_SETTLE + 30e-9, PRESET_SETTLE + 20e-9, ring_hz)):
        return 1
    names = ["ref_in", "div_out", "ph_p0", "ph_n0", "p0", "p1", "p2", "p3", "vctrl"]
    data = lm.read_wrdata(folder / "preset.txt", names)
    _, _, divided = edges(data, vdd_lv)
    later = divided[divided > PRESET_SETTLE]
    if later.size < 1:
        print(f"loop: the divider gave no edge after {PRESET_SETTLE * 1e9:.0f} ns with the pump off")
        return 1

    # closed-loop run: reference 1 ns ahead of that divided edge, pump enabled just before it
    first = later[0] - PHASE_ERROR
    delay = first - math.floor((first - 1e-9) * REFERENCE_HZ) / REFERENCE_HZ
    print(f"loop: divided edge at {later[0] * 1e9:.3f} ns, reference edge at {first * 1e9:.3f} ns", flush=True)
    if not simulate(folder, "loop", header, netlists, top, stimulus(delay, first - 3e-9, options.stop, ring_hz)):
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
    return measure(folder, ratio, vdd_lv, ring_hz, cpu)


def measure(folder, ratio, vdd_lv, ring_hz, cpu):
    """Lock figures of the closed-loop run's waveforms."""
    names = ["ref_in", "div_out", "ph_p0", "ph_n0", "p0", "p1", "p2", "p3", "vctrl"]
    data = lm.read_wrdata(folder / "loop.txt", names)
    ring, reference, divided = edges(data, vdd_lv)
    start = float((folder / "stimulus.spice").read_text().split("pwl(0 0 ")[1].split()[0]) + 3e-9
    reference = reference[reference >= start - 1e-12]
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
    print(f"locked = {figures.locked}")
    print(f"settle_us = {figures.settle_us:.4f}" if not math.isnan(figures.settle_us) else "loop: never settled, settle_us not printed")
    print(f"freq_error_ppm = {figures.freq_error_ppm:.2f}")
    print(f"phase_offset_ps = {figures.phase_offset_ps:.2f}")
    print(f"window_move_ps = {figures.window_move_ps:.2f}")
    print(f"dj_pp_ps = {figures.dj_pp_ps:.2f}")
    print(f"vctrl_final = {data['vctrl'][-1]:.4f}")
    print(f"cpu_minutes = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasurementError as error:
        print(f"loop: no figures, {error}")
        sys.exit(1)
