# Co-simulation of the loop bench logic in ngspice

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nundax import loop_metrics as lm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
CASES = ROOT / "tests" / "cases"
VDD_LV = 1.2
RING_PS = 357.143
MODULUS = 22
PHASE_ERROR_NS = 0.6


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


def compile_logic(folder, *parameters):
    """The loop bench logic as the decks co-simulate it, with its output record."""
    settings = ["DRIVE_REFERENCE=0", 'RECORD="logic_outputs.txt"', *parameters]
    subprocess.run([tool("iverilog"), "-g2012", "-s", "nundax_loop_cosim", "-o", str(folder / "logic.vvp"),
                    *(f"-Pnundax_loop_cosim.{setting}" for setting in settings),
                    str(ROOT / "benches" / "loop_cosim.sv"), str(ROOT / "rtl" / "nundax_mash.sv")], check=True)


def test_reference_placement(tmp_path):
    """The logic prints a reference edge 0.6 ns ahead of a known divided edge and changes its outputs only in
    answer to divided edges, and the loop decks' control block moves the sources there within the same run."""
    import loop
    compile_logic(tmp_path, "N_INT=22", "N_FRAC=0", "DITHER=0")
    names = ["div_clk", "ref_clk", "enable_clk", "preset_clk", "cp_en", "ref_out", "preset1", "p0", "p1", "p2", "p3"]
    deck = (CASES / "reference_placement.sp").read_text()
    (tmp_path / "reference_placement.sp").write_text(loop.with_control(deck, loop.control(names, VDD_LV)))

    # run with the log where the control block reads it
    print("cosim: running reference_placement.sp", flush=True)
    with open(tmp_path / "loop.log", "w") as out:
        done = subprocess.run([tool("ngspice"), "-b", "reference_placement.sp"], cwd=tmp_path, stdout=out,
                              stderr=subprocess.STDOUT, timeout=600)
    log = (tmp_path / "loop.log").read_text()
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error|simulation\(s\) aborted", log), log[-2000:]
    match = re.search(r"divided edge due at (\S+) ns, reference placed at (\S+) ns", log)
    assert match, log[-2000:]
    due, placed = float(match[1]) * 1e-9, float(match[2]) * 1e-9
    data = lm.read_wrdata(tmp_path / "waves.txt", names)
    divided_edges = lm.rising_edges(data["time"], data["div_clk"], VDD_LV / 2, 0.1)
    print(f"cosim: divided edge due at {due * 1e9:.4f} ns, reference placed at {placed * 1e9:.4f} ns", flush=True)

    # the predicted edge is a real one and the reference leads it by the phase error
    period = MODULUS * RING_PS * 1e-12
    assert np.min(np.abs(divided_edges - due)) < 2e-12
    assert abs(due - placed - PHASE_ERROR_NS * 1e-9) < 1e-15
    assert np.allclose(np.diff(divided_edges), period, atol=1e-12)

    # the run looked more than once and placed the sources at the first look after the logic printed
    looks = (tmp_path / "placement.log").read_text().splitlines()
    print(f"cosim: {len(looks)} looks, the last: {looks[-1]}", flush=True)
    assert len(looks) >= 2 and all("no placement yet" in line for line in looks[:-1]) and "placed," in looks[-1]
    assert loop.placement(tmp_path) == pytest.approx((placed, placed - 3e-9), abs=1e-15)

    # nothing but the program bits changes, and only right after a divided edge
    times, words = lm.read_logic_outputs(tmp_path / "logic_outputs.txt")
    assert times.size >= 1
    for bit in range(4, 9):
        assert lm.logic_edges(times, words, bit)[0].size == 0, f"output bit {bit} changed"
    for name in ("ref_out", "cp_en", "preset1"):
        assert data[name].max() < 0.1 * VDD_LV, f"{name} left its low level"
    after = times[:, None] - divided_edges[None, :]
    assert np.all(np.any((after >= 0) & (after < 0.1e-9), axis=1)), "an output changed away from a divided edge"

    # the reference on its place with an 8 ns period, the enable 3 ns ahead and the preset released with it
    reference_edges = lm.rising_edges(data["time"], data["ref_clk"], VDD_LV / 2, 0.1)
    assert reference_edges.size >= 20
    assert abs(reference_edges[0] - placed - 40e-12) < 1e-12
    assert np.allclose(np.diff(reference_edges), 8e-9, atol=1e-12)
    enable = lm.rising_edges(data["time"], data["enable_clk"], VDD_LV / 2, 0.1)
    release = lm.rising_edges(data["time"], -data["preset_clk"], -VDD_LV / 2, 0.1)
    assert enable.size == 1 and abs(enable[0] - (placed - 3e-9) - 40e-12) < 1e-12
    assert release.size == 1 and abs(release[0] - enable[0]) < 1e-12
    lead = due - reference_edges[0]
    print(f"cosim: first reference edge {reference_edges[0] * 1e9:.4f} ns, {lead * 1e12:.1f} ps ahead of the divided edge", flush=True)


def test_lost_edge_fails_the_count(tmp_path):
    """A program bit pulse that never reaches the analog side fails the bench's edge count with a plain message,
    and the bits that arrived pass it."""
    import loop
    compile_logic(tmp_path, "RELEASE_NS=20")
    run_deck(tmp_path, "lost_edge.sp")
    data = lm.read_wrdata(tmp_path / "waves.txt", ["p0", "p1", "p2", "p3"])
    times, words = lm.read_logic_outputs(tmp_path / "logic_outputs.txt")

    # the fixture's gate, from 143 to 154 ns, holds exactly one whole pulse of p0
    sent, levels = lm.logic_edges(times, words, 0)
    inside = (sent > 143e-9) & (sent < 154e-9 - 0.5e-9)
    assert list(levels[inside]) == [1, 0], f"the gate no longer holds one pulse of p0: {sent * 1e9}, {levels}"
    for bit in range(1, 4):
        count = lm.count_edges(lm.logic_edges(times, words, bit),
                               lm.level_edges(data["time"], data[f"p{bit}"], VDD_LV / 2, 0.1 * VDD_LV),
                               until=data["time"][-1] - 2e-9)
        assert count.ok, f"p{bit}: {count}"

    with pytest.raises(lm.MeasurementError) as failure:
        loop.check_outputs(tmp_path, data, VDD_LV, "lost-edge")
    message = str(failure.value)
    print(f"cosim: {message}", flush=True)
    assert "p0 sent" in message and f"{sent[inside][0] * 1e9:.3f} ns never reached the analog side" in message
    assert "p1" not in message and "p2" not in message and "p3" not in message


def test_divider_states(tmp_path):
    """The settling run's divider, an XSPICE state machine, counts each word it loads and holds its output low
    for the last seven ring cycles of every division."""
    import loop
    (tmp_path / "divider.states").write_text(loop.divider_states())
    run_deck(tmp_path, "divider_states.sp")
    data = lm.read_wrdata(tmp_path / "waves.txt", ["ring", "divided"])
    ring = lm.rising_edges(data["time"], data["ring"], VDD_LV / 2, 0.1)
    rises = lm.rising_edges(data["time"], data["divided"], VDD_LV / 2, 0.1)
    falls = lm.rising_edges(data["time"], -data["divided"], -VDD_LV / 2, 0.1)
    counts = [int(np.count_nonzero((ring > start) & (ring <= stop))) for start, stop in zip(rises[:-1], rises[1:])]
    print(f"cosim: divisions of {counts}", flush=True)

    # the word loaded at each divided edge is the one on the bits at that edge
    words = np.where(rises[:-1] < 40e-9, 22, 25)
    assert counts == list(words), counts
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        assert fall.size == 1
        assert np.count_nonzero((ring > fall[0]) & (ring <= stop)) == loop.LOW_CYCLES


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
