#!/usr/bin/env python3
"""Ring band sweep"""

import collections
import concurrent.futures
import hashlib
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from nundax import ring_figures as rf  # noqa: E402
import slots  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANDS = 64
SIDES = {"low": -1, "mid": 0, "high": 1}
WINDOW = 0.44
MID_SHARE = 0.48
# At most 8 ps a step: against 5 ps it reads every band 0.06% (2 GHz) to 0.16% (4.2 GHz) lower and moves the
# carries by under 0.01 points, for 22% less CPU (ring_carries bench, tt, extracted: 112.5 s against 144.7 s)
STEP = 8e-12
STOP = 4.5e-9
SETTLE = 2e-9

# Power-up runs: the supplies ramp from zero over 5 ns and the ring is kicked at 45 ns, once the bias is up.
# The frequency is read over the last 2.5 ns, as long a window as an operating-point run's. Band 63 read
# 0.02% above its 200 ns figure at 150 ns at slow and 0.003% at tt, both above the operating point's (hand
# runs of the bench's deck, extracted ring with the plate pull-ups), so the shorter run can only enlarge
# start_diff_pct.
POWERUP_STOP = 150e-9
POWERUP_SETTLE = POWERUP_STOP - (STOP - SETTLE)

# The power-up leg powers the ring up once in each of SEQUENCE_PARTS runs, in the first band of its share, and
# then steps it through the rest of its share BAND_SETTLE apart, as band search steps a running ring. One
# 150 ns power-up for every band cost 47 minutes of ngspice CPU at tt. At slow a band reached across a carry
# settles slowly: band 16 ran 25% fast 5 ns after the step from band 15, and still 0.7% fast at 40 ns, with
# a time constant of about 8 ns (power-up leg, slow, extracted ring), so each band gets 80 ns.
BAND_SETTLE = 80e-9
SEQUENCE_PARTS = 2
BAND_EDGE = 100e-12

# ngspice processes that a sweep is split over, one thread each
PARTS = 4

# Waveforms of points run from the operating point, kept under a digest of all that sets them: the corner's
# header, the subcircuits that the deck reaches, the deck's own text and the point. The ring, ring_carries and
# model benches run many of the same points at a corner, so a point that another run has already simulated or
# claimed is copied or waited for rather than simulated again. make check points the sign-off's planted-fault
# copies at the tree's own store, so that a fault that leaves the ring's deck alone does not simulate it again,
# while a fault in the ring changes the digest and simulates its own points.
STORE = pathlib.Path(os.environ.get("NUNDAX_RING_STORE", ROOT / "build/ring_points"))
WAIT_POLL = 5

# Bands of the bottom sweep (row range_low_supply_low): band 7 lies about 9% above band 0, which holds the bottom
# of the range and every band that band search could keep near 2.4 GHz
BOTTOM_BANDS = 8

# The bias cell alone, whose vbn the ring deck takes as a nodeset
BIAS_DECK = """Bias cell alone
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
xbias vdda 0 ib_cp ib_vtoi vbn bias
rcp ib_cp 0 10k
rvtoi ib_vtoi 0 10k
.options rshunt=1e12
.control
op
let bias_vbn = v(vbn)
echo "bias_vbn = $&bias_vbn"
.endc
.end
"""

FAULTS = r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open|singular matrix"
RECOVERED = r"(?i)true gmin stepping completed|source stepping completed"


def log_faults(lines):
    """Fault lines of an ngspice log. A singular matrix met in dynamic gmin stepping is no fault when the
    operating point then converges by true gmin or source stepping before the next note. The OSDI models'
    debug lines can fall between them, so they are passed over."""
    faults = []
    for index, line in enumerate(lines):
        if not re.search(FAULTS, line):
            continue
        if re.search(r"(?i)singular matrix", line):
            following = [later for later in lines[index + 1:] if not re.search(r"OSDI\(debug\)", later)][:7]
            notes = [later for later in following if re.search(r"(?i)^\s*(note|warning):", later)]
            if any(re.search(RECOVERED, note) for note in notes[:3]):
                continue
        faults.append(line)
    return faults


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"ring_sweep: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def wave_name(band, side):
    return f"band{band:02d}_{side}.txt"


# One point's reading: frequency, control voltage and the current that vtoi took from the bias cell
Point = collections.namedtuple("Point", "ghz volts ib_vtoi")


# Codes on each side of every carry into band bits 3 to 5, where a bank unit that is wired or sized wrong
# shows as a step far beyond the others
CARRY_BITS = (3, 4, 5)


def carry_pairs():
    """(lower, upper) codes on each side of every carry into CARRY_BITS."""
    return [(upper - 1, upper) for upper in range(1, BANDS) if (upper & -upper).bit_length() - 1 in CARRY_BITS]


def carry_steps(middles):
    """Step of the frequency at v_mid across each carry, in percent of the lower code's, from {code: GHz}."""
    steps = []
    for lower, upper in carry_pairs():
        if lower not in middles or upper not in middles:
            raise rf.MeasurementError(f"the carry from band {lower} to {upper} was not simulated")
        if not middles[lower] > 0:
            raise rf.MeasurementError(f"band {lower} gives no frequency")
        steps.append((lower, upper, 100 * (middles[upper] - middles[lower]) / middles[lower]))
    return steps


def start_bands():
    """Bands of the start bench: every eighth band, the top band, and both sides of every carry into CARRY_BITS."""
    return sorted({*range(0, BANDS, 8), BANDS - 1, *(code for pair in carry_pairs() for code in pair)})


def start_diffs(operating, powerup):
    """Difference of each band's frequency from an operating point against its frequency from power-up, in
    percent of the latter, as (band, operating GHz, power-up GHz, percent), from two {band: GHz}."""
    if not operating or set(operating) != set(powerup):
        missing = sorted(set(operating) ^ set(powerup)) or "every band"
        raise rf.MeasurementError(f"the start runs do not pair up, missing {missing}")
    diffs = []
    for band in sorted(operating):
        for name, ghz in (("an operating point", operating[band]), ("power-up", powerup[band])):
            if not (math.isfinite(ghz) and ghz > 0):
                raise rf.MeasurementError(f"band {band} gives {ghz} GHz from {name}")
        diffs.append((band, operating[band], powerup[band], 100 * (operating[band] - powerup[band]) / powerup[band]))
    return diffs


def worst_start(diffs):
    """The row of start_diffs with the largest difference in either direction."""
    if not diffs:
        raise rf.MeasurementError("no band was run from both starts")
    return max(diffs, key=lambda row: abs(row[3]))


def every_point():
    """Band and side of every point of the full sweep, in the order that the deck runs them."""
    return [(band, side) for band in range(BANDS) for side in SIDES]


def deck(header, netlist, points=None, powerup=False, vbn=None):
    """The point template with the sweep appended as a control loop of alterparam and reset. With powerup, every
    point starts from zero with its supplies ramped, and only the end of its run is kept. Otherwise vbn, when
    given, is set as a nodeset for each point's operating point."""
    title, body = (ROOT / "benches/ring_point.sp").read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/vco.spice'}", body]
    if vbn is not None and not powerup:
        lines.append(f".nodeset v(vbn)={vbn:.4f}")
    lines += [".control", "set wr_singlescale", "save ph_p0 ph_n0 vctrl_source vib_vtoi#branch"]
    run = (f"tran {STEP:g} {POWERUP_STOP:g} {POWERUP_SETTLE - 0.5e-9:g} {STEP:g} uic" if powerup
           else f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
    for band, side in points or every_point():
        lines += [
            f"alterparam band = {band}",
            f"alterparam side = {SIDES[side]}",
            f"alterparam powerup = {int(powerup)}",
            "reset",
            run,
            f"wrdata {wave_name(band, side)} v(ph_p0)-v(ph_n0) v(vctrl_source) i(vib_vtoi)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias_guess(folder, header, netlist):
    """vbn of the bias cell alone at the corner.

    From zero, the operating point of the whole deck fails now and then on the bias cell (slow corner, band 56
    at the window's low end: gmin and source stepping both fail), and a nodeset on vbn lets it converge to the
    same solution as its neighbours. ngspice releases a nodeset after its first solution."""
    deck_path = folder / "bias_guess.sp"
    deck_path.write_text(BIAS_DECK.format(header=header, netlist=netlist))
    log = folder / "bias_guess.log"
    with open(log, "w") as out:
        done = subprocess.run(slots.command(["ngspice", "-b", deck_path.name]),
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    found = re.search(r"(?m)^bias_vbn = (\S+)\s*$", text)
    faults = log_faults(text.splitlines())
    try:
        vbn = float(found[1]) if found else math.nan
    except ValueError:
        vbn = math.nan
    if done.returncode or faults or not 0.5 < vbn < 1.3:
        detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
        raise SystemExit(f"ring_sweep: the bias cell alone gives no vbn (exit {done.returncode}), see {log.name}{detail}")
    return vbn


def subcircuits(text):
    """{name: block} of every subcircuit in a netlist, continuation lines joined."""
    blocks, name = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, blocks[words[1].lower()] = words[1].lower(), [line]
        elif name:
            blocks[name].append(line)
            if words and words[0].lower() == ".ends":
                name = None
    return {name: "\n".join(lines) for name, lines in blocks.items()}


def instanced(text):
    """Names of the subcircuits that the x lines of a netlist call."""
    names = set()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            names.add([word for word in words[1:] if "=" not in word][-1].lower())
    return names


def deck_digest(header, netlist, vbn):
    """Digest of all that sets an operating-point run's waveform apart from its band and side."""
    template = (ROOT / "benches/ring_point.sp").read_text() + (ROOT / "spice/vco.spice").read_text()
    blocks = subcircuits(pathlib.Path(netlist).read_text())
    reached, waiting = set(), instanced(template)
    while waiting:
        name = waiting.pop()
        if name in blocks and name not in reached:
            reached.add(name)
            waiting |= instanced(blocks[name])
    corner = [line for line in pathlib.Path(header).read_text().splitlines() if not line.startswith("*")]
    # drop the tree's own path, so that the sign-off's copies of the tree share the points
    point_deck = deck("HEADER", "NETLIST", [(0, "mid")], vbn=vbn).replace(str(ROOT), "ROOT")
    text = "\n".join([*corner, template, *(blocks[name] for name in sorted(reached)), point_deck])
    return hashlib.sha256(text.encode()).hexdigest()[:24]


def alive(claim):
    """Whether the process that wrote a claim file still runs."""
    try:
        os.kill(int(claim.read_text().split()[0]), 0)
    except (OSError, ValueError, IndexError):
        return False
    return True


def claim(store, points):
    """Split points into those this run must simulate, having claimed them, and those another run holds."""
    mine, theirs = [], []
    for band, side in points:
        name = wave_name(band, side)
        if (store / name).exists():
            theirs.append((band, side))
            continue
        # link a written claim into place, so that no run ever reads an empty one
        lock, draft = store / f"{name}.claim", store / f"{name}.claim.{os.getpid()}"
        draft.write_text(f"{os.getpid()}\n")
        try:
            try:
                os.link(draft, lock)
            except FileExistsError:
                if alive(lock):
                    theirs.append((band, side))
                    continue
                lock.unlink(missing_ok=True)
                os.link(draft, lock)
        finally:
            draft.unlink()
        mine.append((band, side))
    return mine, theirs


def publish(store, folder, points):
    """Copy clean waveforms into the store and drop their claims."""
    for band, side in points:
        name = wave_name(band, side)
        if (folder / name).exists():
            partial = store / f"{name}.{os.getpid()}"
            shutil.copyfile(folder / name, partial)
            os.replace(partial, store / name)
        (store / f"{name}.claim").unlink(missing_ok=True)


def simulate(folder, header, netlist, points=None, powerup=False):
    """Run the sweep split over PARTS ngspice processes, one thread each, and report each band as its last point
    lands. Every point starts from its own reset, so the split does not change a figure. Runs from the operating
    point go through the store: points already there or claimed by a running bench are copied from it."""
    points = points or every_point()
    last = {band: side for band, side in points}
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("band*_*.txt"), *folder.glob("ring_sweep*.sp"), *folder.glob("ring_sweep*.log"),
                *folder.glob("bias_guess.*")]:
        old.unlink()
    start = "from power-up" if powerup else "from the operating point"
    started = time.monotonic()
    vbn = None if powerup else bias_guess(folder, header, netlist)
    store = None if powerup else STORE / deck_digest(header, netlist, vbn)
    waiting, copied, failed, processes = list(last), 0, [], []
    todo = list(points)
    try:
        while todo:
            # claim what no other run holds, and simulate it
            if store:
                store.mkdir(parents=True, exist_ok=True)
                mine, theirs = claim(store, todo)
            else:
                mine, theirs = todo, []
            print(f"ring_sweep: simulating {len(mine)} points {start} in {folder.name}, {min(PARTS, len(mine))} "
                  f"processes, and taking {len(theirs)} from other runs at this corner", flush=True)
            size = math.ceil(len(mine) / PARTS) if mine else 1
            chunks = [mine[index:index + size] for index in range(0, len(mine), size)]
            running = []
            for chunk in chunks:
                name = f"ring_sweep_{len(processes)}"
                (folder / f"{name}.sp").write_text(deck(header, netlist, chunk, powerup, vbn))
                out = open(folder / f"{name}.log", "w")
                entry = (name, out, subprocess.Popen(slots.command(["ngspice", "-b", f"{name}.sp"]),
                                                     cwd=folder, stdout=out,
                                                     stderr=subprocess.STDOUT, env=os.environ | {"PDK": "ihp-sg13g2"}))
                processes.append(entry)
                running.append((entry, chunk))

            # report bands as they land, publish clean chunks, and copy other runs' points as they appear
            orphans = []
            while running or theirs:
                time.sleep(WAIT_POLL)
                for entry, chunk in list(running):
                    name, _, process = entry
                    if process.poll() is None:
                        continue
                    running.remove((entry, chunk))
                    clean = not process.returncode and not log_faults((folder / f"{name}.log").read_text(errors="replace").splitlines())
                    if store and clean:
                        publish(store, folder, chunk)
                    elif store:
                        failed.extend(chunk)
                for band, side in list(theirs):
                    name = wave_name(band, side)
                    # a claim is dropped only after its waveform is in place, so read the claim first
                    held = alive(store / f"{name}.claim")
                    if (store / name).exists():
                        shutil.copyfile(store / name, folder / name)
                        theirs.remove((band, side))
                        copied += 1
                    elif not held:
                        theirs.remove((band, side))
                        orphans.append((band, side))
                for band in [band for band in waiting if (folder / wave_name(band, last[band])).exists()]:
                    print(f"ring_sweep: band {band} in, {time.monotonic() - started:.0f} s", flush=True)
                    waiting.remove(band)
            todo = orphans
    finally:
        if store:
            for band, side in failed + [point for point in points if not (folder / wave_name(*point)).exists()]:
                lock = store / f"{wave_name(band, side)}.claim"
                if lock.exists() and lock.read_text().split()[:1] == [str(os.getpid())]:
                    lock.unlink()
    if copied:
        print(f"ring_sweep: {copied} points copied from the store, simulated by another run of this deck", flush=True)

    finish(folder, processes, "sweep", started)


def finish(folder, processes, what, started):
    """Wait for every process, fail on any exit code or fault line in its log, and print the CPU so far.
    ngspice carries on after a failed point, so each log is read as well as each exit code."""
    failed = []
    for name, out, process in processes:
        process.wait()
        out.close()
        faults = log_faults((folder / f"{name}.log").read_text(errors="replace").splitlines())
        if process.returncode or faults:
            detail = "".join(f"\n  | {line[:160]}" for line in faults[:5])
            failed.append(f"{name} (exit {process.returncode}), see {name}.log{detail}")
    if failed:
        raise SystemExit("ring_sweep: ngspice stopped in " + "; ".join(failed))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ring_sweep: {what} done in {time.monotonic() - started:.0f} s, "
          f"{children.ru_utime + children.ru_stime:.0f} s of ngspice CPU so far", flush=True)


def wave_data(path):
    """Time, phase, vctrl and ib_vtoi columns of a written waveform."""
    if not path.exists():
        raise rf.MeasurementError(f"{path.name} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise rf.MeasurementError(f"{path.name} does not read: {error}") from None
    if data.shape[1] != 4:
        raise rf.MeasurementError(f"{path.name} holds {data.shape[1]} columns instead of time, phase, vctrl and ib_vtoi")
    return data


def window_point(data, expected_volts, start, stop, name):
    """Frequency in GHz, control voltage and vtoi's bias current over the whole cycles between start and stop."""
    inside = data[(data[:, 0] >= start - 1e-9) & (data[:, 0] <= stop)]
    if inside.shape[0] < 2 or inside[-1, 0] < stop - 0.1e-9:
        raise rf.MeasurementError(f"{name} does not reach {stop * 1e9:.1f} ns")
    ghz = rf.frequency(inside[:, 0], inside[:, 1], start) * 1e-9
    after = inside[inside[:, 0] > start]
    volts = float(numpy.median(after[:, 2]))
    if abs(volts - expected_volts) > 1e-3:
        raise rf.MeasurementError(f"{name} ran at vctrl {volts:.4f} V instead of {expected_volts:.4f} V")
    ib_vtoi = float(numpy.median(after[:, 3]))
    if not 1e-6 < ib_vtoi < 500e-6:
        raise rf.MeasurementError(f"{name} gives vtoi {ib_vtoi * 1e6:.3f} uA from the bias cell")
    return Point(ghz, volts, ib_vtoi)


def point(path, expected_volts, settle=SETTLE):
    """Frequency in GHz, control voltage and vtoi's bias current of one point's waveform after settle."""
    data = wave_data(path)
    return window_point(data, expected_volts, settle, data[-1, 0], path.name)


def sequence_ends(count):
    """End of each band's slot in a power-up run that steps through count bands."""
    return [POWERUP_STOP + index * BAND_SETTLE for index in range(count)]


def sequence_shares(bands):
    """The bands of the start bench split into SEQUENCE_PARTS runs of neighbouring bands."""
    size = math.ceil(len(bands) / SEQUENCE_PARTS)
    return [bands[index:index + size] for index in range(0, len(bands), size)]


def sequence_name(bands):
    return f"powerup_from_band{bands[0]:02d}.txt"


def sequence_deck(header, netlist, bands):
    """The point template from power-up, its band bits stepping through bands at the ends of sequence_ends."""
    title, body = (ROOT / "benches/ring_point.sp").read_text().split("\n", 1)
    ends = sequence_ends(len(bands))
    sources = []
    for bit in range(6):
        levels = ["{vdd_lv}" if band >> bit & 1 else "0" for band in bands]
        schedule = ["0 0", f"{{ramp}} {levels[0]}"]
        for index in range(1, len(bands)):
            schedule += [f"{ends[index - 1]:.4e} {levels[index - 1]}", f"{ends[index - 1] + BAND_EDGE:.4e} {levels[index]}"]
        sources.append(f"vb{bit} b{bit}_source 0 pwl({' '.join(schedule)})")
    lines = [line for line in body.splitlines() if not re.match(r"vb[0-5] ", line)]
    if len(lines) != len(body.splitlines()) - 6:
        raise SystemExit("ring_sweep: benches/ring_point.sp no longer holds the six band sources vb0 to vb5")
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/vco.spice'}", *lines, *sources,
             ".control", "set wr_singlescale", "save ph_p0 ph_n0 vctrl_source vib_vtoi#branch",
             f"alterparam band = {bands[0]}", "alterparam side = 0", "alterparam powerup = 1", "reset",
             f"tran {STEP:g} {ends[-1]:.4e} {POWERUP_SETTLE - 0.5e-9:.4e} {STEP:g} uic",
             f"wrdata {sequence_name(bands)} v(ph_p0)-v(ph_n0) v(vctrl_source) i(vib_vtoi)", ".endc", ".end", ""]
    return "\n".join(lines)


def sequence_points(path, bands, expected_volts):
    """{band: Point} over the last STOP - SETTLE of each band's slot in a power-up sequence's waveform."""
    data = wave_data(path)
    return {band: window_point(data, expected_volts, end - (STOP - SETTLE), end, f"{path.name}, band {band}")
            for band, end in zip(bands, sequence_ends(len(bands)))}


def simulate_sequences(folder, header, netlist, bands):
    """Run the power-up sequences side by side, one ngspice process each."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("powerup_from_band*.txt"), *folder.glob("sequence_*.sp"), *folder.glob("sequence_*.log")]:
        old.unlink()
    shares = sequence_shares(bands)
    print(f"ring_sweep: {len(bands)} bands from power-up in {len(shares)} runs, each powered up in its first band "
          f"and stepped {BAND_SETTLE * 1e9:g} ns a band", flush=True)
    started = time.monotonic()
    processes = []
    for part, share in enumerate(shares):
        name = f"sequence_{part}"
        (folder / f"{name}.sp").write_text(sequence_deck(header, netlist, share))
        out = open(folder / f"{name}.log", "w")
        processes.append((name, out, subprocess.Popen(slots.command(["ngspice", "-b", f"{name}.sp"]),
                                                      cwd=folder, stdout=out,
                                                      stderr=subprocess.STDOUT, env=os.environ | {"PDK": "ihp-sg13g2"})))
    finish(folder, processes, "power-up runs", started)
    return shares


def measure(folder, middle, bands=range(BANDS)):
    """Table of band, control voltage and frequency in GHz from every point's waveform, and each point's bias
    current into vtoi."""
    table, currents = [], []
    for band in bands:
        for side, sign in SIDES.items():
            reading = point(folder / wave_name(band, side), middle + sign * WINDOW)
            table.append((band, reading.volts, reading.ghz))
            currents.append(reading.ib_vtoi)
    return table, currents


def bias_note(currents, start="from the operating point"):
    """Line that gives the bias current that vtoi took over a set of points."""
    return (f"ring_sweep: vtoi took {numpy.median(currents) * 1e6:.3f} uA from the bias cell {start} "
            f"({min(currents) * 1e6:.3f} to {max(currents) * 1e6:.3f} uA over {len(currents)} points)")


def held_figures(table):
    try:
        return rf.ring_figures(table)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None


def print_bands(table, figures):
    """Print one line a band, then the worst pairs."""
    sweep = rf.bands(table)
    for lower, upper in zip(sweep, [*sweep[1:], None]):
        step = f", step {100 * (upper.mid_ghz - lower.mid_ghz) / lower.mid_ghz:+.2f}%" if upper else ""
        overlap = f", overlap {rf.overlap_pct(lower, upper):.1f}%" if upper and lower.span_ghz > 0 else ""
        print(f"band {lower.code:2d}: {lower.low_ghz:.4f} {lower.mid_ghz:.4f} {lower.high_ghz:.4f} GHz, "
              f"span {lower.span_pct:.2f}%{step}{overlap}")
    print(f"worst overlap between bands {figures.overlap_band} and {figures.overlap_band + 1}, "
          f"worst step between bands {figures.step_band} and {figures.step_band + 1}, narrowest band {figures.span_band}")


def print_held(figures):
    """Print the held range and its gaps."""
    print(f"held after band search from {figures.fmin_ghz:.4f} GHz in band {figures.fmin_band} "
          f"to {figures.fmax_ghz:.4f} GHz in band {figures.fmax_band}")
    low, high = rf.RANGE_GHZ
    for start, end in figures.gaps:
        print(f"not held from {start:.4f} to {end:.4f} GHz")
    if not figures.gaps:
        print(f"no gap from {low} to {high} GHz")


def report(table):
    """Print one line a band, the held range and its gaps, then the figures."""
    figures = held_figures(table)
    print_bands(table, figures)
    print_held(figures)
    print(f"fmin_ghz = {figures.fmin_ghz:.5f}")
    print(f"fmax_ghz = {figures.fmax_ghz:.5f}")
    print(f"curve_fmin_ghz = {figures.curve_fmin_ghz:.5f}")
    print(f"curve_fmax_ghz = {figures.curve_fmax_ghz:.5f}")
    print(f"overlap_pct = {figures.overlap_pct:.3f}")
    print(f"max_step_pct = {figures.max_step_pct:.4f}")
    print(f"min_span_pct = {figures.min_span_pct:.4f}")


def carries(settings, folder, middle):
    """The ring at v_mid on each side of every carry into band bits 3 to 5, and the largest step across one."""
    points = [(code, "mid") for pair in carry_pairs() for code in pair]
    simulate(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], points)
    try:
        readings = {code: point(folder / wave_name(code, side), middle) for code, side in points}
        middles = {code: reading.ghz for code, reading in readings.items()}
        steps = carry_steps(middles)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None
    print(bias_note([reading.ib_vtoi for reading in readings.values()]))
    for lower, upper, step in steps:
        print(f"carry from band {lower} to {upper}: {middles[lower]:.4f} to {middles[upper]:.4f} GHz, step {step:+.2f}%")
    print(f"carry_step_pct = {max(abs(step) for _, _, step in steps):.4f}")


def start_figures(operating, place, shares, middle):
    """Print each band of start_bands from the operating point against the power-up runs in place, and the
    largest difference between the two, from {band: Point} of the operating-point runs."""
    readings = {"the operating point": operating}
    try:
        readings["power-up"] = {band: reading for share in shares
                                for band, reading in sequence_points(place / sequence_name(share), share, middle).items()}
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: from power-up, {error}") from None
    runs = list(readings)
    for name in runs:
        print(bias_note([reading.ib_vtoi for reading in readings[name].values()], f"from {name}"), flush=True)
    try:
        diffs = start_diffs(*({band: reading.ghz for band, reading in readings[name].items()} for name in runs))
        worst = worst_start(diffs)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None
    for band, operating_ghz, powerup_ghz, diff in diffs:
        print(f"band {band}: {operating_ghz:.4f} GHz from the operating point, {powerup_ghz:.4f} GHz from power-up, "
              f"difference {diff:+.3f}%")
    print(f"largest difference in band {worst[0]}")
    print(f"start_diff_pct = {abs(worst[3]):.4f}")


def operating_starts(folder, middle):
    """{band: Point} at v_mid in the bands of start_bands, from the sweep's waveforms in folder."""
    try:
        return {band: point(folder / wave_name(band, "mid"), middle) for band in start_bands()}
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: from the operating point, {error}") from None



def bottom(settings, folder, middle):
    """The lowest BOTTOM_BANDS bands at the window's ends and middle, and the bottom of the range that they hold."""
    points = [(band, side) for band in range(BOTTOM_BANDS) for side in SIDES]
    simulate(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], points)
    try:
        table, currents = measure(folder, middle, range(BOTTOM_BANDS))
        figures = rf.ring_figures(table)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None
    print(bias_note(currents))
    print_bands(table, figures)
    print(f"held after band search from {figures.fmin_ghz:.4f} GHz in band {figures.fmin_band} up, "
          f"the sweep ending at band {BOTTOM_BANDS - 1}")
    print(f"fmin_ghz = {figures.fmin_ghz:.5f}")
    print(f"curve_fmin_ghz = {figures.curve_fmin_ghz:.5f}")


def main():
    settings = environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    middle = MID_SHARE * float(settings["SIGNOFF_VDD"])
    print(f"ring_sweep: corner {settings['SIGNOFF_CORNER']}, window {middle - WINDOW:.3f} to {middle + WINDOW:.3f} V", flush=True)
    if "--carries" in sys.argv[1:]:
        return carries(settings, folder, middle)
    if "--bottom" in sys.argv[1:]:
        return bottom(settings, folder, middle)

    # Sweep every band beside the power-up runs of the start legs, which take the longest single processes of
    # the ring's benches and so start with it
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        powerup = pool.submit(simulate_sequences, folder / "powerup", header, netlist, start_bands())
        simulate(folder, header, netlist)
        shares = powerup.result()

    try:
        table, currents = measure(folder, middle)
    except rf.MeasurementError as error:
        raise SystemExit(f"ring_sweep: {error}") from None
    print(bias_note(currents))
    report(table)
    start_figures(operating_starts(folder, middle), folder / "powerup", shares, middle)


if __name__ == "__main__":
    main()
