# Co-simulation of the loop bench logic in ngspice

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nundax import loop_metrics as lm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD_LV = 1.2
RING_PS = 357.143
MODULUS = 22
PHASE_ERROR_NS = 0.6
ENABLE_LEAD_NS = 3.0


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_deck(folder, deck):
    """Run one deck in its own folder with the kit's ngspice settings; return the log."""
    shutil.copy(CASES / deck, folder / deck)
    print(f"cosim: running {deck}", flush=True)
    done = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error|simulation\(s\) aborted", log), log[-2000:]
    return log


def test_reference_placement(tmp_path):
    """The generated reference keeps an 8 ns period and starts 0.6 ns ahead of a known divided edge."""
    subprocess.run([tool("iverilog"), "-g2012", "-s", "nundax_loop_cosim", "-o", str(tmp_path / "logic.vvp"),
                    "-Pnundax_loop_cosim.N_INT=22", "-Pnundax_loop_cosim.N_FRAC=0", "-Pnundax_loop_cosim.DITHER=0",
                    str(ROOT / "benches" / "loop_cosim.sv"), str(ROOT / "rtl" / "nundax_mash.sv")], check=True)
    log = run_deck(tmp_path, "reference_placement.sp")
    assert "reference placed at" in log, log[-2000:]

    data = np.loadtxt(tmp_path / "placement.txt")
    time, divided, reference, enable, preset = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    divided_edges = lm.rising_edges(time, divided, VDD_LV / 2, 0.1)
    reference_edges = lm.rising_edges(time, reference, VDD_LV / 2, 0.1)
    enable_edges = lm.rising_edges(time, enable, VDD_LV / 2, 0.1)
    print(f"cosim: {divided_edges.size} divided edges, {reference_edges.size} reference edges", flush=True)

    # Check the mean period tightly and each cycle to 2 ps. The bridge renders each Verilog edge as a ramp
    # on ngspice's own time steps, which moves single crossings by up to a step.
    periods = np.diff(reference_edges)
    assert reference_edges.size >= 20
    assert abs((reference_edges[-1] - reference_edges[0]) / periods.size - 8e-9) < 0.05e-12
    assert np.all(np.abs(periods - 8e-9) < 2e-12), periods

    # first edge against the divided edge after it, and the enable before it
    first = reference_edges[0]
    later = divided_edges[divided_edges > first]
    assert later.size, "no divided edge follows the first reference edge"
    lead = later[0] - first
    print(f"cosim: first reference edge {first * 1e9:.4f} ns, {lead * 1e12:.1f} ps ahead of the divided edge", flush=True)
    assert abs(lead - PHASE_ERROR_NS * 1e-9) < 10e-12
    assert enable_edges.size == 1
    assert abs(first - enable_edges[0] - ENABLE_LEAD_NS * 1e-9) < 10e-12

    # the preset holds v_mid until the pump is enabled, and is released with it
    released = lm.rising_edges(time, -preset, -VDD_LV / 2, 0.1)
    assert preset[(time > 1e-9) & (time < enable_edges[0] - 1e-9)].min() > 0.9 * VDD_LV
    assert released.size == 1 and abs(released[0] - enable_edges[0]) < 10e-12

    # the divided edge it was placed on is a real one, not a guess between edges
    period = MODULUS * RING_PS * 1e-12
    assert np.min(np.abs(divided_edges - (first + lead))) < 1e-12
    assert np.allclose(np.diff(divided_edges), period, atol=1e-12)


def test_edge_count(tmp_path):
    """Every analog rising edge clocks the co-simulated logic exactly once."""
    subprocess.run([tool("iverilog"), "-g2012", "-s", "edge_counter", "-o", str(tmp_path / "count.vvp"),
                    str(CASES / "edge_counter.sv")], check=True)
    log = run_deck(tmp_path, "edge_count.sp")
    match = re.search(r"(?m)^counted\s*=\s*(\S+)", log)
    assert match, log[-2000:]
    print(f"cosim: counted {float(match[1]):.0f} edges of 25", flush=True)
    assert round(float(match[1])) == 25


def test_bridges_have_one_threshold():
    """Every bridge into co-simulated logic in the benches and test decks has in_low equal to in_high."""
    decks = [path for folder in (ROOT / "benches", CASES) for path in folder.glob("*.sp")]
    checked = 0
    for deck in decks:
        text = deck.read_text().replace("\n+", " ")
        if "d_cosim" not in text:
            continue
        models = re.findall(r"(?im)^\.model\s+\S+\s+adc_bridge\b(.*)$", text)
        # the settling deck clocks its logic from a digital oscillator, with no bridge in between
        if not models and re.search(r"(?im)^a\w+\s+\S+\s+\S+\s+oscillator\b", text):
            continue
        assert models, f"{deck.name} co-simulates logic with no adc_bridge"
        for model in models:
            low = re.search(r"in_low\s*=\s*(\S+)", model)
            high = re.search(r"in_high\s*=\s*(\S+)", model)
            assert low and high, f"{deck.name}: an adc_bridge leaves a threshold at its default"
            assert low[1] == high[1], f"{deck.name}: in_low {low[1]} differs from in_high {high[1]}"
            checked += 1
    assert checked >= 3
