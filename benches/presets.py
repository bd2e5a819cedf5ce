#!/usr/bin/env python3
"""Loop bench presets from band search and calibration"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nundax import ring_figures as rf  # noqa: E402
from nundax.loop_model import (BANDS, CALIBRATION_CYCLES, CALIBRATION_MIN_COUNT, K_CAL, REFERENCE_HZ,  # noqa: E402
                               SEARCH_CYCLES, SEARCH_WINDOW)
import slots  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# loop bench targets: N = 22.4 for the lock run and 25.6 (3.2 GHz) for the power run
TARGETS = {"lock": 22.4, "power": 25.6}
LOCK_TOLERANCE = 20e-6
STEP = 5e-12
STOP = 12e-9
SETTLE = 4e-9

# The divider's tails share vbn with the phase buffers, whose load on the ring taps follows vbn, so the
# ring runs about 1.4% faster with the divider in place (tt). Points that set the presets are therefore
# simulated with the divider, from power-up as in the loop bench, one slot a point. The first slot starts
# at 160 ns, because the ring's frequency settles within 30 ppm only by then (bias and vbn decoupling).
# A slot that changes the band is BAND_SLOT long, because a bit that turns off leaves its bank plate to
# the pull-up, which takes about 30 ns at slow to bring it to vdda; with 6 ns of settling band 42 read 2%
# fast at the window's low end (presets bench, slow, extracted ring). Each point's two half windows must
# then agree: within SEARCH_SETTLED_PPM where the point only chooses a band, whose count is accepted within
# 1.4%, and within LOCK_SETTLED_PPM where it sets the lock point. After a 0.2 V step of vctrl the window
# still moves by about 100 ppm (tt and slow), which a search point can carry and a lock point cannot,
# and the lock points are 5 mV apart.
FIRST_SLOT = 160e-9
SLOT = 15e-9
BAND_SLOT = 60e-9
SLOT_SETTLE = 6e-9
SEARCH_SETTLED_PPM = 1000
LOCK_SETTLED_PPM = 100
EDGE = 100e-12
NEAR_MV = 5
FAULTS = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|singular matrix"
CORNERS = ("tt", "slow", "fast")
GENERATED = "tests/cases/loop_presets.toml"

PRESET_DECK = """Preset voltages of the pump's replica generator
.include {header}
.include {netlist}
vdda vdda 0 pwl(0 0 20n {{vdd}})
vlv vdd_lv 0 pwl(0 0 20n {{vdd_lv}})
xbias vdda 0 ib_cp ib_vtoi vbn bias
rvtoi ib_vtoi 0 10k
xcp vdda vdd_lv 0 ib_cp 0 vdda 0 vdda pump0 pump1 pump2 pump3 pump4 pump5 pump6 0 preset0 preset1 vctrl vlow vhigh cp
{ties}
vpreset0 preset0_source 0 pwl(0 0 1u 0 1.001u {logic} 2u {logic} 2.001u 0 3u 0 3.001u {logic})
vpreset1 preset1_source 0 pwl(0 0 2u 0 2.001u {logic})
rpreset0 preset0_source preset0 1k
rpreset1 preset1_source preset1 1k
.options method=trap
.control
set num_threads=1
tran 1n 4u 0 1n uic
meas tran preset_lo find v(vctrl) at=1.99u
meas tran preset_mid find v(vctrl) at=2.99u
meas tran preset_hi find v(vctrl) at=3.99u
meas tran drift_lo find v(vctrl) at=1.9u
meas tran drift_mid find v(vctrl) at=2.9u
meas tran drift_hi find v(vctrl) at=3.9u
echo "levels $&preset_lo $&preset_mid $&preset_hi $&drift_lo $&drift_mid $&drift_hi" > presets.txt
.endc
.end
"""

RING_DECK = """Ring frequency with the bias cell at one band and control voltage
.include {header}
.include {netlist}
.include {vco}
vdda vdda 0 {{vdd}}
vlv vdd_lv 0 {{vdd_lv}}
xbias vdda 0 ib_cp ib_vtoi vbn bias
rcp ib_cp 0 10k
vctrl vctrl_source 0 {volts:.6f}
rctrl vctrl_source vctrl 1k
{ties}
xvco vdda vdd_lv 0 vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco
{loads}
xcdivp div_p 0 cparasitic C=15f
xcdivn div_n 0 cparasitic C=15f
.ic v(xvco.tap_p0)=2.4
.options method=trap rshunt=1e12
.control
set num_threads=1
set wr_singlescale
tran {step:g} {stop:g} 0 {step:g}
wrdata ring.txt v(ph_p0)-v(ph_n0)
.endc
.end
"""


class SearchFailed(Exception):
    pass


LOADED_DECK = """Ring frequency with the bias cell and the divider, over a schedule of bands and control voltages
.include {header}
.include {netlist}
.include {vco}
.include {divider}
vdda vdda 0 pwl(0 0 5n {{vdd}})
vlv vdd_lv 0 pwl(0 0 5n {{vdd_lv}})
xbias vdda 0 ib_cp ib_vtoi vbn bias
rcp ib_cp 0 10k
vctrl vctrl_source 0 pwl({control})
rctrl vctrl_source vctrl 1k
{bands}
xvco vdda vdd_lv 0 vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco
{loads}
xdivider vdda vdd_lv 0 vbn div_p div_n p0 p1 p2 p3 div_out divider
{program}
xcdiv div_out 0 cparasitic C=10f
ikick ph_p0 0 pulse(0 2m 45n 10p 10p 30p 1)
.options method=trap abstol=1e-10 vntol=1e-5
.options klu reltol=3e-3
.control
set num_threads=1
set wr_singlescale
tran {step:g} {stop:g} 0 {step:g} uic
wrdata ring.txt v(ph_p0)-v(ph_n0)
.endc
.end
"""


def logic_ties(name, value, width):
    """Code bits tied to the logic rails through 1 kOhm, as static logic outputs hold them."""
    lines = []
    for bit in range(width):
        rail = "vdd_lv" if value >> bit & 1 else "0"
        lines.append(f"rtie_{name}{bit} {name}{bit} {rail} 1k")
    return "\n".join(lines)


class Corner:
    """ngspice runs of the bias, pump and ring at one corner, in one folder."""

    def __init__(self, folder, header, netlist, vdd_lv):
        self.folder = folder
        self.vdd_lv = vdd_lv
        self.header = header
        self.netlist = netlist
        self.runs = 0
        self.cache = {}

    def ngspice(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(slots.command(["ngspice", "-b", deck.name]),
                                  cwd=self.folder, stdout=out, stderr=subprocess.STDOUT,
                                  env=os.environ | {"PDK": "ihp-sg13g2"})
        faults = [line for line in log.read_text(errors="replace").splitlines() if re.search(FAULTS, line)]
        if done.returncode or faults:
            detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
            raise SystemExit(f"presets: ngspice stopped on {deck.name} (exit {done.returncode}){detail}")
        self.runs += 1

    def preset_voltages(self):
        """v_lo, v_mid and v_hi of the replica generator at pump code 39 with the pump disabled, each held 1 us."""
        text = PRESET_DECK.format(header=self.header, netlist=self.netlist, ties=logic_ties("pump", 39, 7), logic=self.vdd_lv)
        (self.folder / "presets.txt").unlink(missing_ok=True)
        self.ngspice("preset", text)
        path = self.folder / "presets.txt"
        words = path.read_text().split() if path.exists() else []
        try:
            volts = [float(word) for word in words[1:]]
        except ValueError:
            volts = []
        if words[:1] != ["levels"] or len(volts) != 6:
            raise SystemExit(f"presets: the preset run wrote no levels ({' '.join(words)})")
        levels, earlier = volts[:3], volts[3:]
        if max(abs(a - b) for a, b in zip(levels, earlier)) > 1e-3:
            raise SystemExit(f"presets: the preset levels still move by more than 1 mV: {levels} against {earlier}")
        if not levels[0] < levels[1] < levels[2]:
            raise SystemExit(f"presets: preset levels out of order: {levels}")
        return levels

    def frequency(self, band, volts):
        """Ring frequency in Hz at a band and control voltage."""
        key = (band, round(volts, 6))
        if key in self.cache:
            return self.cache[key]
        loads = "\n".join(f"xl{side}{k} ph_{side}{k} 0 cparasitic C=100f" for side in "pn" for k in range(8))
        text = RING_DECK.format(header=self.header, netlist=self.netlist, vco=ROOT / "spice/vco.spice", volts=volts,
                                ties=logic_ties("band", band, 6), loads=loads, step=STEP, stop=STOP)
        (self.folder / "ring.txt").unlink(missing_ok=True)
        self.ngspice("ring", text)
        try:
            data = numpy.loadtxt(self.folder / "ring.txt", ndmin=2)
            hertz = rf.frequency(data[:, 0], data[:, 1], SETTLE)
        except (OSError, ValueError, rf.MeasurementError) as error:
            raise SystemExit(f"presets: band {band} at {volts:.4f} V gave no frequency: {error}") from None
        print(f"presets: band {band:2d} at {volts:.4f} V runs at {hertz * 1e-9:.5f} GHz", flush=True)
        self.cache[key] = hertz
        return hertz


def slot_starts(bands):
    """Start of each point's slot and the end of the last, longer after every change of band."""
    starts = [FIRST_SLOT]
    for index, band in enumerate(bands):
        changes = index > 0 and band != bands[index - 1]
        starts.append(starts[-1] + (BAND_SLOT if changes else SLOT))
    return starts


def pwl(values, starts):
    """A PWL source that holds each value for its slot, the first from time zero."""
    points = [f"0 {values[0]:.6f}"]
    for index in range(1, len(values)):
        edge = starts[index]
        points += [f"{edge:.4e} {values[index - 1]:.6f}", f"{edge + EDGE:.4e} {values[index]:.6f}"]
    return " ".join(points)


def loaded(corner, points, ratio, settled_ppm):
    """Ring frequency in Hz at each (band, volts) point, all in one run with the divider in place."""
    logic = corner.vdd_lv
    starts = slot_starts([band for band, _ in points])
    bands = []
    for bit in range(6):
        levels = [logic * (band >> bit & 1) for band, _ in points]
        bands += [f"vband{bit} band{bit}_source 0 pwl({pwl(levels, starts)})", f"rband{bit} band{bit}_source band{bit} 1k"]
    program = logic_ties("p", int(ratio) - 16, 4)
    loads = "\n".join(f"xl{side}{k} ph_{side}{k} 0 cparasitic C=100f" for side in "pn" for k in range(8))
    stop = starts[-1]
    text = LOADED_DECK.format(header=corner.header, netlist=corner.netlist, vco=ROOT / "spice/vco.spice",
                              divider=ROOT / "spice/divider.spice", control=pwl([volts for _, volts in points], starts),
                              bands="\n".join(bands), loads=loads, program=program, step=STEP, stop=stop)
    (corner.folder / "ring.txt").unlink(missing_ok=True)
    print(f"presets: {len(points)} points with the divider in one run of {stop * 1e9:.0f} ns", flush=True)
    corner.ngspice("loaded", text)
    try:
        data = numpy.loadtxt(corner.folder / "ring.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"presets: the loaded run wrote no waveform: {error}") from None
    result = []
    for index, (band, volts) in enumerate(points):
        end = starts[index + 1]
        start = end - (SLOT - SLOT_SETTLE)
        middle = (start + end) / 2
        window = (data[:, 0] >= start - 1e-9) & (data[:, 0] <= end)
        halves = ((data[:, 0] >= start - 1e-9) & (data[:, 0] <= middle), (data[:, 0] >= middle - 1e-9) & (data[:, 0] <= end))
        try:
            hertz = rf.frequency(data[window, 0], data[window, 1], start)
            early, late = (rf.frequency(data[half, 0], data[half, 1], begin) for half, begin in zip(halves, (start, middle)))
        except rf.MeasurementError as error:
            raise SystemExit(f"presets: band {band} at {volts:.4f} V gave no frequency with the divider: {error}") from None
        if abs(late - early) / hertz > settled_ppm * 1e-6:
            raise SystemExit(f"presets: band {band} at {volts:.4f} V still moves {(late - early) / hertz * 1e6:+.0f} ppm "
                             f"across its window with the divider, so it has not settled")
        print(f"presets: with the divider, band {band:2d} at {volts:.4f} V runs at {hertz * 1e-9:.5f} GHz", flush=True)
        result.append(hertz)
    return result


def count(hertz, ratio, cycles):
    """Divided-clock edges counted over a number of reference cycles with the modulator running."""
    return math.floor(cycles * hertz / (ratio * REFERENCE_HZ))


def band_search(corner, ratio, middle):
    """The band that band search keeps: a 6-bit successive approximation on the count at v_mid, then the
    nearer of the two bands that bracket the target."""
    target = SEARCH_CYCLES
    slower_up = corner.frequency(BANDS - 1, middle) < corner.frequency(0, middle)
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        fast = count(corner.frequency(trial, middle), ratio, SEARCH_CYCLES) > target
        if fast == slower_up:
            code = trial
    neighbours = [band for band in (code - 1, code, code + 1) if 0 <= band < BANDS]
    scored = [(abs(count(corner.frequency(band, middle), ratio, SEARCH_CYCLES) - target), band) for band in neighbours]
    residue, band = min(scored)
    if residue > SEARCH_WINDOW:
        raise SearchFailed(f"band search ends {residue} counts from the target at N = {ratio}, so band_fail would be set")
    return band, residue


def loaded_search(corner, ratio, guess, levels):
    """Band search on the ring with the divider in place, from the quick search's band: the nearer of the two
    bands that bracket the target at v_mid, with each band's frequency at v_lo, v_mid and v_hi."""
    target = SEARCH_CYCLES
    centre = guess
    for _ in range(3):
        bands = [band for band in (centre - 1, centre, centre + 1) if 0 <= band < BANDS]
        points = [(band, volts) for band in bands for volts in levels]
        hertz = loaded(corner, points, ratio, SEARCH_SETTLED_PPM)
        table = {band: hertz[3 * index:3 * index + 3] for index, band in enumerate(bands)}
        counts = {band: count(table[band][1], ratio, SEARCH_CYCLES) for band in bands}
        if len(bands) == 3 and counts[bands[0]] > target and counts[bands[2]] > target:
            centre -= 2
        elif len(bands) == 3 and counts[bands[0]] < target and counts[bands[2]] < target:
            centre += 2
        else:
            residue, band = min((abs(counts[band] - target), band) for band in bands)
            if residue > SEARCH_WINDOW:
                raise SearchFailed(f"band search ends {residue} counts from the target at N = {ratio}, so band_fail would be set")
            return band, residue, table[band]
    raise SearchFailed(f"no band with the divider in place brackets the target at N = {ratio}")


def lock_point(corner, band, ratio, known, refine):
    """Control voltage at which the band runs at N x 125 MHz: a quadratic through the window's three points
    gives a guess, and where refine is set, a line through three points 5 mV apart around it gives the
    answer and the slope."""
    target = ratio * REFERENCE_HZ
    volts = numpy.array([point[0] for point in known])
    hertz = numpy.array([point[1] for point in known])
    curve = numpy.polyfit(volts, hertz - target, 2)
    roots = [root.real for root in numpy.roots(curve) if abs(root.imag) < 1e-9 and volts.min() <= root.real <= volts.max()]
    if not roots:
        raise SystemExit(f"presets: band {band} does not reach {target * 1e-9:.4f} GHz inside the preset span")
    guess = roots[0]
    if not refine:
        slope = numpy.polyval(numpy.polyder(curve), guess)
        print(f"presets: lock point {guess:.5f} V from the window's three points", flush=True)
        return guess, slope
    near = [guess - NEAR_MV * 1e-3, guess, guess + NEAR_MV * 1e-3]
    measured = loaded(corner, [(band, value) for value in near], ratio, LOCK_SETTLED_PPM)
    slope, offset = numpy.polyfit(near, measured, 1)
    answer = (target - offset) / slope
    residue = max(abs(f - (offset + slope * v)) for v, f in zip(near, measured)) / target
    print(f"presets: lock point {answer:.5f} V, guess {guess:.5f} V, straight within {residue * 1e6:.0f} ppm", flush=True)
    if residue > LOCK_TOLERANCE:
        raise SystemExit(f"presets: the tuning curve near {answer:.4f} V is not straight within {LOCK_TOLERANCE * 1e6:.0f} ppm")
    return answer, slope


def presets(corner, vdd):
    """Band, pump code and lock-point control voltage for each target."""
    low, middle, high = corner.preset_voltages()
    print(f"presets: replica presets {low:.4f}, {middle:.4f} and {high:.4f} V", flush=True)
    print(f"preset_span_v = {high - low:.4f}")
    print(f"preset_mid_ratio = {middle / vdd:.4f}")
    for name, ratio in TARGETS.items():
        try:
            guess, _ = band_search(corner, ratio, middle)
            band, residue, (f_low, f_mid, f_high) = loaded_search(corner, ratio, guess, (low, middle, high))
        except SearchFailed as error:
            if name == "lock":
                raise SystemExit(f"presets: {error}") from None
            print(f"presets: no {name} presets at this corner, {error}", flush=True)
            continue
        delta = count(f_high, ratio, CALIBRATION_CYCLES) - count(f_low, ratio, CALIBRATION_CYCLES)
        if delta < CALIBRATION_MIN_COUNT:
            raise SystemExit(f"presets: calibration counts differ by {delta}, so cal_fail would be set")
        code = round(K_CAL / delta) - 1
        if not 0 <= code <= 127:
            raise SystemExit(f"presets: calibration gives code {code}, so cal_fail would be set")
        volts, slope = lock_point(corner, band, ratio, [(low, f_low), (middle, f_mid), (high, f_high)], name == "lock")
        print(f"presets: N = {ratio}, band {band} ({residue} counts off, quick search {guess}), "
              f"calibration difference {delta} counts", flush=True)
        print(f"{name}_band = {band}")
        print(f"{name}_pump = {code}")
        print(f"{name}_vctrl = {volts:.5f}")
        print(f"{name}_kvco_mhz_per_v = {slope * 1e-6:.2f}")
        print(f"{name}_chord_mhz_per_v = {(f_high - f_low) / (high - low) * 1e-6:.2f}")
    print(f"presets: {corner.runs} ngspice runs")


def write(folders):
    """Gather the presets of every corner's run into the loop bench's start points."""
    table = {}
    for corner in CORNERS:
        logs = sorted(pathlib.Path(folders).glob(f"{corner}/**/command.log"))
        if not logs:
            raise SystemExit(f"presets: no run for corner {corner} under {folders}")
        text = logs[0].read_text(errors="replace")
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
        table[corner] = values
    lines = [
        f"# Generated by benches/presets.py (make presets) from the presets bench at each corner; do not edit.",
        "# Band: what band search keeps for N at v_mid. Pump: round(K_cal / calibration count difference) - 1.",
        "# vctrl: where that band runs at N x 125 MHz, the start of the filter's large capacitor. kvco: the",
        "# tuning slope there, in Hz/V.",
        f"ratio = {TARGETS['lock']}",
        'cosim = "build/cosim/nundax_loop_cosim.vvp"',
        "",
    ]
    for name, ratio in TARGETS.items():
        if name == "power":
            lines += ["# Power is read at 3.2 GHz (N = 25.6) with the loop closed at its lock point.", "[power]",
                      f"ratio = {ratio}", 'cosim = "build/cosim/nundax_loop_cosim_25p6.vvp"', ""]
        for corner in CORNERS:
            values = table[corner]
            if name == "power" and "power_band" not in values:
                lines += [f"# no power presets at {corner}: band search finds no band for N = {ratio} there", ""]
                continue
            try:
                entry = {key: values[f"{name}_{key}"] for key in ("band", "pump", "vctrl")}
                kvco = float(values[f"{name}_kvco_mhz_per_v"]) * 1e6
            except KeyError as missing:
                raise SystemExit(f"presets: the {corner} run printed no {missing}") from None
            section = f"power.{corner}" if name == "power" else corner
            lines += [f"[{section}]", f"band = {entry['band']}", f"pump = {entry['pump']}",
                      f"vctrl = {entry['vctrl']}", f"kvco = {kvco:.4e}", ""]
    (ROOT / GENERATED).write_text("\n".join(lines))
    print(f"presets: wrote {GENERATED}")


def main():
    parser = argparse.ArgumentParser(description="loop bench presets from band search and calibration")
    parser.add_argument("--write", metavar="FOLDER", help="gather the runs under FOLDER into the loop bench's presets")
    options = parser.parse_args()
    if options.write:
        write(options.write)
        return 0
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDD_LV")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"presets: {', '.join(missing)} not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(), pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                    float(os.environ["SIGNOFF_VDD_LV"]))
    presets(corner, float(os.environ["SIGNOFF_VDD"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
