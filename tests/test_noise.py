"""Noise budget shaping and integration tests"""

import importlib.util
import math
import pathlib

import numpy
import pytest

from nundax import noise
from nundax.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = numpy.logspace(0, 12, 1201)
FILTER = {"r1": 14.6e3, "c1": 55e-12, "c2": 2.2e-12}


def plain_loop(r1=14.6e3, c1=55e-12):
    """The calibrated tt loop with C2 made negligible, a second-order loop with a known noise bandwidth."""
    return noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4, r1=r1, c1=c1, c2=1e-21)


def test_power_law_integral():
    print("1/f^2 from 10 kHz to 40 MHz on a coarse grid")
    frequency = numpy.logspace(3, 10, 71)
    spectrum = 3e-6 / frequency ** 2
    expected = 3e-6 * (1 / 10e3 - 1 / 40e6)
    assert noise.integrate(frequency, spectrum) == pytest.approx(expected, rel=1e-9)


def test_flat_integral_and_jitter():
    print("-100 dBc/Hz flat at 2.8 GHz is 5.08 ps rms from 10 kHz to 40 MHz")
    loop = noise.Loop(pump_a=50e-6, kvco_hz_per_v=200e6, ratio=22.4, **FILTER)
    frequency = numpy.logspace(3, 9, 61)
    spectrum = numpy.full(frequency.shape, 2e-10)
    assert noise.dbc_per_hz(spectrum)[0] == pytest.approx(-100)
    expected = math.sqrt(2e-10 * (40e6 - 10e3)) / (2 * math.pi * 2.8e9) * 1e12
    assert noise.jitter_ps(loop, frequency, spectrum) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.083, abs=1e-3)


def test_lorentzian_integral():
    print("a Lorentzian with its corner at 1 MHz, against its arctangent")
    frequency = numpy.logspace(3, 9, 601)
    corner = 1e6
    spectrum = 1 / (1 + (frequency / corner) ** 2)
    expected = corner * (math.atan(40e6 / corner) - math.atan(10e3 / corner))
    assert noise.integrate(frequency, spectrum) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("r1, c1", [(14.6e3, 55e-12), (16.06e3, 60.5e-12), (13.1e3, 49.5e-12)])
def test_closed_loop_noise_bandwidth(r1, c1):
    print(f"closed-loop noise bandwidth with R1 {r1 * 1e-3:.2f} kOhm and C1 {c1 * 1e12:.1f} pF, "
          f"omega_n (1 + 4 zeta^2) / (8 zeta)")
    loop = plain_loop(r1, c1)
    omega = math.sqrt(loop.pump_a * loop.kvco_hz_per_v / (loop.ratio * loop.c1))
    zeta = omega * loop.r1 * loop.c1 / 2
    expected = omega * (1 + 4 * zeta ** 2) / (8 * zeta)
    response = noise.input_gain(loop, GRID) / loop.ratio ** 2
    assert noise.integrate(GRID, response, GRID[0], GRID[-1]) == pytest.approx(expected, rel=2e-3)


def test_loop_needs_its_filter():
    print("a loop without the corner's R1, C1 and C2 is refused, and a zero or missing value fails")
    with pytest.raises(TypeError):
        noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4)
    for name in FILTER:
        with pytest.raises(MeasurementError):
            noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4, **(FILTER | {name: 0.0}))
        with pytest.raises(MeasurementError):
            noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4, **(FILTER | {name: None}))


@pytest.mark.parametrize("r1, c1", [(14.6e3, 55e-12), (16.06e3, 60.5e-12)])
def test_filter_impedance_at_its_zero(r1, c1):
    print("with C2 negligible, |Z| is sqrt(2) R1 at 1 / (2 pi R1 C1) and 1 / (2 pi f C1) two decades below")
    loop = plain_loop(r1, c1)
    zero = 1 / (2 * math.pi * r1 * c1)
    low, at_zero = numpy.abs(noise.impedance(loop, [zero / 100, zero]))
    assert at_zero == pytest.approx(math.sqrt(2) * r1, rel=1e-6)
    assert low == pytest.approx(100 / (2 * math.pi * zero * c1), rel=1e-3)


def test_loop_limits():
    print("input gain N^2 in band, oscillator gain 1 out of band, and the right order of each side")
    loop = noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4, **FILTER)
    low, high = numpy.array([10.0, 20.0]), numpy.array([1e10, 2e10])
    assert noise.input_gain(loop, low) == pytest.approx([22.4 ** 2] * 2, rel=1e-4)
    assert noise.oscillator_gain(loop, high) == pytest.approx([1, 1], rel=1e-3)
    assert noise.oscillator_gain(loop, low)[1] / noise.oscillator_gain(loop, low)[0] == pytest.approx(16, rel=1e-3)


def test_source_kinds():
    print("pump current refers through 2 pi / I_cp, vctrl through K_vco / f and frequency through 1 / f")
    loop = noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4, **FILTER)
    frequency = numpy.array([1e5, 1e6, 1e7])
    ones = numpy.ones(3)
    pump = noise.shaped(loop, frequency, ones, "pump")
    assert pump == pytest.approx(noise.input_gain(loop, frequency) * (2 * math.pi / loop.pump_a) ** 2)
    control = noise.shaped(loop, frequency, ones, "control")
    assert control == pytest.approx(noise.oscillator_gain(loop, frequency) * (loop.kvco_hz_per_v / frequency) ** 2)
    frequency_noise = noise.shaped(loop, frequency, ones, "frequency")
    assert frequency_noise == pytest.approx(control / loop.kvco_hz_per_v ** 2)
    with pytest.raises(MeasurementError):
        noise.shaped(loop, frequency, ones, "supply")


def test_known_sources():
    print("reference floor, modulator peak at f_ref / 2 and its null at f_ref")
    loop = noise.Loop(pump_a=36.25e-6, kvco_hz_per_v=276.6e6, ratio=22.4, **FILTER)
    frequency = numpy.array([1e6, 62.5e6, 125e6])
    assert noise.dbc_per_hz(noise.reference_spectrum(frequency, -140)) == pytest.approx([-140] * 3)
    mash = noise.quantisation_spectrum(loop, frequency, 3)
    assert mash[1] == pytest.approx((2 * math.pi / 22.4) ** 2 / (6 * 125e6) * 16, rel=1e-9)
    assert mash[2] < 1e-12 * mash[1]
    edge = noise.edge_spectrum(frequency, 1e-12, 125e6)
    assert edge[0] == pytest.approx((2 * math.pi * 125e6) ** 2 * 2e-24 / 125e6)


def test_ring_spectrum_white():
    print("eight nodes of white noise through a known sensitivity give h_rms^2 S / (2 pi f)^2 each")
    frequency = numpy.array([1e5, 1e6])
    node = numpy.full(2, 4e-22)
    result = noise.ring_spectrum(frequency, node, 4e-22, 2e13, 5e13, 8)
    assert result == pytest.approx(8 * (5e13) ** 2 * 4e-22 / (2 * math.pi * frequency) ** 2)
    with pytest.raises(MeasurementError):
        noise.ring_spectrum(frequency, node, 4e-22, 6e13, 5e13, 8)


def test_edge_times_by_direction():
    print("a 2.5 V pulse rising in 100 ps at 1 ns and falling in 200 ps at 3 ns")
    time = numpy.array([0, 1e-9, 1.1e-9, 3e-9, 3.2e-9, 5e-9])
    value = numpy.array([0, 0, 2.5, 2.5, 0, 0])
    rises, rise_slopes = noise.edge_times(time, value, 1.25, True)
    falls, fall_slopes = noise.edge_times(time, value, 1.25, False)
    assert rises == pytest.approx([1.05e-9])
    assert falls == pytest.approx([3.1e-9])
    assert rise_slopes == pytest.approx([25e9])
    assert fall_slopes == pytest.approx([12.5e9])
    with pytest.raises(MeasurementError):
        noise.edge_times(time[::-1], value, 1.25, True)


def synthetic_crossings(kicks, charges, mean, swing, period=360e-12, cycles=500, drift=1e-18):
    """Zero crossings of an oscillator whose phase steps by (mean + swing cos(2 pi theta)) q at each kick."""
    base = numpy.arange(cycles) * period + drift * numpy.arange(cycles) ** 2
    times = base.copy()
    for kick, charge in zip(kicks, charges):
        last = numpy.nonzero(times < kick)[0][-1]
        theta = ((kick - times[last]) / period) % 1
        phase = (mean + swing * math.cos(2 * math.pi * theta)) * charge
        times[times > kick] -= phase / (2 * math.pi) * period
    return times


def test_sensitivity_known_function():
    print("kicks at golden-ratio phases recover a known mean and rms, and a delay is a negative phase")
    period = 360e-12
    kicks = 2e-9 + numpy.arange(40) * (10 + 0.618034) * period
    charges = numpy.where(numpy.arange(40) % 5 == 4, 0.0, 1e-15)
    crossings = synthetic_crossings(kicks, charges, 2e12, 6e12, period)
    result = noise.sensitivity(crossings, kicks, charges)
    assert result.mean == pytest.approx(2e12, rel=0.05)
    assert result.rms == pytest.approx(math.sqrt(2e12 ** 2 + 6e12 ** 2 / 2), rel=0.03)
    assert result.floor < 1e-3 * result.rms

    print("the opposite sign of sensitivity comes out negative")
    flipped = noise.sensitivity(synthetic_crossings(kicks, charges, -2e12, 6e12, period), kicks, charges)
    assert flipped.mean == pytest.approx(-2e12, rel=0.05)


def test_bench_kick_schedule():
    print("the bench's kick schedule leaves room for every fit and recovers a known sensitivity")
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches/noise.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    period = 359e-12
    kicks, charges, _, stop = bench.kick_schedule(bench.FIRST_KICK, period)
    crossings = synthetic_crossings(kicks, charges, 2e12, 6e12, period, cycles=int(stop / period))
    result = noise.sensitivity(crossings[crossings < stop], kicks, charges)
    assert result.mean == pytest.approx(2e12, rel=0.05)
    assert result.rms == pytest.approx(math.sqrt(2e12 ** 2 + 6e12 ** 2 / 2), rel=0.03)
    assert result.floor < 1e-3 * result.rms


def test_sensitivity_needs_crossings():
    print("kicks without room to fit, or crossings that run backwards, fail")
    period = 360e-12
    kicks = 1e-9 + numpy.arange(10) * 3 * period
    charges = numpy.full(10, 1e-15)
    crossings = numpy.arange(200) * period
    with pytest.raises(MeasurementError):
        noise.sensitivity(crossings, kicks, charges)
    with pytest.raises(MeasurementError):
        noise.kick_shifts(crossings[::-1], kicks[:1])


def test_bad_spectra_fail():
    print("a grid short of the band, a negative density, a bad loop value and a bad pump code fail")
    frequency = numpy.logspace(5, 7, 21)
    with pytest.raises(MeasurementError):
        noise.integrate(frequency, numpy.ones(21))
    with pytest.raises(MeasurementError):
        noise.integrate(numpy.logspace(3, 9, 7), -numpy.ones(7))
    with pytest.raises(MeasurementError):
        noise.integrate(numpy.logspace(3, 9, 7), numpy.array([1, 1, numpy.nan, 1, 1, 1, 1]))
    with pytest.raises(MeasurementError):
        noise.Loop(pump_a=0, kvco_hz_per_v=200e6, ratio=22.4, **FILTER)
    with pytest.raises(MeasurementError):
        noise.pump_current(128)


RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xcp.xm1.nsg13_hv_nmos\tvoltage-density
\t3\tonoise_n.xcp.xm1.nsg13_hv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xbias.xr1.nr1\tvoltage-density
\t5\tonoise_n.xbias.xr1.nr1_body thermal noise\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+03
\t2.000000e-09
\t3.000000e-09
\t2.900000e-09
\t4.000000e-09
\t4.000000e-09
\t5.000000e-09

 1\t1.000000e+04
\t1.000000e-09
\t6.000000e-10
\t5.000000e-10
\t8.000000e-10
\t8.000000e-10
\t1.000000e-09

"""


def test_read_noise(tmp_path):
    print("device totals by instance path, parts left out, and the gain from the input-referred density")
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    run = noise.read_noise(path)
    assert sorted(run.devices) == ["xbias.xr1", "xcp.xm1"]
    assert run.block("xcp.") == pytest.approx([3e-9, 6e-10])
    assert run.block("xbias.") == pytest.approx([4e-9, 8e-10])
    assert run.gain() == pytest.approx([2.5, 1.0])
    with pytest.raises(MeasurementError):
        run.block("xring.")


@pytest.mark.parametrize("change", ["truncated", "nan", "no_summary", "not_adding", "missing"])
def test_garbled_noise_file_fails(tmp_path, change):
    print(f"a noise file that is {change} fails")
    text = RAW
    if change == "truncated":
        text = RAW[:RAW.index(" 1\t1.0")]
    elif change == "nan":
        text = RAW.replace("8.000000e-10\n\t8.000000e-10", "nan\n\t8.000000e-10")
    elif change == "no_summary":
        text = RAW.replace("No. Variables: 7", "No. Variables: 3")
        text = text[:text.index("\t2\tonoise_n")] + "\t2\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e3\n\t1e-9\n\t1e-9\n 1\t1e4\n\t1e-9\n\t1e-9\n"
    elif change == "not_adding":
        text = RAW.replace("\t5.000000e-09", "\t9.000000e-09")
    path = tmp_path / "bad.raw"
    if change != "missing":
        path.write_text(text)
    with pytest.raises(MeasurementError):
        noise.read_noise(path)


STATE = """* Intermediate Transient Solution
* Circuit: divider output edges and noise
* Recorded at simulation time: 4e-07
.ic v(vbn) = 0.896635
.ic v(xdivider.xcell1.ck_n) = 1.23751
.ic v(xdivider.xcell1.xqtail_ref.t) = 5.67964
.ic v(xdivider.xshift_p0.xrtail_sw.dt) = 0
.ic v(xdivider.xclock3.xcup.1) = 0.425869
"""


def test_ramped_supplies():
    print("only sources at {vdd} and {vdd_lv} start from 0 V")
    deck = "vdda vdda 0 {vdd}\nvlv vdd_lv 0 {vdd_lv}\nvlogic vdd_logic 0 {vdd_lv}\nvhold vctrl 0 1.18\nvtap_p tap vdda {vdd}\n"
    assert noise.ramped(deck).splitlines() == [
        "vdda vdda 0 pwl(0 0 1n {vdd})", "vlv vdd_lv 0 pwl(0 0 1n {vdd_lv})",
        "vlogic vdd_logic 0 pwl(0 0 1n {vdd_lv})", "vhold vctrl 0 1.18", "vtap_p tap vdda {vdd}"]


def test_state_and_holds():
    print("settled node voltages give a hold on every electrical node under the prefix")
    state = noise.read_state(STATE)
    assert state["vbn"] == pytest.approx(0.896635)
    assert len(state) == 5
    lines, names = noise.hold_lines(state, "xdivider.")
    assert lines == ["vhold1 hold1 0 1.23751", "lhold1 hold1 xdivider.xcell1.ck_n 1e+06",
                     "vhold4 hold4 0 0.425869", "lhold4 hold4 xdivider.xclock3.xcup.1 1e+06"]
    assert names == ["lhold1", "lhold4"]
    with pytest.raises(MeasurementError):
        noise.hold_lines(state, "xpfd.")


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(vbn) = nan\n", ".ic v(vbn) 0.9\n", ".ic v(vbn) = x\n"])
def test_bad_state_fails(text):
    print(f"a node file {text[:20]!r} fails")
    with pytest.raises(MeasurementError):
        noise.read_state(text)


def test_hold_currents():
    print("each hold's current is read, and a missing or garbled one fails")
    currents = noise.read_holds("lhold1 9.28959E-12\nlhold4 -6.37799E-07\n", ["lhold1", "lhold4"])
    assert currents == {"lhold1": pytest.approx(9.28959e-12), "lhold4": pytest.approx(-6.37799e-7)}
    with pytest.raises(MeasurementError):
        noise.read_holds("lhold1 9.28959E-12\n", ["lhold1", "lhold4"])
    with pytest.raises(MeasurementError):
        noise.read_holds("lhold1 nan\nlhold4 1e-9\n", ["lhold1", "lhold4"])


def test_pump_states_in_lock():
    print("up 667 ps and dn 2582 ps in 8 ns: both on 8.34%, dn alone 23.94%, off 67.73%")
    shares = noise.pump_states(667e-12, 2582e-12, 8e-9)
    assert shares == pytest.approx({"on": 0.083375, "up": 0.0, "dn": 0.239375, "off": 0.67725})
    assert sum(shares.values()) == pytest.approx(1)

    print("the longer pulse decides which switch conducts alone")
    swapped = noise.pump_states(2582e-12, 667e-12, 8e-9)
    assert swapped["up"] == pytest.approx(0.239375) and swapped["dn"] == 0
    assert swapped["on"] == pytest.approx(shares["on"]) and swapped["off"] == pytest.approx(shares["off"])


@pytest.mark.parametrize("up, dn, period", [(-1e-12, 2e-9, 8e-9), (0.7e-9, math.nan, 8e-9), (0.7e-9, 8e-9, 8e-9),
                                            (True, 2e-9, 8e-9), (0.7e-9, "2e-9", 8e-9), (0.7e-9, 2e-9, 0)])
def test_pump_states_refuse_bad_widths(up, dn, period):
    print(f"up {up!r}, dn {dn!r} and a period of {period!r} fail")
    with pytest.raises(MeasurementError):
        noise.pump_states(up, dn, period)


def test_cycle_average_pulse_train():
    print("25 uA for 2 ns of every 8 ns averages 6.25 uA over whole cycles, edges between the points")
    time = numpy.arange(0, 40e-9, 10e-12)
    current = numpy.where((time % 8e-9) < 2e-9, 25e-6, 0.0)
    edges = 1.005e-9 + 8e-9 * numpy.arange(4)
    assert noise.cycle_average(time, current, edges) == pytest.approx(6.25e-6, rel=2e-3)

    print("a constant with a whole-cycle sine on it averages to the constant")
    wave = 3.0 + numpy.sin(2 * math.pi * time / 8e-9)
    assert noise.cycle_average(time, wave, edges) == pytest.approx(3.0, abs=1e-6)

    print("a ramp averages to its middle, so the ends are not swapped or dropped")
    assert noise.cycle_average(time, time, [2e-9, 6e-9]) == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("edges", [[1e-9], [5e-9, 2e-9], [1e-9, 50e-9], [-1e-9, 5e-9], [1e-9, math.nan]])
def test_cycle_average_refuses_bad_edges(edges):
    print(f"edges {edges} fail")
    time = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        noise.cycle_average(time, numpy.ones(401), edges)


def test_cycle_average_refuses_garbled_waveform():
    print("a waveform with a NaN or with time that runs back fails")
    time = numpy.linspace(0, 40e-9, 401)
    value = numpy.ones(401)
    value[200] = math.nan
    with pytest.raises(MeasurementError):
        noise.cycle_average(time, value, [1e-9, 30e-9])
    with pytest.raises(MeasurementError):
        noise.cycle_average(time[::-1], numpy.ones(401), [1e-9, 30e-9])


# the probe run's log at tt, its listing cut short: the notes and the listing interleave
RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Note: No compatibility mode selected!
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
OSDI(debug) n.xbias.xrv.nr1: WARNING: V(i2,c) voltage is greNote: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node q.xbuf0.xqp.qnpn13g2#baseBI

ater than specified by vmax

No. of Data Rows : 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
OSDI(debug) n.xring.x218.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
OSDI(debugWarning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
) n.xring.x218.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
No. of Data Rows : 6865
"""


def test_log_recovered_singular_matrix():
    print("a singular matrix that true gmin stepping recovers, with the listing between the notes, is no fault")
    assert noise.log_faults(RECOVERED_LOG.splitlines()) == []
    source = RECOVERED_LOG.replace("Note: True gmin stepping completed",
                                   "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed")
    assert noise.log_faults(source.splitlines()) == []


@pytest.mark.parametrize("change", ["unrecovered", "next_search", "at_end", "error", "timestep"])
def test_log_faults_found(change):
    print(f"a log with a fault of kind {change} fails")
    text = RECOVERED_LOG
    if change == "unrecovered":
        text = text.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed\n"
                            "Warning: source stepping failed\ndoAnalyses: iteration limit reached\nsimulation(s) aborted")
    elif change == "next_search":
        text = text.replace("Note: Starting true gmin stepping\nNote: True gmin stepping completed",
                            "Note: Starting dynamic gmin stepping\nNote: True gmin stepping completed")
    elif change == "at_end":
        text = text[:text.index("Note: Starting true gmin")]
    elif change == "error":
        text += "Error: no such vector v(tap_p9)\n"
    elif change == "timestep":
        text += "doAnalyses: TRAN:  Timestep too small; time = 1.35049e-07, timestep = 1.25e-21: trouble with vlv#branch\n"
    faults = noise.log_faults(text.splitlines())
    assert faults
    if change in ("unrecovered", "next_search", "at_end"):
        assert "singular matrix" in faults[0]
