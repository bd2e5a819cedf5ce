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
CODE_BITS = {"band": 6, "pump": 7, "preset": 2}
WAVES = ["ref_in", "div_out", "ph_p0", "ph_n0", "p0", "p1", "p2", "p3", "vctrl"]
# At least 50 steps a ring cycle. Trap with 7 ps steps stopped on "timestep too small" in the divider's
# output converter as the divider woke up, and 5 ps ran through.
LARGEST_STEP = 5e-12
PHASE_ERROR = 1e-9

# The bias is up by about 40 ns, the ring is kicked at 45 ns and the modulator leaves reset at 90 ns,
# so the reference is placed from the divided edges seen by 150 ns.
PLACE_AT = 150e-9
POWER_WINDOW = 64e-9


def arguments():
    parser = argparse.ArgumentParser(description="closed loop on transistors with the modulator co-simulated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="+", default=[os.environ["SIGNOFF_NETLIST"]] if "SIGNOFF_NETLIST" in os.environ else None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--closed", type=float, default=1.0e-6, help="closed-loop time after the reference starts, in seconds")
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


def stimulus(stop, ring_hz):
    step = min(LARGEST_STEP, 1 / (ring_hz * 50))
    return f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic\n"


def control(vdd_lv, measures=()):
    """Stop once the divider runs, predict its next edge, place the reference 1 ns ahead of it and go on."""
    threshold = vdd_lv / 2
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {PLACE_AT:.4e}",
        "run",
        # last divided edge and the modulus word that was on the pins before it
        f"meas tran last_edge when v(div_out)={threshold:.4f} rise=last",
        "let word_time = last_edge - 0.5e-9",
        *(f"meas tran word_bit{bit} find v(p{bit}) at=$&word_time" for bit in range(4)),
        f"let modulus = 16 + (word_bit0 gt {threshold:.4f}) + 2*(word_bit1 gt {threshold:.4f})"
        f" + 4*(word_bit2 gt {threshold:.4f}) + 8*(word_bit3 gt {threshold:.4f})",
        # ring period over the last 20 cycles
        "let ring_diff = v(ph_p0) - v(ph_n0)",
        "let window_start = last_edge - 12e-9",
        "meas tran ring_first when ring_diff=0 rise=1 td=$&window_start",
        "meas tran ring_last when ring_diff=0 rise=21 td=$&window_start",
        "let ring_period = (ring_last - ring_first) / 20",
        "let next_edge = last_edge + modulus * ring_period",
        # too close to place a reference 1 ns and an enable 4 ns ahead of it: take the edge after,
        # whose modulus word is already on the pins
        f"let now = {PLACE_AT:.4e}",
        *(f"meas tran now_bit{bit} find v(p{bit}) at=$&now" for bit in range(4)),
        f"let modulus_after = 16 + (now_bit0 gt {threshold:.4f}) + 2*(now_bit1 gt {threshold:.4f})"
        f" + 4*(now_bit2 gt {threshold:.4f}) + 8*(now_bit3 gt {threshold:.4f})",
        f"if next_edge - {PHASE_ERROR + 4.5e-9:.4e} lt now",
        "  let next_edge = next_edge + modulus_after * ring_period",
        "end",
        f"let reference_time = next_edge - {PHASE_ERROR:.4e}",
        "let enable_time = reference_time - 3e-9",
        "print last_edge modulus modulus_after ring_period next_edge reference_time",
        f"let logic_high = {vdd_lv}",
        "alter @vrefsource[pulse] = [ 0 $&logic_high $&reference_time 100p 100p 3.9n 8n ]",
        "alter @venable[pulse] = [ 0 $&logic_high $&enable_time 100p 100p 10 20 ]",
        "delete all",
        "resume",
        *measures,
        f"wrdata waves.txt {' '.join(f'v({name})' for name in WAVES)}",
        "rusage everything",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlists, top, stop, ring_hz, vdd_lv, measures=()):
    """Write the deck and run ngspice on it; True when it ran clean."""
    body = (ROOT / "benches/loop.sp").read_text().split("\n", 1)
    levels = [path for path in sorted((ROOT / "spice").glob("*.spice")) if path.name != "nundax_analog.spice"]
    text = [body[0], f".include {header}", *(f".include {path}" for path in [*netlists, *levels]), top]
    if "_behavioural" in top:
        text.append(f".include {ROOT / 'benches/dev/behavioural.spice'}")
    text.append(body[1])
    (folder / "loop.sp").write_text("\n".join(text))
    (folder / "stimulus.spice").write_text(stimulus(stop, ring_hz))
    (folder / "control.spice").write_text(control(vdd_lv, measures))
    log = folder / "loop.log"
    print(f"loop: running ngspice in {folder.name}, {stop * 1e6:.3f} us", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|failed!", line)]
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
    stop = PLACE_AT + 120e-9
    supplies = {"vdda": vdd, "vlv": vdd_lv, "vlogic": vdd_lv}
    measures = [f"meas tran current_{name} avg i({name}) from={stop - POWER_WINDOW:.6e} to={stop:.6e}" for name in supplies]
    if not simulate(folder, header, netlists, top, stop, ring_hz, vdd_lv, measures):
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


def measure(folder, ratio, vdd_lv, ring_hz, cpu):
    """Lock figures of the closed-loop run's waveforms."""
    data = lm.read_wrdata(folder / "waves.txt", WAVES)
    ring, reference, divided = edges(data, vdd_lv)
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
        return measure(folder, ratio, vdd_lv, ring_hz, 0.0)

    # prepare the run folder
    header = pathlib.Path(options.header).resolve()
    netlists = [pathlib.Path(path).resolve() for path in options.netlist]
    cosim = ROOT / table["cosim"]
    if not cosim.exists():
        raise SystemExit(f"loop: {table['cosim']} is missing; run make cosim")
    (folder / "mash.vvp").unlink(missing_ok=True)
    shutil.copy(cosim, folder / "mash.vvp")
    (folder / "kit_cells.spice").write_text(standard_cells(KIT_CELLS))
    (folder / "codes.spice").write_text(code_ties(presets))
    top = analog_top(options.behavioural) + initial_conditions(presets)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    if options.power:
        return power(folder, header, netlists, top, ring_hz, vdd, vdd_lv)

    # one run: power-up, kick, placed reference, closed loop
    if not simulate(folder, header, netlists, top, PLACE_AT + 10e-9 + options.closed, ring_hz, vdd_lv):
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
    return measure(folder, ratio, vdd_lv, ring_hz, cpu)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasurementError as error:
        print(f"loop: no figures, {error}")
        sys.exit(1)
