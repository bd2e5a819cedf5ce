"""Reference spur measurement tests"""

import math

import numpy
import pytest

from nundax import spur
from nundax.loop_metrics import MeasurementError

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ


def control_voltage(amplitude, drift_per_cycle=0.0, cycles=24, phase=0.3, growth=0.0):
    """A control voltage at 1.2 V with a drift, a ripple at f_ref and its second and fifth harmonics."""
    time = numpy.linspace(0, cycles * PERIOD, cycles * 800 + 1)
    cycle = time / PERIOD
    envelope = amplitude * (1 + growth * (cycle - cycles / 2) / cycles)
    value = (1.2 + drift_per_cycle * cycle
             + envelope * numpy.cos(2 * math.pi * cycle + phase)
             + 0.7 * amplitude * numpy.cos(4 * math.pi * cycle)
             + 0.4 * amplitude * numpy.sin(10 * math.pi * cycle))
    edges = numpy.arange(cycles + 1) * PERIOD
    return time, value, edges


def test_known_ripple_and_drift():
    print("300 uV ripple at f_ref on a 50 uV a cycle drift")
    time, value, edges = control_voltage(300e-6, drift_per_cycle=50e-6)
    result = spur.ripple(time, value, edges, 16)
    assert result.amplitude_v == pytest.approx(300e-6, rel=1e-3)
    assert result.drift_v_per_cycle == pytest.approx(50e-6, rel=1e-3)


def test_drift_keeps_its_sign():
    print("falling control voltage gives a negative drift")
    time, value, edges = control_voltage(300e-6, drift_per_cycle=-80e-6)
    result = spur.ripple(time, value, edges, 16)
    assert result.drift_v_per_cycle == pytest.approx(-80e-6, rel=1e-3)
    assert result.amplitude_v == pytest.approx(300e-6, rel=1e-3)


def test_a_ramp_alone_has_no_ripple():
    print("pure ramp of 1 mV a cycle")
    time, value, edges = control_voltage(0.0, drift_per_cycle=1e-3)
    result = spur.ripple(time, value, edges, 16)
    assert result.amplitude_v < 1e-9


def test_ripple_between_uneven_time_points():
    print("ripple sampled at uneven simulator steps")
    generator = numpy.random.default_rng(5)
    time = numpy.sort(numpy.concatenate(([0.0, 20 * PERIOD], generator.uniform(0, 20 * PERIOD, 40000))))
    value = 1.2 + 200e-6 * numpy.sin(2 * math.pi * REFERENCE_HZ * time)
    result = spur.ripple(time, value, numpy.arange(21) * PERIOD, 16)
    assert result.amplitude_v == pytest.approx(200e-6, rel=2e-3)


def test_sideband_of_a_known_ripple():
    print("1 mV at 280 MHz/V deviates the ring by 280 kHz, a modulation index of 2.24e-3")
    assert spur.spur_dbc(280e6, 1e-3, REFERENCE_HZ) == pytest.approx(-59.016, abs=1e-3)
    print("10 uV at 200 MHz/V lies far below the carrier")
    assert spur.spur_dbc(200e6, 10e-6, REFERENCE_HZ) == pytest.approx(-101.938, abs=1e-3)


def test_sideband_follows_the_ripple():
    print("double ripple gives 6.02 dB more")
    low = spur.spur_dbc(280e6, 100e-6, REFERENCE_HZ)
    high = spur.spur_dbc(280e6, 200e-6, REFERENCE_HZ)
    assert high - low == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("growth", [0.5, -0.5])
def test_the_larger_half_is_taken_in_either_order(growth):
    print("ripple growing or shrinking by half over the run", growth)
    time, value, edges = control_voltage(400e-6, growth=growth, cycles=16)
    result = spur.ripple(time, value, edges, 16)
    first, second = result.halves_v
    assert (second > first) == (growth > 0)
    assert result.amplitude_v == max(first, second)
    assert abs(first - second) > 50e-6


@pytest.mark.parametrize("kvco,ripple,reference", [
    (0.0, 1e-3, REFERENCE_HZ),
    (280e6, 0.0, REFERENCE_HZ),
    (280e6, -1e-3, REFERENCE_HZ),
    (280e6, float("nan"), REFERENCE_HZ),
    (280e6, 1e-3, 0.0),
    ("280e6", 1e-3, REFERENCE_HZ),
])
def test_bad_sideband_inputs_fail(kvco, ripple, reference):
    print("sideband inputs", kvco, ripple, reference)
    with pytest.raises(MeasurementError):
        spur.spur_dbc(kvco, ripple, reference)


def test_too_few_edges_fail():
    print("ten reference edges for a 16-cycle window")
    time, value, edges = control_voltage(300e-6)
    with pytest.raises(MeasurementError):
        spur.ripple(time, value, edges[:10], 16)


def test_uneven_reference_fails():
    print("a reference edge 1 ns late")
    time, value, edges = control_voltage(300e-6)
    edges = edges.copy()
    edges[-4] += 1e-9
    with pytest.raises(MeasurementError):
        spur.ripple(time, value, edges, 16)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "window"])
def test_garbled_waveform_fails(damage):
    print("garbled control voltage:", damage)
    time, value, edges = control_voltage(300e-6)
    if damage == "nan":
        value[500] = float("nan")
    elif damage == "short":
        value = value[:-1]
    elif damage == "backwards":
        time[600] = time[598]
    else:
        time = time[time < 20 * PERIOD]
        value = value[:time.size]
    with pytest.raises(MeasurementError):
        spur.ripple(time, value, edges, 16)


def test_loop_presets(tmp_path):
    print("loop presets: good, missing corner, garbled gain and code, missing file")
    path = tmp_path / "presets.toml"
    path.write_text("[tt]\npump = 28\nkvco = 279e6\n[slow]\npump = 32\nkvco = -1\n[fast]\npump = 200\nkvco = 3e8\n"
                    "[ff]\npump = 25\nkvco = \"high\"\n[ss]\npump = true\nkvco = 2e8\n")
    assert spur.loop_presets(path, "tt") == (28, 279e6)
    for corner in ("slow", "fast", "ff", "ss", "typical"):
        with pytest.raises(MeasurementError):
            spur.loop_presets(path, corner)
    path.write_text("[tt]\npump = \n")
    with pytest.raises(MeasurementError):
        spur.loop_presets(path, "tt")
    with pytest.raises(MeasurementError):
        spur.loop_presets(tmp_path / "missing.toml", "tt")
