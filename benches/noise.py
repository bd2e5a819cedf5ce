#!/usr/bin/env python3
"""Random jitter budget"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from nundax import noise, spur  # noqa: E402
from nundax.kit import standard_cells  # noqa: E402
from nundax.waveform import MeasurementError  # noqa: E402
import slots  # noqa: E402

PRESETS = ROOT / "tests/cases/loop_presets.toml"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_tiehi", "sg13g2_tielo")

REFERENCE_HZ = 125e6
REFERENCE_FLOOR_DBC = -140.0
MODULATOR_ORDER = 3
RING_NODES = 8
SWEEP = "dec 20 1k 20g"

# hand estimate of the ring's share in the design review (R8), a 15 mW CML ring at about -89 dBc/Hz at 1 MHz
RING_ESTIMATE_PS = (3.4, 3.9)
RING_ESTIMATE_DBC = -89.0

# kicks: 1 fC each (125 uA for 8 ps), one slot in five left empty to show the measurement floor
# Nine cycles a slot leave exactly the three settling and twice six fitted crossings that each shift
# needs, and the kicks' phases do not depend on it. The first 30 of 40 slots gave an rms 0.5% lower at tt.
SLOTS = 30
SLOT_CYCLES = 9
QUIET_EVERY = 5
KICK_A = 125e-6
KICK_FLAT = 6e-12
KICK_EDGE = 2e-12
FIRST_KICK = 6e-9
STEP = 1.75e-12
GOLDEN = (math.sqrt(5) - 1) / 2

# ring points that weigh vb_in, vb_cc and vbn by frequency: vctrl up 10 mV, 1% more into vtoi's reference
# and 50 uA pulled from vbn, each through a probe that only this bench adds
POINT_STOP = 12e-9
POINT_SETTLE = 4e-9
PROBE_VCTRL = 10e-3
PROBES = (("ring_vctrl", "", "vctrl up 10 mV"),
          ("ring_reference", "iprobe 0 ib_vtoi dc 0.5u", "0.5 uA more into ib_vtoi"),
          ("ring_buffers", "iprobe vbn 0 dc 50u", "50 uA out of vbn"))

# detector and divider runs
PFD_CYCLES = 3
PFD_START = 1e-9
DIVIDER_START = 1e-9
DIVIDER_PERIODS = 3.2

# The detector runs at the lock point, where the pump's offset source (5 units) nets out against the longer
# pulse. The first trial puts the divided clock 8 ns x 5 / (code + 1) ahead of the reference, a second one
# 200 ps away, and secant steps follow until a cycle nets less than 1 fC into vctrl, about 40 ps of pulse.
PFD_LEAD = 4e-9
OFFSET_UNITS = 5
OFFSET_PROBE = 200e-12
OFFSET_SPACING = 50e-12
OFFSET_TRIALS = 4
NULL_LIMIT = 1e-15

# The ring's frequency at the lock point comes from one run with the divider from power-up, as in the loop
# and presets decks, over whole output cycles after 160 ns. Started from the balanced point, the ring ran
# 0.61% slow (tt), because the operating point puts the floating bottom plates of the bank's switched-off
# MIMs at 0 V, while power-up leaves them near the taps' level, and the off bits then load the taps
# differently. The kick run therefore starts from this run's last state, with the divider's
# nodes left out, and the other ring decks draw the divider's mean vbn current through an ideal source.
LOAD_STOP = 240e-9
LOAD_FROM = 160e-9
LOAD_STEP = 5e-12
LOAD_KICK_AT = 45e-9
LOAD_TOLERANCE = 2e-3
DIVIDER_NODES = r"xdivider\.|xcdiv\.|vbn_divider$|div_out$|p[0-3]$"
RSHUNT = ".options rshunt=1e12\n"
PROGRAM = (0, 1, 1, 0)

PUMP_STATE_NAMES = {"on": "both switches on", "up": "the up switch alone on", "dn": "the dn switch alone on",
                    "off": "both switches off"}

# The detector and divider decks hold latched state with their clocks stopped, and at slow ngspice finds no
# operating point for them even from their settled node voltages. Their noise runs hold each of their nodes
# at the end of a settling run through 1 MH, which is 6 GOhm at 1 kHz, and a hold of more than 1 uA fails
# the bench. The bias needs most of the 400 ns to settle.
SETTLE_STOP = 400e-9
HOLD_HENRY = 1e6
HOLD_LIMIT_A = 1e-6

# Power up for 60 ns from 0 V, then settle with at most 1 ns a step, because nothing switches once the
# bias is up. The divider powers up at 20 ps a step, because its output converter's follower stopped the
# run with "Timestep too small" as the bias came up, at 42 ns with 1 ns steps (tt) and at 37 ns with 50 ps
# steps (fast).
POWER_UP_STOP = 60e-9
PFD_POWER_UP_STEP = 50e-12
DIVIDER_POWER_UP_STEP = 20e-12
SETTLE_STEP = 1e-9

# The stopped divider powers up with out1, out2 and clk3 low. The third cell's slave output then floats and
# leaks to about 0.67 V at fast, so out3 sits between the rails and the last cell oscillates at 160 MHz.
# One input cycle after power-up drives clk3 high and out3 to a rail, and the settling run starts 10 ns
# after it. The cycle runs at the edge run's 2 ps step, because at slow a 10 ps step fails in the output
# converter as soon as out1 toggles.
CYCLE_AT = 1e-9
CYCLE_STOP = 11e-9


HEAD = """.include {header}
.include {netlist}
"""
KIT = """.include kit_cells.spice
.include pump_code.spice
"""
SUPPLIES = """vdda vdda 0 {{vdd}}
vlv vdd_lv 0 {{vdd_lv}}
"""
LOGIC = "vlogic vdd_logic 0 {{vdd_lv}}\n"
BIAS = "xbias vdda 0 ib_cp ib_vtoi vbn bias\n"
BIAS_LOADS = "xnvtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1\n"
PUMP_CELL = """xcp vdda vdd_lv 0 ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6
+ cp_en preset0 preset1 vctrl vctrl_low vctrl_high cp
xtieen cp_en vdd_logic 0 sg13g2_tiehi
xtiepre0 preset0 vdd_logic 0 sg13g2_tielo
xtiepre1 preset1 vdd_logic 0 sg13g2_tielo
xlowbuf low_sync vctrl_low vdd_logic 0 sg13g2_buf_1
xhighbuf high_sync vctrl_high vdd_logic 0 sg13g2_buf_1
"""
RING_CONTROL = """vctrl vctrl_source 0 {vctrl:.6f}
rctrl vctrl_source vctrl 1k
"""
RING_START = """.ic v(tap_p0)=2.4
.options method=trap rshunt=1e12
"""

RING = "* supplies and bias\n" + SUPPLIES + BIAS + "rcp ib_cp 0 10k\n" + """
* band bits through 1 kOhm
{bands}

* tuning, ring, phase buffers and their loads
xvtoi vdda 0 ib_vtoi vctrl vb_in vb_cc vtoi
xring vdda vdd_lv 0 vb_in vb_cc band0 band1 band2 band3 band4 band5
+ tap_p0 tap_n0 tap_p1 tap_n1 tap_p2 tap_n2 tap_p3 tap_n3 ring
xbuf0 vdda 0 vbn tap_p0 tap_n0 ph_p0 ph_n0 phase_buffer
xbuf1 vdda 0 vbn tap_p1 tap_n1 ph_p1 ph_n1 phase_buffer
xbuf2 vdda 0 vbn tap_p2 tap_n2 ph_p2 ph_n2 phase_buffer
xbuf3 vdda 0 vbn tap_p3 tap_n3 ph_p3 ph_n3 phase_buffer
xbuf4 vdda 0 vbn tap_n0 tap_p0 ph_p4 ph_n4 phase_buffer
xbuf5 vdda 0 vbn tap_n1 tap_p1 ph_p5 ph_n5 phase_buffer
xbuf6 vdda 0 vbn tap_n2 tap_p2 ph_p6 ph_n6 phase_buffer
xbuf7 vdda 0 vbn tap_n3 tap_p3 ph_p7 ph_n7 phase_buffer
xbufdiv vdda 0 vbn tap_p0 tap_n0 div_p div_n phase_buffer
xdummy1 vdda 0 vbn tap_p1 tap_n1 dummy_p1 dummy_n1 phase_buffer
xdummy2 vdda 0 vbn tap_p2 tap_n2 dummy_p2 dummy_n2 phase_buffer
xdummy3 vdda 0 vbn tap_p3 tap_n3 dummy_p3 dummy_n3 phase_buffer
{loads}

* divider
{divider}
"""

# the divider's input by its wire load and its vbn current by a source
DIVIDER_STAND_IN = """xcdivp div_p 0 cparasitic C=15f
xcdivn div_n 0 cparasitic C=15f
idivider vbn 0 dc {current:.6e}"""

# the divider itself on the buffered tap, its vbn current read through 0 V, program bits tied for modulus 22
DIVIDER_LOAD = """vdivider_bn vbn vbn_divider 0
xdivider vdda vdd_lv 0 vbn_divider div_p div_n p0 p1 p2 p3 div_out divider
xcdiv div_out 0 cparasitic C=10f
{program}"""

RING_LOADED = "Ring with the divider on vbn from power-up\n" + HEAD + ".include {divider}\n{ring}\n" + RING_CONTROL + """
* one kick to start the ring
ikick tap_p0 0 pulse(0 2m {kick_at:g} 10p 10p 30p 1)
.options method=trap abstol=1e-10 vntol=1e-5
.options klu reltol=3e-3
"""

RING_FREE = "Ring at the lock point, operating point and free-running frequency\n" + HEAD + "{ring}\n" + RING_CONTROL + \
    "{probe}\n" + RING_START

RING_KICKS = "Ring impulse sensitivity from charge kicks into tap_p0\n" + HEAD + "{ring}\n" + RING_CONTROL + """
* kicks into tap_p0 at spread phases
ikick 0 tap_p0 pwl({kicks})

* start from the state at the end of the run with the divider
.include ring_settled.txt
.options method=trap
"""

# Every tap is held at the balanced point, so the loop of the ring is open and the noise current into
# tap_p0 is read through a current-controlled source of 1 Ohm.
RING_NOISE = "Noise at the ring's nodes and of vtoi at the balanced point\n" + HEAD + """{ring}
vctrl vctrl 0 dc {vctrl:.6f} ac 1
{holds}
vsense tap_p0 hold_p0 0
hsense sense 0 vsense 1

* ring frequency from its three bias voltages, weighted by the sensitivities measured at the lock point
eweight_in weight_in 0 vb_in 0 {weight_in:.6e}
eweight_cc weight_cc weight_in vb_cc 0 {weight_cc:.6e}
eweight_bn frequency weight_cc vbn 0 {weight_bn:.6e}
"""

PUMP = "Pump noise at one state of its switches\n" + HEAD + KIT + SUPPLIES + LOGIC + BIAS + BIAS_LOADS + """
* switch gates at the detector's levels through 1 kOhm
vup up_source 0 {up}
vupb upb_source 0 {upb}
vdn dn_source 0 {dn}
vdnb dnb_source 0 {dnb}
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k

""" + PUMP_CELL + """
* vctrl held at the lock point, its current read through 1 Ohm
vhold hold 0 dc {vctrl:.6f} ac 1
vsense vctrl hold 0
hsense sense 0 vsense 1
"""

# The pump is open for noise, so the filter's node needs a DC path: 1 TOhm to the lock point adds
# 0.13 fA/rtHz, which the device split leaves out.
FILTER = "Loop filter noise at vctrl with the pump open\n" + HEAD + """xfilter vctrl 0 filter
vhold hold 0 dc {vctrl:.6f} ac 1
rhold hold vctrl 1e12
"""

PFD = "Detector edges and noise, reference and divided clock alike\n" + HEAD + KIT + SUPPLIES + LOGIC + BIAS + \
    BIAS_LOADS + """
* clocks through 50 Ohm and a kit buffer each
vrefsource refsource 0 {clock}
rref refsource refin 50
xrefbuf ref_in refin vdd_logic 0 sg13g2_buf_1
vdivsource divsource 0 {clock_div}
rdiv divsource divin 50
xdivbuf div_in divin vdd_logic 0 sg13g2_buf_1

* detector into the pump, vctrl held at the lock point
xpfd vdda vdd_lv 0 ref_in div_in cp_en up upb dn dnb pfd
""" + PUMP_CELL + "vhold vctrl 0 {vctrl:.6f}\n"

DIVIDER = "Divider output edges and noise\n" + HEAD + ".include {divider}\n" + SUPPLIES + BIAS + """rcp ib_cp 0 10k
rvtoi ib_vtoi 0 10k

* ring tap stand-in at CML levels through a stage's load, into the div_in buffer
vtap_p tap_source_p vdda {tap_p}
vtap_n tap_source_n vdda {tap_n}
rtap_p tap_source_p tap_p 240
rtap_n tap_source_n tap_n 240
xtap_wire_p tap_p 0 cparasitic C=10f
xtap_wire_n tap_n 0 cparasitic C=10f
xdiv_in vdda 0 vbn tap_p tap_n clk_p clk_n phase_buffer

* program bits for modulus 22 through 200 Ohm
{program}
xdivider vdda vdd_lv 0 vbn clk_p clk_n p0 p1 p2 p3 div_out divider
xcdiv div_out 0 cparasitic C=10f
"""


def settings():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"noise: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def presets(corner):
    """Band, pump code, lock-point vctrl, K_vco and N of one corner."""
    try:
        table = tomllib.loads(PRESETS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read the loop presets: {error}") from None
    entry = table.get(corner)
    if not isinstance(entry, dict) or not all(key in entry for key in ("band", "pump", "vctrl", "kvco")):
        raise MeasurementError(f"the loop presets give no band, pump, vctrl and kvco for corner {corner}")
    if not 0 <= entry["band"] < 64:
        raise MeasurementError(f"band {entry['band']} of corner {corner} is not 0 to 63")
    return entry["band"], entry["pump"], float(entry["vctrl"]), float(entry["kvco"]), float(table["ratio"])


def control(*commands):
    """Control block on one thread, and the end of the deck."""
    # twelve digits in wrdata, so that equal times in a trace are equal steps
    return "\n".join((".control", "set num_threads=1", "set numdgt=12", *commands, ".endc", ".end", ""))


def run(folder, name):
    with open(folder / f"{name}.log", "w") as out:
        return subprocess.run(slots.command(["ngspice", "-b", f"{name}.sp"]),
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})


def ngspice(folder, name, text):
    """Run one deck in folder, with 1 TOhm from every node, and raise when it fails."""
    # The cold corners leave nodes between off switches floating, where ngspice finds no operating point and
    # spent minutes on each deck before the run again with rshunt; its noise is far below any device's.
    title, body = text.split("\n", 1)
    (folder / f"{name}.sp").write_text(f"{title}\n{RSHUNT}{body}")
    done = run(folder, name)
    log = folder / f"{name}.log"
    faults = noise.log_faults(log.read_text(errors="replace").splitlines())
    if done.returncode or faults:
        detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
        raise MeasurementError(f"ngspice stopped on {name} (exit {done.returncode}), see {log.name}{detail}")


def power_up(folder, name, body, step):
    """File of the node voltages after a run from 0 V with ramped supplies and every input at its DC level."""
    ngspice(folder, f"{name}_power", noise.ramped(body) + control(
        f"tran {step:g} {POWER_UP_STOP:g} 0 {step:g} uic", f"wrnodev {name}_powered.txt"))
    if not (folder / f"{name}_powered.txt").exists():
        raise MeasurementError(f"{name}_powered.txt was not written")
    return f"{name}_powered.txt"


def settle(folder, name, body, start):
    """Node voltages at the end of a run from the node voltages in the file start, every input at DC."""
    ngspice(folder, f"{name}_settle", body + f".include {start}\n" + control(
        f"tran {SETTLE_STEP:g} {SETTLE_STOP:g} 0 {SETTLE_STEP:g}", f"wrnodev {name}_state.txt"))
    path = folder / f"{name}_state.txt"
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    return noise.read_state(path.read_text())


def held(folder, name, body, state, prefix,
         origin=f"a {POWER_UP_STOP * 1e9:g} ns power-up and {SETTLE_STOP * 1e9:g} ns of settling"):
    """The body with every node under prefix held at its settled voltage, and the names of the holds."""
    lines, names = noise.hold_lines(state, prefix, HOLD_HENRY)
    print(f"noise: {name} held at DC on {len(names)} nodes of {prefix.rstrip('.')} from {origin}", flush=True)
    return body + f"\n* {prefix.rstrip('.')} held at its settled state, open across the sweep\n" + "\n".join(lines) + "\n", names


def noise_runs(folder, name, body, analyses, holds=()):
    """Operating point with source stepping, then each noise analysis from it as a nodeset.

    The noise analysis's own operating point gives up where op needs source stepping, so the first run
    writes the solution and the second starts from it. analyses maps a raw file to (output, source). Where
    holds names inductors that hold nodes at DC, their currents must stay below HOLD_LIMIT_A, so that the
    held state is the circuit's own.
    """
    report = [f'echo "{hold} $&i({hold})" >> {name}_holds.txt' for hold in holds]
    (folder / f"{name}_holds.txt").unlink(missing_ok=True)
    ngspice(folder, f"{name}_op", body + control("op", f"wrnodev {name}_nodes.txt", *report))
    if holds:
        path = folder / f"{name}_holds.txt"
        currents = noise.read_holds(path.read_text() if path.exists() else "", holds)
        worst = max(currents, key=lambda hold: abs(currents[hold]))
        node = re.search(rf"(?m)^{worst} \S+ (\S+)", body)[1]
        print(f"noise: the largest hold in {name} carries {abs(currents[worst]) * 1e9:.1f} nA at {node}", flush=True)
        if abs(currents[worst]) > HOLD_LIMIT_A:
            raise MeasurementError(f"the hold at {node} carries {currents[worst] * 1e6:.2f} uA, so {name} is not "
                                   f"at its own operating point")
    nodes = (folder / f"{name}_nodes.txt").read_text()
    (folder / f"{name}_nodeset.spice").write_text(re.sub(r"(?m)^\.ic\b", ".nodeset", nodes))
    lines = ["set filetype=ascii"]
    for number, (raw, (output, source)) in enumerate(analyses.items()):
        lines += [f"noise {output} {source} {SWEEP} 1", f"write {raw} noise{2 * number + 1}.all"]
    ngspice(folder, f"{name}_noise", body + f".include {name}_nodeset.spice\n" + control(*lines))
    return {raw: noise.read_noise(folder / raw) for raw in analyses}


def ring_text(band, vdd_lv, divider):
    bands = []
    for bit in range(6):
        level = vdd_lv if band >> bit & 1 else 0
        bands += [f"vb{bit} b{bit}_source 0 {level}", f"rb{bit} b{bit}_source band{bit} 1k"]
    loads = [".subckt sampler_load node", "xc node 0 cparasitic C=100f", ".ends"]
    loads += [f"xl{side}{index} ph_{side}{index} sampler_load" for side in "pn" for index in range(8)]
    loads += [f"xcd{side}{index} dummy_{side}{index} 0 cparasitic C=15f" for index in (1, 2, 3) for side in "pn"]
    return RING.format(bands="\n".join(bands), loads="\n".join(loads), divider=divider)


def kick_schedule(first, period):
    """Kick centres, their charges and the PWL text; slot spacing steps the phase by the golden ratio."""
    centres, charges, points = [], [], ["0 0"]
    for slot in range(SLOTS):
        centre = first + slot * (SLOT_CYCLES + GOLDEN) * period
        quiet = slot % QUIET_EVERY == QUIET_EVERY - 1
        current = 0 if quiet else KICK_A
        half = KICK_FLAT / 2

        # Give an empty slot no breakpoints. At the fast corner the kick run stopped with "timestep too small"
        # exactly on the breakpoint of an empty slot.
        if not quiet:
            points += [f"{centre - half - KICK_EDGE:.6e} 0", f"{centre - half:.6e} {current:g}",
                       f"{centre + half:.6e} {current:g}", f"{centre + half + KICK_EDGE:.6e} 0"]
        centres.append(centre)
        charges.append(current * (KICK_FLAT + KICK_EDGE))
    stop = centres[-1] + (SLOT_CYCLES + 2) * period
    return numpy.array(centres), numpy.array(charges), " ".join(points), stop


def read_trace(path):
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name} does not read: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 100:
        raise MeasurementError(f"{path.name} holds too little of the waveform")

    # ngspice can end a run with several points at its stop time, equal in all twelve digits; keep the first
    return data[numpy.concatenate(([True], numpy.diff(data[:, 0]) != 0))]


def divider_load(folder, header, netlist, band, vctrl, vdd_lv):
    """Mean current of the divider out of vbn, mean vbn and the ring's frequency, over whole output cycles."""
    program = [f"rp{bit} p{bit} {'vdd_lv' if level else '0'} 1k" for bit, level in enumerate(PROGRAM)]
    modulus = 16 + sum(level << bit for bit, level in enumerate(PROGRAM))
    ring = ring_text(band, vdd_lv, DIVIDER_LOAD.format(program="\n".join(program)))
    deck = noise.ramped(RING_LOADED.format(header=header, netlist=netlist, divider=ROOT / "spice/divider.spice", ring=ring,
                                           vctrl=vctrl, kick_at=LOAD_KICK_AT))
    print(f"noise: ring with the divider at modulus {modulus} from power-up, {LOAD_STOP * 1e9:g} ns", flush=True)
    ngspice(folder, "ring_loaded", deck + control(
        "set wr_singlescale", f"tran {LOAD_STEP:g} {LOAD_STOP:g} {LOAD_FROM:g} {LOAD_STEP:g} uic",
        "wrdata ring_loaded.txt v(tap_p0)-v(tap_n0) v(div_out) i(vdivider_bn) v(vbn) v(vb_in) v(vb_cc)",
        "wrnodev ring_loaded_state.txt"))
    data = read_trace(folder / "ring_loaded.txt")
    time = data[:, 0]

    # keep the last state without the divider's nodes, for the kick run
    path = folder / "ring_loaded_state.txt"
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    state = {node: value for node, value in noise.read_state(path.read_text()).items() if not re.match(DIVIDER_NODES, node)}
    (folder / "ring_settled.txt").write_text("".join(f".ic v({node}) = {value:.9g}\n" for node, value in state.items()))

    # read the ring and the divider over whole output cycles
    crossings = noise.rising_crossings(time, data[:, 1])
    edges, _ = noise.edge_times(time, data[:, 2], vdd_lv / 2, True)
    if edges.size < 3 or crossings.size < 8:
        raise MeasurementError(f"the loaded run gave {edges.size} divider edges and {crossings.size} ring crossings "
                               f"after {LOAD_FROM * 1e9:g} ns")
    hertz = (crossings.size - 1) / (crossings[-1] - crossings[0])
    measured = float(numpy.mean(numpy.diff(edges))) * hertz
    if abs(measured - modulus) > 0.05:
        raise MeasurementError(f"the divider divides by {measured:.2f} in the loaded run")
    current = noise.cycle_average(time, data[:, 3], edges)
    biases = numpy.array([noise.cycle_average(time, data[:, column], edges) for column in (5, 6, 4)])
    print(f"noise: over {edges.size - 1} output cycles the divider draws {current * 1e6:.3f} uA from vbn, vb_in, vb_cc "
          f"and vbn average {', '.join(f'{value:.5f}' for value in biases)} V, and the ring runs at {hertz * 1e-9:.5f} GHz",
          flush=True)
    return current, biases, hertz


def measure_ring(folder, header, netlist, band, vctrl, vdd_lv, target_hz):
    """Sensitivity of the ring to charge at tap_p0, and the noise current at its nodes."""
    current, loaded_biases, loaded_hz = divider_load(folder, header, netlist, band, vctrl, vdd_lv)
    ring = ring_text(band, vdd_lv, DIVIDER_STAND_IN.format(current=current))
    period = 1 / loaded_hz
    print(f"noise: the ring with the divider runs {(loaded_hz / target_hz - 1) * 100:+.3f}% from N x 125 MHz", flush=True)

    # find the balanced point
    print(f"noise: ring at band {band}, vctrl {vctrl:.4f} V, {current * 1e6:.3f} uA from vbn, balanced point", flush=True)
    taps, base, hertz = ring_point(folder, header, netlist, ring, vctrl, "ring_free", "")
    print(f"noise: taps at {taps[0]:.4f} V, vb_in, vb_cc and vbn {', '.join(f'{value:.5f}' for value in base)} V, "
          f"{', '.join(f'{(value - loaded) * 1e3:+.2f}' for value, loaded in zip(base, loaded_biases))} mV from their "
          f"means with the divider; from there the ring runs at {hertz * 1e-9:.5f} GHz over {POINT_STOP * 1e9:g} ns, "
          f"{(hertz / loaded_hz - 1) * 100:+.3f}% from the run with the divider", flush=True)

    # weigh vb_in, vb_cc and vbn by the frequency they move
    moves, shifts = [], []
    for name, probe, text in PROBES:
        _, biases, probed = ring_point(folder, header, netlist, ring, vctrl + (PROBE_VCTRL if name == "ring_vctrl" else 0),
                                       name, probe)
        moves.append(numpy.array(biases) - base)
        shifts.append(probed - hertz)
        print(f"noise: {text} moves vb_in, vb_cc and vbn by {', '.join(f'{move * 1e3:+.4f}' for move in moves[-1])} mV "
              f"and the ring by {shifts[-1] * 1e-6:+.4f} MHz", flush=True)
    weights = numpy.linalg.solve(numpy.array(moves), numpy.array(shifts))
    print(f"noise: ring frequency weights {', '.join(f'{weight * 1e-9:+.3f}' for weight in weights)} GHz/V on vb_in, vb_cc "
          f"and vbn, K_vco {shifts[0] / PROBE_VCTRL * 1e-6:.1f} MHz/V here", flush=True)

    # kick the ring
    centres, charges, pwl, stop = kick_schedule(FIRST_KICK, period)
    print(f"noise: {numpy.count_nonzero(charges)} kicks of {charges.max() * 1e15:.2f} fC and "
          f"{numpy.count_nonzero(charges == 0)} empty slots over {stop * 1e9:.1f} ns", flush=True)
    deck = RING_KICKS.format(header=header, netlist=netlist, ring=ring, vctrl=vctrl, kicks=pwl)
    ngspice(folder, "ring_kicks", deck + control("set wr_singlescale", f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                                                 "wrdata ring_kicks.txt v(tap_p0)-v(tap_n0)"))
    kicked = read_trace(folder / "ring_kicks.txt")
    result = noise.sensitivity(noise.rising_crossings(kicked[:, 0], kicked[:, 1]), centres, charges)
    kicked_hz = 1 / result.period_s
    print(f"noise: sensitivity mean {result.mean:.4g} rad/C, rms {result.rms:.4g} rad/C, "
          f"floor of the empty slots {result.floor:.3g} rad/C", flush=True)
    print(f"noise: the kicked ring runs at {kicked_hz * 1e-9:.5f} GHz, {(kicked_hz / loaded_hz - 1) * 100:+.3f}% from "
          f"the run with the divider", flush=True)
    if not result.floor < 0.05 * result.rms:
        raise MeasurementError("the empty slots move the phase by more than 5% of the kicks' rms")
    if abs(kicked_hz / loaded_hz - 1) > LOAD_TOLERANCE:
        raise MeasurementError(f"the kicked ring runs {(kicked_hz / loaded_hz - 1) * 100:+.3f}% from the run with the "
                               f"divider, beyond {LOAD_TOLERANCE * 100:g}%")

    # read the noise at the nodes and the ring's frequency noise from its bias
    holds = [f"vhold_p0 hold_p0 0 {taps[0]:.6f}"]
    holds += [f"vhold_{name} tap_{name} 0 {value:.6f}" for name, value in
              zip(("n0", "p1", "n1", "p2", "n2", "p3", "n3"), taps[1:])]
    body = RING_NOISE.format(header=header, netlist=netlist, ring=ring, vctrl=vctrl, holds="\n".join(holds),
                             weight_in=weights[0], weight_cc=weights[1], weight_bn=weights[2])
    runs = noise_runs(folder, "ring_noise", body, {"ring_tap.raw": ("v(sense)", "vctrl"),
                                                     "vtoi.raw": ("v(frequency)", "vctrl")})
    load = {"divider_ua": current * 1e6, "ring_ghz": kicked_hz * 1e-9, "loaded_ghz": loaded_hz * 1e-9,
            "balanced_ghz": hertz * 1e-9}
    return result, runs["ring_tap.raw"], runs["vtoi.raw"], shifts[0] / PROBE_VCTRL, load


def ring_point(folder, header, netlist, ring, vctrl, name, probe):
    """Tap voltages, vb_in, vb_cc and vbn at the operating point, and the free-running frequency."""
    deck = RING_FREE.format(header=header, netlist=netlist, ring=ring, vctrl=vctrl, probe=probe)
    ngspice(folder, name, deck + control(
        "set wr_singlescale", "op",
        f'echo "taps $&v(tap_p0) $&v(tap_n0) $&v(tap_p1) $&v(tap_n1) $&v(tap_p2) $&v(tap_n2) $&v(tap_p3) '
        f'$&v(tap_n3)" > {name}_op.txt',
        f'echo "bias $&v(vb_in) $&v(vb_cc) $&v(vbn)" >> {name}_op.txt',
        f"tran {STEP:g} {POINT_STOP:g} 0 {STEP:g}", f"wrdata {name}.txt v(tap_p0)-v(tap_n0)"))
    lines = {line.split()[0]: [float(value) for value in line.split()[1:]]
             for line in (folder / f"{name}_op.txt").read_text().splitlines() if line.strip()}
    taps, biases = lines.get("taps", []), lines.get("bias", [])
    if len(taps) != 8 or len(biases) != 3 or max(taps) - min(taps) > 1e-3:
        raise MeasurementError(f"the ring's operating point in {name} is not balanced: {taps}")
    trace = read_trace(folder / f"{name}.txt")
    crossings = noise.rising_crossings(trace[:, 0], trace[:, 1])
    crossings = crossings[crossings > POINT_SETTLE]
    if crossings.size < 8:
        raise MeasurementError(f"the ring does not oscillate in {name}")
    slope = numpy.polyfit(numpy.arange(crossings.size), crossings, 1)[0]
    return taps, numpy.array(biases), 1 / slope


def measure_pump(folder, header, netlist, vctrl, vdd, shares):
    """Noise current into vctrl in each state of the switches that the cycle holds."""
    states = {"on": (vdd, 0, vdd, 0), "up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    runs = {}
    for state, (up, upb, dn, dnb) in states.items():
        if shares[state] == 0:
            continue
        print(f"noise: pump with {PUMP_STATE_NAMES[state]}, {shares[state] * 100:.1f}% of the cycle", flush=True)
        body = PUMP.format(header=header, netlist=netlist, vctrl=vctrl, up=up, upb=upb, dn=dn, dnb=dnb)
        runs[state] = noise_runs(folder, f"pump_{state}", body, {f"pump_{state}.raw": ("v(sense)", "vhold")})[f"pump_{state}.raw"]
    return runs


def pfd_edges(folder, name, header, netlist, vctrl, vdd, vdd_lv, offset):
    """Pulse widths, rising slews and net charge into vctrl a cycle, with the divided clock offset from the reference.

    The clocks start from the settled state, and the cycles after the first are measured between points half a
    cycle from the reference's edges.
    """
    edge = 100e-12
    period = 1 / REFERENCE_HZ
    first = PFD_START + PFD_LEAD

    def clock(delay):
        return f"pulse(0 {vdd_lv} {delay:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"

    # start the edges from the settled state, which ngspice holds while it finds the first point
    body = PFD.format(header=header, netlist=netlist, vctrl=vctrl, clock=clock(first), clock_div=clock(first + offset))
    bounds = first + period / 2 + period * numpy.arange(PFD_CYCLES + 1)
    ngspice(folder, name, body + ".include pfd_state.txt\n.options method=trap\n" + control(
        "set wr_singlescale", f"tran 5p {bounds[-1] + 0.2e-9:g} 0 5p", f"wrdata {name}.txt v(up) v(dn) i(vhold)"))
    data = read_trace(folder / f"{name}.txt")
    time = data[:, 0]
    charge = noise.cycle_average(time, data[:, 3], bounds) * period

    # pair each rise within the cycles with the next fall
    widths, slews = {}, {}
    for column, pulse in ((1, "up"), (2, "dn")):
        rises, slopes = noise.edge_times(time, data[:, column], vdd / 2, True)
        falls, _ = noise.edge_times(time, data[:, column], vdd / 2, False)
        inside = (rises > bounds[0]) & (rises < bounds[-1])
        rises, slopes = rises[inside], slopes[inside]
        pulses = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
        if len(pulses) != PFD_CYCLES:
            raise MeasurementError(f"{pulse} gave {len(pulses)} whole pulses in {PFD_CYCLES} cycles at an offset of "
                                   f"{offset * 1e12:.1f} ps")
        widths[pulse] = float(numpy.median(pulses))
        slews[pulse] = float(numpy.median(slopes))
    return widths, slews, charge


def measure_pfd(folder, header, netlist, vctrl, vdd, vdd_lv, code):
    """Pulse widths and rising slew of up and dn at the lock point, then their noise with both clocks low."""
    print("noise: detector and pump, settled with both clocks low", flush=True)
    quiet = PFD.format(header=header, netlist=netlist, vctrl=vctrl, clock="dc 0 ac 1", clock_div="dc 0")
    state = settle(folder, "pfd", quiet, power_up(folder, "pfd", quiet, PFD_POWER_UP_STEP))

    # find the offset at which the pump nets no charge
    trials = []
    offset = -OFFSET_UNITS / (code + 1) / REFERENCE_HZ
    for index in range(OFFSET_TRIALS):
        widths, slews, charge = pfd_edges(folder, f"pfd_edges{index + 1}", header, netlist, vctrl, vdd, vdd_lv, offset)
        trials.append((offset, charge))
        print(f"noise: divided clock {offset * 1e12:+.1f} ps from the reference, up {widths['up'] * 1e12:.0f} ps and "
              f"dn {widths['dn'] * 1e12:.0f} ps, {charge * 1e15:+.3f} fC a cycle into vctrl", flush=True)
        if abs(charge) < NULL_LIMIT:
            break
        if index == 0:
            offset = offset - OFFSET_PROBE if charge > 0 else offset + OFFSET_PROBE
        else:
            offset = spur.next_offset(trials, OFFSET_SPACING)
        if not -PFD_LEAD < offset < 0.5 / REFERENCE_HZ:
            raise MeasurementError(f"the search for the lock point left the cycle, at {offset * 1e12:.0f} ps")
    else:
        raise MeasurementError(f"{OFFSET_TRIALS} trials left {charge * 1e15:+.3f} fC a cycle, more than "
                               f"{NULL_LIMIT * 1e15:g} fC")
    print(f"noise: lock point with the divided clock {offset * 1e12:+.1f} ps from the reference, rising at "
          f"{slews['up'] * 1e-9:.1f} and {slews['dn'] * 1e-9:.1f} V/ns", flush=True)

    # read the outputs' noise in the state before their rising edges
    quiet, holds = held(folder, "pfd", quiet, state, "xpfd.")
    runs = noise_runs(folder, "pfd", quiet, {"pfd_up.raw": ("v(up)", "vrefsource"), "pfd_dn.raw": ("v(dn)", "vrefsource")},
                      holds)
    return widths, slews, offset, runs


def measure_divider(folder, header, netlist, vdd, vdd_lv, period):
    """Rising slew of div_out at the ring's period, then its noise with the clock held."""
    swing = 0.3
    edge = period / 4
    tap = f"pulse(0 {-swing} {DIVIDER_START:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"
    tap_n = f"pulse({-swing} 0 {DIVIDER_START:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"
    program = []
    for bit, level in enumerate(PROGRAM):
        program += [f"vp{bit} p{bit}_source 0 {level * vdd_lv}", f"rp{bit} p{bit}_source p{bit} 200"]
    modulus = 16 + sum(level << bit for bit, level in enumerate(PROGRAM))
    divider = ROOT / "spice/divider.spice"
    print(f"noise: divider at {1e-9 / period:.3f} GHz", flush=True)
    stopped = DIVIDER.format(header=header, netlist=netlist, divider=divider, tap_p="dc 0 ac 1", tap_n=f"dc {-swing}",
                             program="\n".join(program))

    # power up with the clock stopped and give one input cycle
    cycle = DIVIDER.format(header=header, netlist=netlist, divider=divider, tap_p=one_cycle(0, -swing, period),
                           tap_n=one_cycle(-swing, 0, period), program="\n".join(program))
    powered = power_up(folder, "divider", stopped, DIVIDER_POWER_UP_STEP)
    ngspice(folder, "divider_cycle", cycle + f".include {powered}\n.options method=trap\n" + control(
        f"tran 2p {CYCLE_STOP:g} 0 2p", "wrnodev divider_cycled.txt"))
    if not (folder / "divider_cycled.txt").exists():
        raise MeasurementError("divider_cycled.txt was not written")

    # settle from there with the clock stopped, and check that clk3 stays high
    state = settle(folder, "divider", stopped, "divider_cycled.txt")
    clock3, out3 = (state.get(f"xdivider.{node}", math.nan) for node in ("clk3", "out3"))
    print(f"noise: after one input cycle and {SETTLE_STOP * 1e9:g} ns stopped, clk3 is at {clock3:.3f} V and out3 at "
          f"{out3:.3f} V", flush=True)
    if not clock3 > 0.9 * vdd_lv:
        raise MeasurementError(f"the input cycle left clk3 at {clock3:.3f} V, so the third cell's slave output floats")

    # run the clock from the settled state and skip the first output cycle
    settled = DIVIDER_START + modulus * period
    stop = settled + DIVIDER_PERIODS * modulus * period
    body = DIVIDER.format(header=header, netlist=netlist, divider=divider, tap_p=tap, tap_n=tap_n, program="\n".join(program))
    ngspice(folder, "divider_edges", body + ".include divider_state.txt\n.options method=trap\n" + control(
        "set wr_singlescale", f"tran 2p {stop:g} 0 2p", "wrdata divider_edges.txt v(div_out)"))
    data = read_trace(folder / "divider_edges.txt")
    rises, slopes = noise.edge_times(data[:, 0], data[:, 1], vdd_lv / 2, True)
    rises, slopes = rises[rises > settled], slopes[rises > settled]
    if rises.size < 2:
        raise MeasurementError(f"div_out rose {rises.size} times after {settled * 1e9:.1f} ns")
    measured = float(numpy.median(numpy.diff(rises))) / period
    slew = float(numpy.median(slopes))
    print(f"noise: div_out every {measured:.2f} clock cycles, rising at {slew * 1e-9:.2f} V/ns", flush=True)
    if abs(measured - modulus) > 0.05:
        raise MeasurementError(f"the divider divides by {measured:.2f}")

    # hold the divider at the settled state
    stopped, holds = held(folder, "divider", stopped, state, "xdivider.",
                          f"one input cycle and a {SETTLE_STOP * 1e9:g} ns run with the clock stopped")
    runs = noise_runs(folder, "divider", stopped, {"divider.raw": ("v(div_out)", "vtap_p")}, holds)
    return slew, runs["divider.raw"]


def one_cycle(stopped, moved, period):
    """PWL text for a tap that leaves its stopped level for one input cycle at CYCLE_AT."""
    edge = period / 4
    points = [(0, stopped), (CYCLE_AT, stopped), (CYCLE_AT + edge, moved), (CYCLE_AT + period / 2, moved),
              (CYCLE_AT + period / 2 + edge, stopped)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def edge_jitter(run, prefix, slew):
    """Rms jitter of one edge from the output noise of the devices under prefix, over the sweep."""
    density = run.block(prefix)
    variance = noise.integrate(run.frequency, density ** 2, run.frequency[0], run.frequency[-1])
    return math.sqrt(variance) / slew


def plot(path, frequency, spectra, total, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=90)
    for name, spectrum in spectra.items():
        axes.semilogx(frequency, noise.dbc_per_hz(spectrum), label=name, linewidth=1)
    axes.semilogx(frequency, noise.dbc_per_hz(total), "k", label="total", linewidth=1.6)
    axes.set_xlim(noise.START_HZ, noise.STOP_HZ)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Nundax phase noise by source, {corner}, N = 22.4 (estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, "made by benches/noise.py", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def main():
    env = settings()
    folder = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
    corner, vdd, vdd_lv = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDD_LV"])
    band, code, vctrl, kvco, ratio = presets(corner)
    print(f"noise: corner {corner}, an estimate from .noise and the ring's impulse sensitivity, because ngspice "
          f"has no periodic noise analysis and its devices are silent in transient", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # fit the filter at the corner
    r1, c1, c2 = model_fit.fit_filter(folder, header, netlist)
    loop = noise.Loop(pump_a=noise.pump_current(code), kvco_hz_per_v=kvco, ratio=ratio, r1=r1, c1=c1, c2=c2,
                      reference_hz=REFERENCE_HZ)
    print(f"noise: loop at pump code {code} ({loop.pump_a * 1e6:.2f} uA), K_vco {kvco * 1e-6:.1f} MHz/V, N {ratio}, "
          f"R1 {r1 * 1e-3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF from the filter cell", flush=True)

    (folder / "kit_cells.spice").write_text(standard_cells(KIT_CELLS))
    ties = [f"xtiep{bit} pump{bit} vdd_logic 0 sg13g2_{'tiehi' if code >> bit & 1 else 'tielo'}" for bit in range(7)]
    (folder / "pump_code.spice").write_text("\n".join(ties) + "\n")

    # simulate every block
    filter_run = noise_runs(folder, "filter", FILTER.format(header=header, netlist=netlist, vctrl=vctrl),
                            {"filter.raw": ("v(vctrl)", "vhold")})["filter.raw"]
    widths, slews, offset, pfd_runs = measure_pfd(folder, header, netlist, vctrl, vdd, vdd_lv, code)
    shares = noise.pump_states(widths["up"], widths["dn"], 1 / REFERENCE_HZ)
    pump = measure_pump(folder, header, netlist, vctrl, vdd, shares)
    isf, ring_run, vtoi_run, probed_kvco, load = measure_ring(folder, header, netlist, band, vctrl, vdd_lv,
                                                              ratio * REFERENCE_HZ)
    divider_slew, divider_run = measure_divider(folder, header, netlist, vdd, vdd_lv, isf.period_s)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60

    # check that the runs share one grid
    frequency = ring_run.frequency
    for run in (filter_run, *pump.values(), vtoi_run, divider_run, *pfd_runs.values()):
        if not numpy.allclose(run.frequency, frequency):
            raise MeasurementError("the noise runs do not share one frequency grid")

    # weight the pump currents by the time in each state at the lock point
    pump_current = sum(shares[state] * run.block("xcp.") ** 2 for state, run in pump.items())
    bias_current = sum(shares[state] * run.block("xbias.") ** 2 for state, run in pump.items())
    duty = 1 - shares["off"]

    # take vtoi and the bias cell as the ring's frequency noise
    gain = vtoi_run.gain()
    if abs(gain[0] / probed_kvco - 1) > 0.1:
        raise MeasurementError(f"the weighted sum moves {gain[0] * 1e-6:.1f} MHz/V with vctrl, while the ring moved "
                               f"{probed_kvco * 1e-6:.1f} MHz/V")
    vtoi_frequency = vtoi_run.block("xvtoi.") ** 2
    bias_frequency = vtoi_run.block("xbias.") ** 2

    at_1m = int(numpy.argmin(numpy.abs(ring_run.frequency - 1e6)))
    print(f"noise: the weighted sum moves {gain[at_1m] * 1e-6:.1f} MHz/V with vctrl at 1 MHz, so vtoi refers "
          f"{math.sqrt(vtoi_frequency[at_1m]) / gain[at_1m] * 1e9:.0f} nV/rtHz and the bias cell "
          f"{math.sqrt(bias_frequency[at_1m]) / gain[at_1m] * 1e9:.0f} nV/rtHz to vctrl, against "
          f"{filter_run.block('xfilter.')[at_1m] * 1e9:.1f} nV/rtHz from R1", flush=True)

    # turn the noise at the ring's nodes into phase
    node = ring_run.block("xring.") ** 2 + ring_run.block("xbuf") ** 2 + ring_run.block("xdummy") ** 2
    carrier = 1 / isf.period_s
    white = float(numpy.interp(math.log(carrier), numpy.log(frequency), node))
    print(f"noise: {math.sqrt(white) * 1e12:.1f} pA/rtHz into each ring node near the carrier", flush=True)
    free_ring = noise.ring_spectrum(frequency, node, white, isf.mean, isf.rms, RING_NODES)

    # turn the detector and divider noise into edge jitter
    pfd_jitter = math.hypot(edge_jitter(pfd_runs["pfd_up.raw"], "xpfd.", slews["up"]),
                            edge_jitter(pfd_runs["pfd_dn.raw"], "xpfd.", slews["dn"]))
    divider_jitter = edge_jitter(divider_run, "xdivider.", divider_slew)
    print(f"noise: edge jitter of the detector {pfd_jitter * 1e15:.1f} fs and of div_out {divider_jitter * 1e15:.1f} fs rms",
          flush=True)

    # shape each source by the loop
    spectra = {
        "ring": noise.shaped(loop, frequency, free_ring, "oscillator"),
        "pump": noise.shaped(loop, frequency, pump_current, "pump"),
        "bias": noise.shaped(loop, frequency, bias_current, "pump") + noise.shaped(loop, frequency, bias_frequency, "frequency"),
        "r1": noise.shaped(loop, frequency, filter_run.block("xfilter.") ** 2, "control"),
        "vtoi": noise.shaped(loop, frequency, vtoi_frequency, "frequency"),
        "divider_pfd": noise.shaped(loop, frequency, noise.edge_spectrum(frequency, math.hypot(pfd_jitter, divider_jitter), REFERENCE_HZ), "input"),
        "reference": noise.shaped(loop, frequency, noise.reference_spectrum(frequency, REFERENCE_FLOOR_DBC), "input"),
        "quantisation": noise.shaped(loop, frequency, noise.quantisation_spectrum(loop, frequency, MODULATOR_ORDER), "input"),
    }
    total = numpy.sum(list(spectra.values()), axis=0)
    shares = {name: noise.jitter_ps(loop, frequency, spectrum) for name, spectrum in spectra.items()}
    rj = noise.jitter_ps(loop, frequency, total)

    # compare the ring with the hand estimate
    ring_1m = float(numpy.interp(math.log(1e6), numpy.log(frequency), noise.dbc_per_hz(free_ring)))
    ratio_to_estimate = shares["ring"] / math.sqrt(RING_ESTIMATE_PS[0] * RING_ESTIMATE_PS[1])
    within = 0.5 <= ratio_to_estimate <= 2
    print(f"noise: free-running ring {ring_1m:.1f} dBc/Hz at 1 MHz against about {RING_ESTIMATE_DBC:.0f} in the hand estimate")
    print(f"noise: ring share {shares['ring']:.2f} ps against {RING_ESTIMATE_PS[0]} to {RING_ESTIMATE_PS[1]} ps in the hand "
          f"estimate, {'within' if within else 'NOT within'} a factor of 2")

    # draw the plot in the run folder
    plot(folder / "phase-noise.png", frequency, spectra, total, corner)

    # print the figures
    print(f"rj_rms_ps = {rj:.3f}")
    for name, value in shares.items():
        print(f"{name}_ps = {value:.4f}")
    print(f"ring_estimate_ratio = {ratio_to_estimate:.3f}")
    print(f"ring_l1m_dbc = {ring_1m:.2f}")
    print(f"isf_rms_rad_per_fc = {isf.rms * 1e-15:.5f}")
    print(f"isf_mean_rad_per_fc = {isf.mean * 1e-15:.5f}")
    print(f"isf_floor_rad_per_fc = {isf.floor * 1e-15:.6f}")
    print(f"pump_duty = {duty:.4f}")
    print(f"up_ps = {widths['up'] * 1e12:.1f}")
    print(f"dn_ps = {widths['dn'] * 1e12:.1f}")
    print(f"lock_offset_ps = {offset * 1e12:.1f}")
    print(f"filter_r1_kohm = {r1 * 1e-3:.3f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"divider_vbn_ua = {load['divider_ua']:.3f}")
    print(f"ring_ghz = {load['ring_ghz']:.5f}")
    print(f"ring_loaded_ghz = {load['loaded_ghz']:.5f}")
    print(f"ring_balanced_ghz = {load['balanced_ghz']:.5f}")
    print(f"cpu_minutes = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"noise: no figures, {error}")
        sys.exit(1)
