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

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_tiehi", "sg13g2_tielo")
PRESETS = ROOT / "tests/cases/loop_presets.toml"
CYCLES = 16
VECTORS = ["vctrl", "ref_in", "up", "dn", "vdda", "c1_top", "dump"]


def settings():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"refspur: {', '.join(missing)} not set")
    return [os.environ[name] for name in names]


def simulate(folder, header, netlist):
    """Write the deck and run ngspice on it; True when it ran clean."""
    title, body = (ROOT / "benches/refspur.sp").read_text().split("\n", 1)
    deck = folder / "refspur.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", body]))
    (folder / "refspur.txt").unlink(missing_ok=True)
    log = folder / "refspur.log"
    print(f"refspur: running ngspice in {folder.name}", flush=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|cannot open", line)]
    if done.returncode or bad or not (folder / "refspur.txt").exists():
        print(f"refspur: ngspice stopped, see {log.name}")
        sys.stdout.write("".join(f"  | {line[:160]}\n" for line in bad[:5]))
        return False
    return True


def main():
    header, netlist, run_dir, corner = settings()
    folder = pathlib.Path(run_dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    code, gain = spur.loop_presets(PRESETS, corner)

    # simulate detector, pump and filter at the corner, with the pump code that calibration gives there
    (folder / "kit_cells.spice").write_text(standard_cells(KIT_CELLS))
    ties = [f"xtiep{bit} pump{bit} vdd_logic 0 sg13g2_{'tiehi' if code >> bit & 1 else 'tielo'}" for bit in range(7)]
    (folder / "pump_code.spice").write_text("\n".join(ties) + "\n")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not simulate(folder, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()):
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60

    # find the reference edges and check that the detector fired on each
    data = lm.read_wrdata(folder / "refspur.txt", VECTORS)
    time = data["time"]
    vdda = float(numpy.median(data["vdda"]))
    logic = float(data["ref_in"].max())
    edges = lm.rising_edges(time, data["ref_in"], logic / 2, logic / 10)
    if edges.size < CYCLES + 1:
        raise lm.MeasurementError(f"the reference has {edges.size} edges, fewer than {CYCLES + 1}")
    start, stop = edges[-CYCLES - 1], edges[-1]
    for name in ("up", "dn"):
        pulses = lm.rising_edges(time, data[name], vdda / 2, vdda / 10)
        count = numpy.count_nonzero((pulses >= start) & (pulses < stop))
        if count != CYCLES:
            raise lm.MeasurementError(f"{name} pulsed {count} times in the {CYCLES} cycles of the window")

    # measure the ripple and convert it to a sideband
    reference_hz = CYCLES / (stop - start)
    result = spur.ripple(time, data["vctrl"], edges, CYCLES)
    window = (time >= start) & (time <= stop)
    print(f"refspur: window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, vctrl {data['vctrl'][window].mean():.4f} V, "
          f"pump code {code}, K_vco {gain * 1e-6:.0f} MHz/V", flush=True)
    print(f"refspur: ripple in each half {result.halves_v[0] * 1e6:.2f} and {result.halves_v[1] * 1e6:.2f} uV", flush=True)
    print(f"spur_dbc = {spur.spur_dbc(gain, result.amplitude_v, reference_hz):.2f}")
    print(f"ripple_uv = {result.amplitude_v * 1e6:.3f}")
    print(f"drift_uv_per_cycle = {result.drift_v_per_cycle * 1e6:.3f}")
    print(f"cpu_minutes = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasurementError as error:
        print(f"refspur: no figures, {error}")
        sys.exit(1)
