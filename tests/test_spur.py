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


def stored_charge(charge_per_cycle, cycles=12, exchange=0.0):
    """Charge held by the filter: a net charge a cycle, a pulse each cycle that the rest of the cycle takes back, and an
    exchange between the capacitors that decays, which holds no net charge."""
    time = numpy.linspace(0, cycles * PERIOD, cycles * 1000 + 1)
    cycle = time / PERIOD
    phase = cycle % 1
    pulse = 60e-15 * numpy.where(phase < 0.25, phase / 0.25, (1 - phase) / 0.75)
    decay = exchange * numpy.exp(-time / 30e-9)
    stored = 67e-12 + charge_per_cycle * cycle + pulse + decay - decay
    return time, stored, numpy.arange(cycles + 1) * PERIOD


@pytest.mark.parametrize("charge", [70e-15, -35e-15, 0.0])
def test_known_net_charge(charge):
    print("net charge of", charge, "C a cycle under a 60 fC pulse")
    time, stored, edges = stored_charge(charge)
    assert spur.net_charge(time, stored, edges, 4) == pytest.approx(charge, abs=1e-19)
    assert spur.net_charge(time, stored, edges, 8) == pytest.approx(charge, abs=1e-19)


def test_net_charge_between_uneven_points():
    print("net charge of -12 fC a cycle sampled at uneven simulator steps")
    generator = numpy.random.default_rng(9)
    time = numpy.sort(numpy.concatenate(([0.0, 10 * PERIOD], generator.uniform(0, 10 * PERIOD, 30000))))
    stored = 67e-12 - 12e-15 * time / PERIOD + 40e-15 * numpy.sin(2 * math.pi * time / PERIOD) ** 2
    charge = spur.net_charge(time, stored, numpy.arange(11) * PERIOD, 6)
    assert charge == pytest.approx(-12e-15, rel=2e-3)


def test_net_charge_takes_the_last_cycles():
    print("charge of 10 fC a cycle for six cycles, then 30 fC a cycle")
    time = numpy.linspace(0, 12 * PERIOD, 12001)
    cycle = time / PERIOD
    stored = 10e-15 * numpy.minimum(cycle, 6) + 30e-15 * numpy.maximum(cycle - 6, 0)
    edges = numpy.arange(13) * PERIOD
    assert spur.net_charge(time, stored, edges, 4) == pytest.approx(30e-15, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "few", "outside", "backwards", "one"])
def test_garbled_charge_fails(damage):
    print("garbled net charge input:", damage)
    time, stored, edges = stored_charge(20e-15)
    cycles = 4
    if damage == "nan":
        stored[700] = float("nan")
    elif damage == "few":
        edges = edges[:3]
    elif damage == "outside":
        edges = edges + 2 * PERIOD
    elif damage == "backwards":
        edges = edges.copy()
        edges[-2], edges[-3] = edges[-3], edges[-2]
    else:
        cycles = 1
    with pytest.raises(MeasurementError):
        spur.net_charge(time, stored, edges, cycles)


def pump(offset):
    """Net charge a cycle of a 36 uA pump whose static error sinks 70 fC, at a divided-clock lag of offset."""
    return 36e-6 * offset - 70e-15


def test_secant_finds_a_known_null():
    print("linear charge with its null at 1.944 ns, from 0 and 0.5 ns")
    trials = [(0.0, pump(0.0)), (0.5e-9, pump(0.5e-9))]
    assert spur.next_offset(trials, 50e-12) == pytest.approx(70e-15 / 36e-6, rel=1e-9)


def test_secant_in_either_order():
    print("the same two trials in both orders, with the null below and above them")
    for trials in ([(1e-9, pump(1e-9)), (3e-9, pump(3e-9))], [(3e-9, pump(3e-9)), (1e-9, pump(1e-9))]):
        assert spur.next_offset(trials, 50e-12) == pytest.approx(1.9444e-9, rel=1e-4)


def test_secant_skips_a_close_partner():
    print("latest trial 10 ps from the one before: the slope comes from the trial 1 ns away")
    trials = [(0.0, pump(0.0)), (1.0e-9, pump(1.0e-9) + 0.5e-15), (1.01e-9, pump(1.01e-9) - 0.5e-15)]
    far_slope = (trials[2][1] - trials[0][1]) / (trials[2][0] - trials[0][0])
    assert spur.next_offset(trials, 50e-12) == pytest.approx(1.01e-9 - trials[2][1] / far_slope, rel=1e-9)
    assert spur.next_offset(trials, 50e-12) == pytest.approx(1.9444e-9, abs=40e-12)


@pytest.mark.parametrize("trials", [
    [(0.0, 70e-15), (0.5e-9, 50e-15)],
    [(0.0, 10e-15), (0.5e-9, 10e-15)],
    [(0.0, 10e-15)],
    [(0.0, 10e-15), (0.5e-9, float("nan"))],
    [(0.0, 10e-15), (0.5e-9,)],
    [(0.0, 10e-15), (20e-12, 11e-15)],
])
def test_bad_trials_fail(trials):
    print("trials", trials)
    with pytest.raises(MeasurementError):
        spur.next_offset(trials, 50e-12)


@pytest.mark.parametrize("halves,agree", [
    ((100e-6, 104e-6), True),
    ((104e-6, 100e-6), True),
    ((100e-6, 106e-6), False),
    ((106e-6, 100e-6), False),
    ((2e-3, 1e-3), False),
])
def test_halves_agree(halves, agree):
    print("halves", halves)
    assert spur.halves_agree(halves, 0.05) is agree


@pytest.mark.parametrize("halves", [(0.0, 0.0), (float("nan"), 1e-3), (-1e-3, 1e-3)])
def test_garbled_halves_fail(halves):
    print("halves", halves)
    with pytest.raises(MeasurementError):
        spur.halves_agree(halves, 0.05)


def test_loop_presets(tmp_path):
    print("loop presets: good, missing corner, garbled entries, missing file")
    path = tmp_path / "presets.toml"
    path.write_text("[tt]\nband = 35\npump = 28\nvctrl = 1.18429\nkvco = 2.7659e+08\n"
                    "[slow]\nband = 54\npump = 32\nvctrl = 1.05\nkvco = -1\n"
                    "[fast]\nband = 16\npump = 200\nvctrl = 1.19\nkvco = 3e8\n"
                    "[ff]\nband = 16\npump = 25\nvctrl = 1.19\nkvco = \"high\"\n"
                    "[ss]\nband = 54\npump = true\nvctrl = 1.05\nkvco = 2e8\n"
                    "[sf]\nband = 70\npump = 25\nvctrl = 1.05\nkvco = 2e8\n"
                    "[fs]\nband = 20\npump = 25\nkvco = 2e8\n")
    presets = spur.loop_presets(path, "tt")
    assert (presets.band, presets.pump, presets.vctrl_v, presets.kvco_hz_per_v) == (35, 28, 1.18429, 2.7659e8)
    for corner in ("slow", "fast", "ff", "ss", "sf", "fs", "typical"):
        with pytest.raises(MeasurementError):
            spur.loop_presets(path, corner)
    path.write_text("[tt]\npump = \n")
    with pytest.raises(MeasurementError):
        spur.loop_presets(path, "tt")
    with pytest.raises(MeasurementError):
        spur.loop_presets(tmp_path / "missing.toml", "tt")
