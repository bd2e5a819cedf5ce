#!/usr/bin/env python3
"""Nundax closed-loop bench"""

import argparse
import concurrent.futures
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
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from nundax import loop_metrics as lm  # noqa: E402
from nundax import loop_model  # noqa: E402
import loop_placement  # noqa: E402
import ring_sweep  # noqa: E402
from nundax.kit import standard_cells  # noqa: E402
import slots  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE_HZ = 125e6
KIT_CELLS = ("sg13g2_buf_1",)
CODE_BITS = {"band": 6, "pump": 7}
WAVES = ["ref_in", "div_out", "ph_p0", "ph_n0", "p0", "p1", "p2", "p3", "vctrl", "cp_en", "xip.up", "xip.dn", "preset1",
         "xip.xfilter.c1_top"]
SETTLE_WAVES = ["ref_in", "div_out", "p0", "p1", "p2", "p3", "vctrl", "cp_en", "xip.up", "xip.dn", "preset1",
                "xip.xfilter.c1_top"]
# At least 50 steps a ring cycle. Trap with 7 ps steps stopped on "timestep too small" in the divider's
# output converter as the divider woke up, and 5 ps ran through.
LARGEST_STEP = 5e-12
# The settling run has no ring on transistors: its steps follow the detector's and the pump's edges and the
# behavioural ring's clock, which sets a time point at each of its own edges.
SETTLE_STEP = 50e-12
# The settling run's ring edges are the events of its digital clock (eprint), because an analog copy of the clock
# through a bridge cost two more time points an edge, about a third of the run.
RING_EVENTS = "ring_edges.txt"

# The bias is up by about 40 ns, the ring is kicked at 45 ns and the logic releases the modulator at the
# first divided edge after 90 ns. It then watches ten divisions and prints where the reference belongs, by
# about 180 ns, so the loop closes by about 200 ns.
CLOSES_BY = 200e-9

# The deck runs with the reference, the enable and the preset's release off until the co-simulated logic has
# printed where the reference belongs. It stops every LOOK_EVERY from FIRST_LOOK on, reads the placement from the
# log (benches/loop_placement.py), moves the three sources there and resumes, so one run both finds and keeps
# the placement.
FIRST_LOOK = 150e-9
LOOK_EVERY = 2e-9
LOOKS = 40
SOURCE_EDGE = 80e-12
# the sources' edges before the placement, after the end of every run
NEVER = 1.0
# Every run ends at a breakpoint of its control block, short of the transient's own end. A lock run whose
# transient ended at 360 ns reached it and then stopped with "timestep too small" on a last step of 6e-24 s.
STOP_BEYOND = 1e-9
# The co-simulated logic's program bits reach the analog side about 0.35 ns after it changes them (its
# output delay, the bridge's ramp and the kit buffer).
ARRIVAL_WITHIN = 2e-9

# Two-run form. The settling run keeps the loop closed for 3.5 us. The linear loop at the calibrated gain
# meets the lock test 0.84 us after a 0.6 ns phase error, but the pump's enable transient pulls the phase
# about 0.3 ns away and its recovery follows R1 C1 (0.8 us), so 2.5 us left the slow corner 145 ppm off.
# The transistor runs then start from its lock point, one there and one 0.3 ns late, and keep the loop closed
# for START_CYCLES and SETTLED_CYCLES reference cycles and a margin of one. A third run 0.3 ns early is no
# longer run: late less lock and lock less early agreed within 1% in pulse and 2% in C1 at every corner (the
# runs of the design note "Closed loop at every corner"), and it cost about a quarter of the bench's CPU.
SETTLE_CLOSED = 3.5e-6
STEP_ERROR = 0.3e-9
TRANSISTOR_RUNS = {"lock": 0.0, "late": STEP_ERROR}
# The transistor runs start with vctrl and C1 both at the settling run's mean vctrl, while in lock vctrl
# carries the pump's ripple about C1, so the first three reference cycles after the pump is enabled are left
# out, and jitter and the ring's frequency are judged over the sixteen after them. The loop model's runs from
# the same start take six cycles to settle, because their own lock point and ripple differ from the
# transistors', so the model's jitter is taken over the sixteen cycles after its own six.
START_CYCLES = 3
MODEL_START_CYCLES = 6
SETTLED_CYCLES = 16
CLOSED_CYCLES = START_CYCLES + SETTLED_CYCLES
# the lock run's ring over every settled cycle, against N x 125 MHz
RING_LIMIT_PCT = 0.1
# late less lock against the loop model's runs, the share that model_agreement allows a step response
CORRECTION_LIMIT = 0.2
# In the transistor deck the reference reaches ref_in about 0.2 ns after the logic places it, through the
# sense bridge on div_out and the kit buffer on the reference (0.6 ns placed gave 401 ps at tt).
PLACEMENT_LAG = 0.2e-9
LOGIC_SOURCES = ("benches/loop_cosim.sv", "rtl/nundax_mash.sv")
LOGIC_RECORD = "logic_outputs.txt"
LOGIC_WIDTH = 9
# The whole run in one piece (--whole) costs about 3.3 s of CPU a nanosecond at tt.
CLOSED = 1.3e-6
# tuning line of the behavioural ring: the presets' slope, this far either side of their lock point
LINE_SPAN = 0.6
# ring cycles at the end of each division for which the settling run's divider holds its output low
LOW_CYCLES = 7
POWER_WINDOW = 64e-9
PULSE_PAIRS = 8
# The model's run of the settling run's step: the block models fitted at the corner, the settling run's own
# tuning line as the ring, and the same logic, placement and start voltage. Errors are compared as means
# over blocks of eight reference cycles.
MODEL_SOURCES = (*loop_model.SOURCES, "model/step_tb.sv", "benches/loop_cosim.sv", "rtl/nundax_mash.sv")
STEP_BLOCK = 8
# The pump's DAC gate lines, held at their operating point until 120 ns in every deck.
GATE_LINES = ("pgate_ref", "pcasc", "ngate_ref")
GATE_HOLD = 120e-9
GATE_DECK = """Pump gate lines at the operating point
.include {header}
{includes}
.options rshunt=1e12
vdda vdda 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vlogic vdd_logic 0 {vdd_lv}
xbias vdda 0 ib_cp ib_vtoi vbn bias
rvtoi ib_vtoi 0 10k
xcp vdda vdd_lv 0 ib_cp 0 {vdd} 0 {vdd} pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en 0 0 vctrl vlow vhigh cp
vcp_en cp_en 0 {vdd_lv}
vhold vctrl 0 {vctrl}
{codes}
.control
set num_threads=1
op
{points}
.endc
.end
"""
# The model's figure beside the transistors' dj_pp_ps: its ring over sixteen settled cycles of its own run from
# the lock run's start, from the ring phase sampled every 0.1 ns by a probe compiled beside the testbench.
PROBE_NS = 0.1
MODEL_PROBE = """// Ring phase of the loop model's step run

`timescale 1ns / 1fs

module nundax_step_probe #(
    parameter real FROM_NS = 0.0,
    parameter real STEP_NS = 0.1,
    parameter      RECORD  = "ring_phase.txt"
);
    int file;

    // Sample the model's ring phase from FROM_NS on, as the loop model bench does for its jitter
    initial begin
        file = $fopen(RECORD, "w");
        #(FROM_NS);
        forever begin
            nundax_step_tb.dut.advance();
            $fwrite(file, "%.6f %.9f\\n", $realtime, nundax_step_tb.dut.phase);
            $fflush(file);
            #(STEP_NS);
        end
    end
endmodule
"""


def arguments():
    parser = argparse.ArgumentParser(description="closed loop on transistors with the modulator co-simulated")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="+", default=[os.environ["SIGNOFF_NETLIST"]] if "SIGNOFF_NETLIST" in os.environ else None)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--closed", type=float, default=CLOSED, help="with --whole: closed-loop time after the reference starts, in seconds")
    parser.add_argument("--largest-step", type=float, default=LARGEST_STEP, help="development only: largest time step, in seconds")
    parser.add_argument("--behavioural", default="", help="development only: cells to replace by behavioural models, comma separated")
    parser.add_argument("--whole", action="store_true", help="the whole loop on transistors in one run")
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


def gate_lines(folder, header, netlists, vdd, vdd_lv, presets):
    """The pump's DAC gate lines at their operating point, with the bias cell's ib_cp, the preset codes and
    vctrl held at the presets' control voltage."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"let {name} = v(xcp.{name})" for name in GATE_LINES] + [f'echo "{name} = $&{name}"' for name in GATE_LINES]
    text = GATE_DECK.format(header=header, includes="\n".join(f".include {path}" for path in netlists), vdd=vdd,
                            vdd_lv=vdd_lv, vctrl=presets["vctrl"], codes=code_ties(presets), points="\n".join(lines))
    (folder / "gate_lines.sp").write_text(text)
    with open(folder / "gate_lines.log", "w") as out:
        subprocess.run(slots.command(["ngspice", "-b", "gate_lines.sp"], first=True),
                       cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                       env=os.environ | {"PDK": "ihp-sg13g2"})
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", (folder / "gate_lines.log").read_text(errors="replace")))
    try:
        return {name: float(found[name]) for name in GATE_LINES}
    except (KeyError, ValueError):
        raise lm.MeasurementError("the pump's gate lines have no operating point; see gate_lines.log") from None


def gate_line_hold(volts):
    """Sources that hold the pump's gate lines at their operating point until GATE_HOLD, through switches.

    The lines carry their gates from power-up, and the pump's own reference slews pgate_ref for about 400 ns, so
    without the hold the pump would still be settling when the loop closes."""
    lines = [f"vgatehold_control gatehold_control 0 pwl(0 1 {GATE_HOLD:.4e} 1 {GATE_HOLD + 0.1e-9:.4e} 0)",
             ".model gatehold sw vt=0.5 vh=0.05 ron=100 roff=1e13"]
    for name, value in volts.items():
        lines += [f"vgatehold_{name} gatehold_{name} 0 {value:.6f}",
                  f"sgatehold_{name} gatehold_{name} xip.xcp.{name} gatehold_control 0 gatehold"]
    return "\n".join(lines) + "\n"


def initial_conditions(volts, hold_vctrl=False):
    """A start voltage on both filter nodes and on the inner nodes of their MIM capacitors, and switches that
    hold the large capacitor there, and vctrl too when asked, until the pump is enabled.

    Without the switch the large capacitor lost about 25 mV while the supplies ramped and the preset driver
    pulled vctrl low (tt), so the loop closed about 3000 ppm slow. C2's own node lies 55 mOhm inside the MIM
    model from vctrl, so the vctrl switch holds it too."""
    volts = float(volts)
    nodes = ("vctrl", "xip.xfilter.c1_top", "xip.xfilter.xc1.1", "xip.xfilter.xc2.1")
    held = ["xip.xfilter.c1_top", "vctrl"] if hold_vctrl else ["xip.xfilter.c1_top"]
    return "\n".join([
        ".ic " + " ".join(f"v({node})={volts}" for node in nodes),
        f"vc1hold c1hold_source 0 {volts}",
        "ec1hold c1hold_control 0 vdd_lv cp_en 1",
        *(f"s{name}hold c1hold_source {node} c1hold_control 0 c1hold" for name, node in zip(("c1", "vctrl"), held)),
        ".model c1hold sw vt=0.6 vh=0.05 ron=100 roff=1e13",
    ]) + "\n"


def control(waves, vdd_lv, measures=(), preset=True, stop=None):
    """One run from power-up to stop (or the transient's end), with the reference, enable and preset sources moved to the logic's
    placement at the first look that finds it, then the waveforms and the CPU time."""
    script = ROOT / "benches/loop_placement.py"
    edge = f"{SOURCE_EDGE:.4e}"
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {FIRST_LOOK:.4e}",
        "run",
        "let look = 0",
        f"while look < {LOOKS}",
        "  delete all",
        "  let now = time[length(time) - 1]",
        f"  shell {sys.executable} {script} --log loop.log --now $&now --look {LOOK_EVERY:.4e}",
        "  load placement.raw",
        "  set state = $&place_state",
        "  set reference = $&place_reference",
        "  set enable = $&place_enable",
        "  set next = $&place_next",
        "  setplot tran1",
        "  let state = $state",
        "  if state eq 1",
        f"    let enable_end = $enable + {edge}",
        f"    alter @vref[pulse] = [ 0 {vdd_lv} $reference {edge} {edge} 3.92e-09 8e-09 ]",
        f"    alter @venable[pwl] = [ 0 0 $enable 0 $&enable_end {vdd_lv} ]",
        *([f"    alter @vpreset1[pwl] = [ 0 0 3.5e-10 0 4.3e-10 {vdd_lv} $enable {vdd_lv} $&enable_end 0 ]"] if preset else []),
        "    break",
        "  end",
        "  if state eq 2",
        "    break",
        "  end",
        "  stop when time > $next",
        "  resume",
        "  let look = look + 1",
        "end",
        "if state ne 1",
        "  quit",
        "end",
        "delete all",
        "setplot tran1",
        *([f"stop when time > {stop:.6e}"] if stop is not None else []),
        "resume",
        *measures,
        f"wrdata waves.txt {' '.join(f'v({name})' for name in waves)}",
        "rusage everything",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def with_control(deck, block):
    """The deck with its CONTROL line replaced by the control block."""
    text, count = re.subn(r"(?m)^CONTROL$", lambda _: block.rstrip("\n"), deck)
    if count != 1:
        raise SystemExit("loop: a loop deck must hold exactly one CONTROL line")
    return text


def settle_top():
    """The analog top without its ring, phase buffers and divider, for the settling run. The tuning input
    stays, with its own diode loads, so that vctrl and the bias see it."""
    text = (ROOT / "spice/nundax_analog.spice").read_text().replace("\n+", " ")
    kept = [line for line in text.split("\n") if re.match(r"x(bias|pfd|cp|filter) ", line)]
    if len(kept) != 4:
        raise SystemExit("loop: the analog top no longer holds one bias, pfd, cp and filter each")
    return "\n".join([
        ".subckt nundax_settle vdda vdd_lv vss ref_in pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en preset0 preset1",
        "+ vctrl vctrl_low vctrl_high div_out",
        *kept,
        "xvtoi vdda vss ib_vtoi vctrl vb_in vb_cc vtoi",
        ".ends nundax_settle",
    ]) + "\n"


def oscillator_model(presets, ratio):
    """The behavioural ring's tuning line: the presets' lock point and slope at this corner."""
    volts, slope = float(presets["vctrl"]), float(presets["kvco"])
    centre = ratio * REFERENCE_HZ
    controls = (volts - LINE_SPAN, volts + LINE_SPAN)
    frequencies = (centre - slope * LINE_SPAN, centre + slope * LINE_SPAN)
    return (f"* the lock band's tuning line from tests/cases/loop_presets.toml: {centre * 1e-9:.4f} GHz at {volts} V, "
            f"{slope * 1e-6:.1f} MHz/V\n"
            f".model oscillator d_osc(cntl_array=[{controls[0]:.5f} {controls[1]:.5f}] "
            f"freq_array=[{frequencies[0]:.6e} {frequencies[1]:.6e}] duty_cycle=0.5 init_phase=0 "
            f"rise_delay=1e-12 fall_delay=1e-12)\n")


def compile_logic(folder, phase_error):
    """The loop bench logic for co-simulation, printing its reference this far ahead of the divided edge."""
    command = ["iverilog", "-g2012", "-s", "nundax_loop_cosim", f"-Pnundax_loop_cosim.PHASE_ERROR_NS={phase_error * 1e9:.6f}",
               "-Pnundax_loop_cosim.DRIVE_REFERENCE=0", f'-Pnundax_loop_cosim.RECORD="{LOGIC_RECORD}"',
               "-o", str(folder / "logic.vvp"), *(str(ROOT / name) for name in LOGIC_SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"loop: iverilog failed for {folder.name}: {done.stderr.strip()[:300]}")


def divider_states():
    """State table of the settling run's divider for XSPICE's d_state, on the program bits p3 to p0.

    The state counts the ring edges left to the next divided edge. At that edge the divider loads the modulus
    less one from the program bits, which the modulator wrote one divided edge earlier, and its output rises.
    It falls for the last LOW_CYCLES ring cycles of each division, as the divider's output converter holds it.
    """
    combinations = [f"{word:04b}" for word in range(16)]
    lines = ["* state, output, p3 p2 p1 p0 -> next state"]
    for state in range(16 + 15):
        level = "1s" if state >= LOW_CYCLES else "0s"
        targets = [15 + int(word, 2) if state == 0 else state - 1 for word in combinations]
        lines.append(f"{state} {level} {' '.join(combinations[0])} -> {targets[0]}")
        lines += [f"  {' '.join(word)} -> {target}" for word, target in zip(combinations[1:], targets[1:])]
    return "\n".join(lines) + "\n"


def placement(folder):
    """The reference edge and the enable edge that the run's control block placed, from its last look."""
    path = folder / "placement.raw"
    if not path.exists():
        raise lm.MeasurementError(f"the run in {folder.name} never looked for the logic's placement")
    values = loop_placement.read_raw(path)
    state = int(values["place_state"])
    if state == loop_placement.TOO_LATE:
        raise lm.MeasurementError(f"the logic in {folder.name} placed the reference at "
                                  f"{values['place_reference'] * 1e9:.3f} ns, too late for the look that found it")
    if state != loop_placement.PLACED:
        raise lm.MeasurementError(f"the logic in {folder.name} printed no placement of the reference by "
                                  f"{(FIRST_LOOK + LOOKS * LOOK_EVERY) * 1e9:.0f} ns")
    return values["place_reference"], values["place_enable"]


def check_outputs(folder, data, vdd_lv, label):
    """Count the program bits' edges that left the co-simulated logic against those that reached the analog
    side, and stop the bench on any difference."""
    times, words = lm.read_logic_outputs(folder / LOGIC_RECORD)
    if words and len(words[0]) != LOGIC_WIDTH:
        raise lm.MeasurementError(f"{LOGIC_RECORD} in {folder.name} holds {len(words[0])}-bit words, not {LOGIC_WIDTH}")
    faults = []
    counts = []
    for bit in range(4):
        sent = lm.logic_edges(times, words, bit)
        arrived = lm.level_edges(data["time"], data[f"p{bit}"], vdd_lv / 2, vdd_lv * 0.1)
        count = lm.count_edges(sent, arrived, latest=ARRIVAL_WITHIN, until=data["time"][-1] - ARRIVAL_WITHIN)
        counts.append(f"p{bit} {count.sent - len(count.missing)} of {count.sent}")
        if count.missing:
            faults.append(f"p{bit} sent {count.sent} edges and {count.sent - len(count.missing)} of them arrived; "
                          f"the one sent at {count.missing[0] * 1e9:.3f} ns never reached the analog side")
        if count.unexpected:
            faults.append(f"p{bit} changed at {count.unexpected[0] * 1e9:.3f} ns on the analog side with no edge "
                          "from the logic")
    print(f"{label}: program bit edges of the co-simulated logic that arrived: {', '.join(counts)}", flush=True)
    if faults:
        raise lm.MeasurementError(f"the {label} run lost edges of the co-simulated logic: " + "; ".join(faults))


def lock_voltage(run, cycles=64):
    """Time means of vctrl and of the filter's large capacitor over the settling run's last reference cycles."""
    if run.reference.size < cycles + 1:
        raise lm.MeasurementError("the settling run is shorter than its settled end")
    start, stop = run.reference[-cycles - 1], run.reference[-1]
    return tuple(lm.time_mean(run.data["time"], run.data[name], start, stop) for name in ("vctrl", "xip.xfilter.c1_top"))


def simulate(folder, header, netlists, top, stop, step, vdd_lv, measures=(), deck="loop.sp", waves=WAVES, preset=True):
    """Write the deck, run ngspice on it and return the reference edge that its control block placed. Without
    the preset, vctrl is left to the start's own hold."""
    body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    levels = [path for path in sorted((ROOT / "spice").glob("*.spice")) if path.name != "nundax_analog.spice"]
    text = [body[0], f".include {header}", *(f".include {path}" for path in [*netlists, *levels]), top]
    if "_behavioural" in top:
        text.append(f".include {ROOT / 'benches/dev/behavioural.spice'}")
    text.append(with_control(body[1], control(waves, vdd_lv, measures, preset, stop)))
    (folder / "loop.sp").write_text("\n".join(text))
    shutil.copy(ROOT / "benches/loop_common.spice", folder / "loop_common.spice")
    (folder / "stimulus.spice").write_text(f".param reference_at={NEVER} enable_at={NEVER} "
                                           f"preset_high={vdd_lv if preset else 0}\n"
                                           f".tran {step:.4e} {stop + STOP_BEYOND:.6e} 0 {step:.4e} uic\n")
    for name in (LOGIC_RECORD, RING_EVENTS, "placement.raw", "placement.log"):
        (folder / name).unlink(missing_ok=True)
    log = folder / "loop.log"
    print(f"loop: running ngspice in {folder.name}, {stop * 1e6:.3f} us", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(slots.command(["ngspice", "-b", "loop.sp"], first=True),
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|failed!|assertion", line)]
    if done.returncode or bad:
        sys.stdout.write(f"loop: ngspice stopped in {folder.name}; see {log.name}\n")
        sys.stdout.write("".join(f"  | {line[:160]}\n" for line in bad[:5]))
        raise lm.MeasurementError(f"the run in {folder.name} stopped")
    reference, _ = placement(folder)
    print(f"loop: {folder.name}: reference placed at {reference * 1e9:.4f} ns", flush=True)
    return reference


def model_parameters(folder, header, netlists, corner, vdd, vdd_lv, presets, ratio):
    """Fit the block models at the corner, with the settling run's tuning line as the ring's only band, taken at
    the ring sweep's control voltages, and the detector's curve at the run's pump code."""
    import model_fit
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {path}\n" for path in netlists))
    volts, slope = float(presets["vctrl"]), float(presets["kvco"])
    points = [0.48 * vdd - ring_sweep.WINDOW, 0.48 * vdd, 0.48 * vdd + ring_sweep.WINDOW]
    line = [ratio * REFERENCE_HZ + slope * (point - volts) for point in points]
    path, _ = model_fit.fit(folder, header, netlist, corner, vdd, vdd_lv, ring=(points, {int(presets["band"]): line}),
                            detector_code=int(presets["pump"]))
    return path


def model_step(folder, header, netlists, corner, vdd, vdd_lv, presets, ratio):
    """Fit the block models and run the loop model through the settling run's step; returns the fitted
    parameter file."""
    path = model_parameters(folder, header, netlists, corner, vdd, vdd_lv, presets, ratio)
    settings = {"START_VOLTS": float(presets["vctrl"]), "STOP_NS": f"{(CLOSES_BY + SETTLE_CLOSED) * 1e9:.1f}"}
    print("loop: running the loop model on the settling run's step", flush=True)
    model_run(folder, "step", path, presets, settings)
    return path


def model_run(folder, name, path, presets, settings, probe_from=None):
    """One run of the loop model's step testbench, writing name_record.txt and name.log in folder, and with
    probe_from the ring's phase from then on in name_phase.txt."""
    settings = {"PARAMETER_FILE": f'"{path}"', "RECORD": f'"{folder / f"{name}_record.txt"}"',
                "BAND": int(presets["band"]), "PUMP": int(presets["pump"]), **settings}
    command = ["iverilog", "-g2012", "-s", "nundax_step_tb", "-o", str(folder / f"{name}.vvp"),
               *(f"-Pnundax_step_tb.{key}={value}" for key, value in settings.items())]
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    if probe_from is not None:
        (folder / "step_probe.sv").write_text(MODEL_PROBE)
        probe = {"FROM_NS": f"{probe_from * 1e9:.1f}", "STEP_NS": PROBE_NS, "RECORD": f'"{folder / f"{name}_phase.txt"}"'}
        command += ["-s", "nundax_step_probe", *(f"-Pnundax_step_probe.{key}={value}" for key, value in probe.items())]
        sources.append(str(folder / "step_probe.sv"))
    done = subprocess.run(command + sources, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"loop: iverilog failed on the model's {name} run: {done.stderr.strip()[:300]}")
    with open(folder / f"{name}.log", "w") as out:
        done = subprocess.run(slots.command(["vvp", "-n", str(folder / f"{name}.vvp")], first=True),
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise SystemExit(f"loop: the model's {name} run stopped (exit {done.returncode}); see model/{name}.log")


def model_starts(folder, path, presets, volts, offset, stop):
    """The loop model's runs of the transistor runs' starts: no preset, both filter nodes held at the settling
    run's control voltage until the pump is enabled, and the reference placed at the lock point and after it."""
    print("loop: running the loop model from the transistor runs' starts", flush=True)
    for name, shift in TRANSISTOR_RUNS.items():
        settings = {"START_VOLTS": f"{volts:.6f}", "PHASE_ERROR_NS": f"{(offset + shift) * 1e9:.6f}",
                    "STOP_NS": f"{stop * 1e9:.1f}", "PRESET_HOLD": 0}
        model_run(folder, name, path, presets, settings, FIRST_LOOK)


class ModelRun:
    """The corrected errors of one loop model run, measured as the transistor runs are. Any error that the
    model reports fails the run."""

    def __init__(self, folder, name, ratio, ring_hz):
        self.label = f"model {name}"
        log = (folder / f"{name}.log").read_text(errors="replace")
        self.model_errors = [line for line in log.splitlines() if "ERROR" in line or "FATAL" in line]
        for line in self.model_errors[:3]:
            print(f"{self.label}: {line}")
        if self.model_errors:
            raise lm.MeasurementError(f"the loop model's {name} run reported {len(self.model_errors)} errors; "
                                      f"see model/{name}.log")
        self.reference, divided, words = lm.read_step_record(folder / f"{name}_record.txt")
        times, errors, indices = lm.pair_edges(self.reference, divided)
        keep = indices < words.size
        self.times, self.errors, self.indices = times[keep], errors[keep], indices[keep]
        self.lag, _ = lm.best_lag(self.errors, self.indices, words, ratio, 1 / ring_hz)
        self.corrected = lm.corrected_errors(self.errors, self.indices, words, ratio, 1 / ring_hz, self.lag)
        numpy.savetxt(folder / f"{name}_errors.txt", numpy.column_stack((self.times, self.errors, self.corrected)),
                      header="time error corrected")
        print(f"{self.label}: {self.times.size} reference cycles, initial error {self.errors[0] * 1e12:.1f} ps, "
              f"modulator lag {self.lag}", flush=True)
        self.phase_path = folder / f"{name}_phase.txt"
        self.filter = lm.read_step_filter(folder / f"{name}_record.txt") if name in TRANSISTOR_RUNS else None

    def ring_edges(self):
        """The model's ring edges, where its sampled phase passes a whole cycle."""
        try:
            samples = numpy.loadtxt(self.phase_path, ndmin=2)
        except (OSError, ValueError) as error:
            raise lm.MeasurementError(f"cannot read the model's ring phase: {error}") from None
        if samples.shape[0] < 100 or samples.shape[1] != 2 or numpy.any(numpy.diff(samples[:, 1]) <= 0):
            raise lm.MeasurementError(f"{self.phase_path.name} holds no rising ring phase")
        times, phase = samples[:, 0] * 1e-9, samples[:, 1]
        return numpy.interp(numpy.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1), phase, times)

    def start_gap_mv(self):
        """vctrl less the large capacitor at the first reference edge, in millivolts."""
        times, c1, vctrl = self.filter
        return (vctrl[0] - c1[0]) * 1e3

    def correction(self, cycles=CLOSED_CYCLES):
        """Summed detector error over the first reference cycles, which the pump turns into up-minus-down pulse
        width, in picoseconds, and the move of the large capacitor over them in millivolts."""
        if self.errors.size < cycles or self.filter[0].size < cycles + 1:
            raise lm.MeasurementError(f"the {self.label} run holds fewer than {cycles} reference cycles")
        if abs(self.times[0] - self.filter[0][0]) > 1e-12:
            raise lm.MeasurementError(f"the {self.label} run's first reference edge has no paired divided edge")
        return self.errors[:cycles].sum() * 1e12, (self.filter[1][cycles] - self.filter[1][0]) * 1e3


def ring_step(ring_hz, largest=LARGEST_STEP):
    """At least 50 steps a ring cycle."""
    return min(largest, 1 / (ring_hz * 50))


def edges(data, vdd_lv, folder):
    if (folder / RING_EVENTS).exists():
        reference = lm.rising_edges(data["time"], data["ref_in"], vdd_lv / 2, vdd_lv * 0.1)
        divided = lm.rising_edges(data["time"], data["div_out"], vdd_lv / 2, vdd_lv * 0.1)
        return lm.read_event_rises(folder / RING_EVENTS), reference, divided
    return lm.loop_edges(data, vdd_lv)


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
    simulate(folder, header, netlists, top, stop, ring_step(ring_hz), vdd_lv, measures)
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
    check_outputs(folder, data, vdd_lv, "power")
    ring = lm.rising_edges(data["time"], data["ph_p0"] - data["ph_n0"], 0.0, 0.05)
    ring = ring[ring > stop - POWER_WINDOW]
    if ring.size < 3:
        print("loop: the ring did not run in the power window")
        return 1
    print(f"ring_ghz = {(ring.size - 1) / (ring[-1] - ring[0]) * 1e-9:.4f}")
    print(f"total_mw = {total:.3f}")
    return 0


def pulse_pairs(data, reference, vdd, count=PULSE_PAIRS):
    """Up and down pulse widths around each of the first reference edges, in picoseconds (0 where none)."""
    time = data["time"]
    widths = []
    for name in ("xip.up", "xip.dn"):
        rises = lm.rising_edges(time, data[name], vdd / 2, vdd * 0.1)
        falls = lm.rising_edges(time, -data[name], -vdd / 2, vdd * 0.1)
        found = []
        for edge in reference[:count]:
            near = rises[numpy.abs(rises - edge) < 4e-9]
            after = falls[falls > near[0]] if near.size else numpy.array([])
            found.append((after[0] - near[0]) * 1e12 if after.size else 0.0)
        widths.append(found)
    return list(zip(*widths))


class Run:
    """The edges, words and corrected errors of one closed-loop run's waveforms."""

    def __init__(self, folder, waves, ratio, vdd, vdd_lv, ring_hz, label):
        self.folder, self.label = folder, label
        log = (folder / "loop.log").read_text(errors="replace") if (folder / "loop.log").exists() else ""
        for line in re.findall(r"(?m)^loop_cosim: (?!\d+ ns$|cycle \d+,).*$", log):
            print(f"{label}: {line}")
        self.data = lm.read_wrdata(folder / "waves.txt", waves)
        check_outputs(folder, self.data, vdd_lv, label)
        self.ring, self.reference, self.divided = edges(self.data, vdd_lv, folder)
        if self.reference.size < 2:
            raise lm.MeasurementError(f"the {label} run has no reference")
        for cycle, (up, down) in enumerate(pulse_pairs(self.data, self.reference, vdd)):
            print(f"{label}: reference cycle {cycle}, up {up:.0f} ps, down {down:.0f} ps")
        self.moduli = moduli_at(self.data, self.divided, vdd_lv)
        times, errors, indices = lm.pair_edges(self.reference, self.divided)
        keep = indices < self.moduli.size
        self.times, self.errors, self.indices = times[keep], errors[keep], indices[keep]
        self.lag, _ = lm.best_lag(self.errors, self.indices, self.moduli, ratio, 1 / ring_hz)
        self.corrected = lm.corrected_errors(self.errors, self.indices, self.moduli, ratio, 1 / ring_hz, self.lag)
        numpy.savetxt(folder / "errors.txt", numpy.column_stack((self.times, self.errors, self.corrected)),
                      header="time error corrected")
        # every division after the modulator's release counts its word
        released = self.release_time(log)
        self.wrong, self.checked = lm.division_count_errors(self.ring, self.divided, self.moduli, 1, released)
        print(f"{label}: {self.checked} divisions from the modulator's release, {self.wrong} with a count other than their word")
        print(f"{label}: {self.times.size} reference cycles, initial error {self.errors[0] * 1e12:.1f} ps, "
              f"modulator lag {self.lag}, mean modulus {self.moduli.mean():.4f} against {ratio:.4f}")
        enables = lm.rising_edges(self.data["time"], self.data["cp_en"], vdd_lv / 2, vdd_lv * 0.1)
        if enables.size != 1:
            raise lm.MeasurementError(f"the {label} run's pump enable rose {enables.size} times")
        self.enable = float(enables[0])
        gap = self.data["vctrl"] - self.data["xip.xfilter.c1_top"]
        self.start_gap_mv = float(lm.sample(self.data["time"], gap, self.reference[:1])[0]) * 1e3
        self.end_gap_mv = float(lm.sample(self.data["time"], gap, self.reference[-65:-1]).mean()) * 1e3

    @staticmethod
    def release_time(log):
        match = re.search(r"(?m)^loop_cosim: modulator released at (\S+) ns", log)
        if not match:
            raise lm.MeasurementError("the log does not say when the modulator was released")
        return float(match[1]) * 1e-9 + 1e-9


def print_whole(run, ring_hz, cpu):
    """Lock figures of the whole transistor run."""
    figures = lm.lock_figures(run.times, run.corrected, run.ring, ring_hz)
    print(f"cycles = {run.times.size}")
    print(f"initial_error_ps = {run.errors[0] * 1e12:.1f}")
    print(f"modulator_lag = {run.lag}")
    print(f"mean_modulus = {run.moduli.mean():.4f}")
    print(f"count_errors = {run.wrong}")
    print(f"locked = {int(figures.locked and run.wrong == 0)}")
    settle_line(figures, run)
    print(f"freq_error_ppm = {figures.freq_error_ppm:.2f}")
    print(f"phase_offset_ps = {figures.phase_offset_ps:.2f}")
    print(f"window_move_ps = {figures.window_move_ps:.2f}")
    print(f"dj_pp_ps = {figures.dj_pp_ps:.2f}")
    print(f"vctrl_final = {run.data['vctrl'][-1]:.4f}")
    print(f"cpu_minutes = {cpu:.2f}")
    return 0


def settle_line(figures, run):
    if math.isnan(figures.settle_us):
        print("loop: the lock test never held to the end, so settle_us is not printed")
    else:
        print(f"settle_us = {(figures.settle_us * 1e-6 - run.times[0]) * 1e6:.4f}")


def correction(run, vdd, cycles=CLOSED_CYCLES):
    """The transistor run's correction over its first reference cycles: the summed up-minus-down pulse width
    and the move of the filter's large capacitor from the first reference edge, each signed so that positive
    pushes the ring up."""
    if run.reference.size < cycles + 1:
        raise lm.MeasurementError(f"the {run.label} run holds fewer than {cycles} reference cycles")
    pairs = pulse_pairs(run.data, run.reference, vdd, cycles)
    net_ps = sum(up - down for up, down in pairs)
    at = run.reference[[0, cycles]]
    c1 = lm.sample(run.data["time"], run.data["xip.xfilter.c1_top"], at)
    return net_ps, (c1[1] - c1[0]) * 1e3


def ratio_of(measured, modelled):
    return measured / modelled if modelled != 0 else math.nan


def print_two_run(settle, transistors, step_model, models, ring_hz, vdd, cpu):
    """Figures of the two-run form, each naming its run."""
    figures = lm.lock_figures(settle.times, settle.corrected, settle.ring, ring_hz)
    step = settle.corrected[0] - figures.phase_offset_ps * 1e-12
    gap = lm.step_error(settle.corrected, step_model.corrected, step, STEP_BLOCK)
    moves = {name: correction(run, vdd) for name, run in transistors.items()}
    model_moves = {name: run.correction() for name, run in models.items()}

    # a divided edge later than the lock point needs the ring faster: more up than down, and C1 up
    net_ps = moves["late"][0] - moves["lock"][0]
    move_mv = moves["late"][1] - moves["lock"][1]
    model_net_ps = model_moves["late"][0] - model_moves["lock"][0]
    model_move_mv = model_moves["late"][1] - model_moves["lock"][1]
    sign_ok = int(net_ps > 0 and move_mv > 0)
    ratios = (ratio_of(net_ps, model_net_ps), ratio_of(move_mv, model_move_mv))
    agrees = int(all(abs(ratio - 1) <= CORRECTION_LIMIT for ratio in ratios))
    counts_ok = int(settle.wrong == 0 and all(run.wrong == 0 and run.checked >= CLOSED_CYCLES for run in transistors.values()))

    # the lock run's ring and jitter over its settled cycles, and the model's over the same cycles of its own
    lock, model_lock = transistors["lock"], models["lock"]
    ring = lm.ring_lock(lock.ring, lock.reference, ring_hz, START_CYCLES, SETTLED_CYCLES, RING_LIMIT_PCT)
    jitter = lm.settled_jitter(lock.ring, lock.reference, START_CYCLES, SETTLED_CYCLES) * 1e12
    model_jitter = lm.settled_jitter(model_lock.ring_edges(), model_lock.reference, MODEL_START_CYCLES, SETTLED_CYCLES) * 1e12
    held = lm.ring_frequency(lock.ring, FIRST_LOOK, lock.enable) / ring_hz - 1
    locked = int(figures.locked and counts_ok and sign_ok and agrees and ring.locked)

    print("loop: two-run form. The settling run has a behavioural ring and divider fitted at this corner. The")
    print(f"loop: transistor runs hold every block as transistors for {CLOSED_CYCLES} reference cycles from its lock")
    print("loop: point, one there (lock) and one 0.3 ns late (late), with the preset off.")
    print(f"settle_cycles = {settle.times.size}")
    print(f"settle_initial_error_ps = {settle.errors[0] * 1e12:.1f}")
    print(f"settle_locked = {figures.locked}")
    settle_line(figures, settle)
    print(f"freq_error_ppm = {figures.freq_error_ppm:.2f}")
    print(f"phase_offset_ps = {figures.phase_offset_ps:.2f}")
    print(f"window_move_ps = {figures.window_move_ps:.2f}")
    print(f"settle_count_errors = {settle.wrong}")
    print("loop: step_error_pct compares the settling run with the loop model's run of the same step, in means over")
    print("loop: blocks of eight reference cycles, as a share of the initial error from the settling run's lock point")
    print(f"step_initial_error_ps = {step * 1e12:.1f}")
    print(f"model_initial_error_ps = {step_model.errors[0] * 1e12:.1f}")
    print(f"model_phase_offset_ps = {step_model.corrected[-64:].mean() * 1e12:.2f}")
    print(f"step_error_pct = {gap:.2f}")

    # transistor runs
    for name, run in transistors.items():
        print(f"{name}_initial_error_ps = {run.errors[0] * 1e12:.1f}")
        print(f"{name}_start_gap_mv = {run.start_gap_mv:.3f}")
        print(f"{name}_divisions = {run.checked}")
        print(f"{name}_net_pulse_ps = {moves[name][0]:.1f}")
        print(f"{name}_c1_move_mv = {moves[name][1]:.3f}")
    print(f"model_lock_start_gap_mv = {model_lock.start_gap_mv():.3f}")
    print(f"loop: vctrl less C1 at a reference edge is {settle.end_gap_mv:.3f} mV in the settling run's last 64 "
          "cycles, where the down pulse has begun")
    print(f"count_errors = {sum(run.wrong for run in transistors.values())}")
    print(f"loop: late less lock over {CLOSED_CYCLES} reference cycles from the first edge, transistors beside the "
          "loop model's runs from the same start")
    print(f"correction_net_pulse_ps = {net_ps:.1f}")
    print(f"model_correction_net_pulse_ps = {model_net_ps:.1f}")
    print(f"correction_pulse_ratio = {ratios[0]:.4f}")
    print(f"correction_c1_mv = {move_mv:.3f}")
    print(f"model_correction_c1_mv = {model_move_mv:.3f}")
    print(f"correction_c1_ratio = {ratios[1]:.4f}")
    print(f"correction_sign_ok = {sign_ok}")
    print(f"correction_agrees = {agrees}")
    print(f"mean_modulus = {lock.moduli.mean():.4f}")

    # settled cycles of the lock run
    print(f"ring_held_ppm = {held * 1e6:.1f}")
    print(f"loop: ring_held_ppm is the lock run's ring with vctrl held at the start voltage, from "
          f"{FIRST_LOOK * 1e9:.0f} ns to the pump's enable")
    print(f"loop: the lock run's settled cycles are reference cycles {START_CYCLES} to {CLOSED_CYCLES} after the "
          "pump is enabled")
    for cycle, hertz in enumerate(lm.cycle_frequencies(lock.ring, lock.reference[:CLOSED_CYCLES + 1])):
        print(f"lock: reference cycle {cycle}, ring {(hertz / ring_hz - 1) * 1e6:+.0f} ppm from N x 125 MHz")
    print(f"ring_error_pct = {ring.worst_pct:.4f}")
    print(f"ring_mean_error_pct = {ring.mean_pct:.4f}")
    print(f"ring_locked = {ring.locked}")
    print(f"dj_pp_ps = {jitter:.2f}")
    print(f"model_dj_pp_ps = {model_jitter:.2f}")
    print(f"loop: dj_pp_ps {jitter:.2f} ps is the lock run's ring over its {SETTLED_CYCLES} settled cycles on "
          f"transistors, beside model_dj_pp_ps {model_jitter:.2f} ps, the loop model's ring over cycles "
          f"{MODEL_START_CYCLES} to {MODEL_START_CYCLES + SETTLED_CYCLES} of its run from the same start")
    print(f"locked = {locked}")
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
    whole = options.whole or options.power
    runs = {"whole": folder} if whole else {"settle": folder / "settle", **{name: folder / name for name in TRANSISTOR_RUNS}}
    if options.measure:
        return measure(runs, ratio, vdd, vdd_lv, ring_hz, 0.0)

    # prepare the run folders
    header = pathlib.Path(options.header).resolve()
    netlists = [pathlib.Path(path).resolve() for path in options.netlist]
    cosim = ROOT / table["cosim"]
    if not cosim.exists():
        raise SystemExit(f"loop: {cosim.relative_to(ROOT)} is missing; run make cosim")
    for run in runs.values():
        run.mkdir(parents=True, exist_ok=True)
        (run / "logic.vvp").unlink(missing_ok=True)
        (run / "kit_cells.spice").write_text(standard_cells(KIT_CELLS))
        (run / "codes.spice").write_text(code_ties(presets))
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    hold = gate_line_hold(gate_lines(folder / "gate_lines", header, netlists, vdd, vdd_lv, presets))
    top = analog_top(options.behavioural) + hold
    step = ring_step(ring_hz, options.largest_step)
    if whole:
        shutil.copy(cosim, folder / "logic.vvp")
        top += initial_conditions(presets["vctrl"])
        if options.power:
            return power(folder, header, netlists, top, ring_hz, vdd, vdd_lv)

        # one run: power-up, kick, placed reference, closed loop
        simulate(folder, header, netlists, top, CLOSES_BY + options.closed, step, vdd_lv)
        return measure(runs, ratio, vdd, vdd_lv, ring_hz, cpu_since(started))

    # settling run, from the presets with the placed phase error
    settle_deck = settle_top() + hold + initial_conditions(presets["vctrl"])
    shutil.copy(cosim, runs["settle"] / "logic.vvp")
    (runs["settle"] / "oscillator.spice").write_text(oscillator_model(presets, ratio))
    (runs["settle"] / "divider.states").write_text(divider_states())
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        model_job = pool.submit(model_step, folder / "model", header, netlists, corner, vdd, vdd_lv, presets, ratio)
        simulate(runs["settle"], header, netlists, settle_deck, CLOSES_BY + SETTLE_CLOSED, SETTLE_STEP, vdd_lv,
                 [f"eprint ring_clk > {RING_EVENTS}"], "settle.sp", SETTLE_WAVES)
        parameters = model_job.result()
    settle = Run(runs["settle"], SETTLE_WAVES, ratio, vdd, vdd_lv, ring_hz, "settle")
    figures = lm.lock_figures(settle.times, settle.corrected, settle.ring, ring_hz)
    volts, c1_volts = lock_voltage(settle)
    print(f"loop: settling run's lock point {figures.phase_offset_ps:.1f} ps, vctrl {volts:.5f} V and C1 "
          f"{c1_volts:.5f} V over its last 64 cycles", flush=True)

    # model and transistor runs from that lock point, each placing its own reference
    stop = CLOSES_BY + (CLOSED_CYCLES + 1) / REFERENCE_HZ
    model_stop = CLOSES_BY + (MODEL_START_CYCLES + SETTLED_CYCLES + 1) / REFERENCE_HZ
    model_starts(folder / "model", parameters, presets, volts, figures.phase_offset_ps * 1e-12, model_stop)
    start = top + initial_conditions(volts, hold_vctrl=True)
    jobs = []
    for name, shift in TRANSISTOR_RUNS.items():
        compile_logic(runs[name], figures.phase_offset_ps * 1e-12 + shift + PLACEMENT_LAG)
        jobs.append((runs[name], header, netlists, start, stop, step, vdd_lv))
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        placed = list(pool.map(lambda job: simulate(*job, preset=False), jobs))
    if abs(placed[0] - placed[1] - STEP_ERROR) > 1e-12:
        raise lm.MeasurementError(f"the late run's reference lies {(placed[0] - placed[1]) * 1e12:.3f} ps from the "
                                  f"lock run's, not {STEP_ERROR * 1e12:.0f} ps")
    return measure(runs, ratio, vdd, vdd_lv, ring_hz, cpu_since(started))


def cpu_since(started):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60


def measure(runs, ratio, vdd, vdd_lv, ring_hz, cpu):
    """Lock figures of the runs' waveforms."""
    if "whole" in runs:
        return print_whole(Run(runs["whole"], WAVES, ratio, vdd, vdd_lv, ring_hz, "whole"), ring_hz, cpu)
    settle = Run(runs["settle"], SETTLE_WAVES, ratio, vdd, vdd_lv, ring_hz, "settle")
    transistors = {name: Run(runs[name], WAVES, ratio, vdd, vdd_lv, ring_hz, name) for name in TRANSISTOR_RUNS}
    folder = runs["settle"].parent / "model"
    step_model = ModelRun(folder, "step", ratio, ring_hz)
    models = {name: ModelRun(folder, name, ratio, ring_hz) for name in TRANSISTOR_RUNS}
    return print_two_run(settle, transistors, step_model, models, ring_hz, vdd, cpu)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasurementError as error:
        print(f"loop: no figures, {error}")
        sys.exit(1)
