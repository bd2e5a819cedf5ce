"""Phase spacing bench: measurement, presets and run settings"""

import importlib.util
import math
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches" / "phases.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HERTZ = 3.2e9
PERIOD = 1 / HERTZ


def outputs(errors_deg, levels=None, order=1, cycles=40, start=0.0, points=400, hertz=HERTZ):
    """Eight differential outputs, phase k rising at order x k x 45 deg plus its error, sampled at uneven steps.

    A level lowers an output's sine before it is limited, which moves its rising crossing later and its
    falling crossing earlier, each by asin(level)."""
    generator = numpy.random.default_rng(7)
    stop = start + cycles / hertz
    time = numpy.sort(numpy.concatenate(([start, stop], generator.uniform(start, stop, cycles * points))))
    levels = numpy.zeros(8) if levels is None else numpy.asarray(levels, dtype=float)
    waves = []
    for k in range(8):
        place = math.radians(order * k * 45 + errors_deg[k])
        waves.append(numpy.tanh(3 * (numpy.sin(2 * math.pi * hertz * time - place) - levels[k])))
    return time, numpy.array(waves)


def test_even_phases_give_no_error():
    print("eight outputs 45 deg apart")
    time, waves = outputs([0] * 8)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    assert figures["order"] == 1
    assert figures["freq_ghz"] == pytest.approx(3.2, rel=1e-6)
    assert numpy.abs(figures["rise"]).max() < 2e-3
    assert numpy.abs(figures["fall"]).max() < 2e-3


def test_known_errors_give_their_spacings():
    print("phase 3 late by 2 deg and phase 6 early by 1.5 deg")
    errors = [0, 0, 0, 2.0, 0, 0, -1.5, 0]
    time, waves = outputs(errors)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    expected = numpy.array([0, 0, 2.0, -2.0, 0, -1.5, 1.5, 0])
    assert figures["rise"] == pytest.approx(expected, abs=2e-3)
    assert figures["fall"] == pytest.approx(expected, abs=2e-3)


def test_an_error_on_phase_zero_moves_both_neighbours():
    print("phase 0 early by 1 deg, so every other phase is late against it")
    errors = [-1.0, 0, 0, 0, 0, 0, 0, 0]
    time, waves = outputs(errors)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    expected = numpy.array([1.0, 0, 0, 0, 0, 0, 0, -1.0])
    assert figures["rise"] == pytest.approx(expected, abs=2e-3)


def test_falling_crossings_are_measured_on_their_own():
    print("phase 2's rising crossing 1.5 deg late and its falling crossing 1.5 deg early")
    levels = [0, 0, math.sin(math.radians(1.5)), 0, 0, 0, 0, 0]
    time, waves = outputs([0] * 8, levels=levels)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    assert figures["rise"][1] == pytest.approx(1.5, abs=2e-3)
    assert figures["rise"][2] == pytest.approx(-1.5, abs=2e-3)
    assert figures["fall"][1] == pytest.approx(-1.5, abs=2e-3)
    assert figures["fall"][2] == pytest.approx(1.5, abs=2e-3)


def test_reversed_order_is_found():
    print("phase k + 1 leads phase k")
    errors = [0, 0, 0, 0, 1.0, 0, 0, 0]
    time, waves = outputs(errors, order=-1)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    assert figures["order"] == -1
    # phase 4 lags its place by 1 deg, so it lies 1 deg nearer phase 3 and 1 deg further from phase 5
    expected = numpy.array([0, 0, 0, -1.0, 1.0, 0, 0, 0])
    assert figures["rise"] == pytest.approx(expected, abs=2e-3)


def test_frequency_of_a_slow_ring():
    print("ring at 3.1 GHz")
    time, waves = outputs([0] * 8, hertz=3.1e9)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    assert figures["freq_ghz"] == pytest.approx(3.1, rel=1e-6)


def test_outputs_out_of_order_fail():
    print("phases 2 and 3 swapped")
    errors = [0, 0, 45, -45, 0, 0, 0, 0]
    time, waves = outputs(errors)
    with pytest.raises(bench.MeasurementError, match="not in order"):
        bench.measure(time, waves, start=1e-9, cycles=32)


def test_too_short_a_run_fails():
    print("ten cycles where the window needs 33 crossings")
    time, waves = outputs([0] * 8, cycles=10)
    with pytest.raises(bench.MeasurementError, match="fewer than"):
        bench.measure(time, waves, start=0.5e-9, cycles=32)


def test_report_fails_off_frequency(capsys):
    print("ring 1.5% slow")
    time, waves = outputs([0] * 8, hertz=3.2e9 * 0.985)
    figures = bench.measure(time, waves, start=1e-9, cycles=32)
    assert bench.report(figures) == 1
    text = capsys.readouterr().out
    assert "freq_ghz = 3.15200" in text
    assert "spacing_error_deg" not in text


def test_report_prints_the_worst_of_both_edges(capsys):
    print("phase 3 late by 1 deg on both edges, phase 6's falling crossing 2 deg early and its rising one 2 deg late")
    levels = [0, 0, 0, 0, 0, 0, math.sin(math.radians(2.0)), 0]
    time, waves = outputs([0, 0, 0, 1.0, 0, 0, -4.0, 0], levels=levels)
    assert bench.report(bench.measure(time, waves, start=1e-9, cycles=32)) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # rising: phase 6 at -2 deg, spacings 5-6 and 6-7 off by 2; falling: phase 6 at -6 deg
    assert float(values["spacing_error_rise_deg"]) == pytest.approx(2.0, abs=5e-3)
    assert float(values["spacing_error_fall_deg"]) == pytest.approx(6.0, abs=5e-3)
    assert float(values["spacing_error_deg"]) == pytest.approx(6.0, abs=5e-3)


PRESETS = """ratio = 22.4
[tt]
band = 29
pump = 21
vctrl = 1.20376
kvco = 3.5708e+08

[power]
ratio = 25.6

[power.tt]
band = 37
pump = 21
vctrl = 1.23764
kvco = 4.1435e+08
"""


def test_power_presets_are_read(tmp_path):
    path = tmp_path / "presets.toml"
    path.write_text(PRESETS)
    assert bench.power_presets(path, "tt") == (37, 1.23764, 4.1435e8)


@pytest.mark.parametrize("text, message", [
    (PRESETS.replace("ratio = 25.6", "ratio = 22.4"), "not for 3.2 GHz"),
    (PRESETS.replace("[power.tt]", "[power.slow]"), "no N = 25.6 presets for corner tt"),
    (PRESETS.replace("band = 37", "band = 64"), "band 64"),
    (PRESETS.replace("vctrl = 1.23764", 'vctrl = "high"'), "vctrl"),
    (PRESETS.split("[power]")[0], "no \\[power\\] presets"),
])
def test_bad_power_presets_fail(tmp_path, text, message):
    path = tmp_path / "presets.toml"
    path.write_text(text)
    with pytest.raises(bench.MeasurementError, match=message):
        bench.power_presets(path, "tt")


def test_the_generated_presets_read():
    print("tests/cases/loop_presets.toml gives N = 25.6 presets at every corner")
    for corner in ("tt", "slow", "fast"):
        band, volts, kvco = bench.power_presets(bench.PRESETS, corner)
        assert 0 <= band <= 63 and 0 < volts < 3 and kvco > 0


def test_run_settings_tie_the_band_and_step_vctrl():
    text = bench.run_settings(37, 1.23764, 4.1435e8, 5e-12)
    ties = dict(line.split()[1:3] for line in text.splitlines() if line.startswith("rtie_band"))
    assert ties == {"band0": "vdd_lv", "band1": "0", "band2": "vdd_lv", "band3": "0", "band4": "0", "band5": "vdd_lv"}
    assert ".param vc_preset=1.237640" in text
    assert text.count("alter vctrl dc = $&vc") == len(bench.LOCK_STARTS)
    assert "setseed" not in text and "seed" not in text.lower()
    stop = float(text.split(".tran ")[1].split()[1])
    assert stop > bench.SETTLE + (bench.CYCLES + 1) / (0.99 * HERTZ)


def test_lock_steps_are_read(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("preset 1.23764\nlock 3.05114E+09 1.5969\nlock 3.21585E+09 1.55864\n")
    preset, steps = bench.lock_steps(path)
    assert preset == 1.23764
    assert steps == [(3.05114e9, 1.5969), (3.21585e9, 1.55864)]
    path.write_text("preset 1.23764\nlock 3.05114E+09 1.5969\n")
    with pytest.raises(bench.MeasurementError, match="lock steps"):
        bench.lock_steps(path)
