"""Loop model measurements, equations and the SystemVerilog model"""

import importlib.util
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from nundax import loop_model as model  # noqa: E402
from nundax.waveform import MeasurementError  # noqa: E402
import model_fit  # noqa: E402

bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)


BUFFER_LINES = ["phase_buffer 1.9e9 0.05 0.03", "phase_buffer 2.8e9 0.05 0.03", "phase_buffer 4.2e9 0.05 0.03"]


def parameter_text(ring_scale=1.0, detector_slope=50.0, offset=0.0, bias_ib_cp=50e-6):
    """A parameter file of the plan's figures: bands 1% apart, 10%/V of tuning, 50 uA at code 39."""
    lines = ["# test figures", "vdd 2.5", "preset_lo 1.0", "preset_mid 1.2", "preset_hi 1.4", "preset_tau_ns 150",
             f"offset_a {offset}", "pump_volts 2 0.7 1.65", "pump_up 39 50e-6 50e-6", "pump_down 39 50e-6 50e-6",
             "detector_code 39", "filter_r1 14600", "filter_c1 55e-12", "filter_c2 2.2e-12", "ring_volts 3 0.76 1.2 1.64",
             "pump_ib_cp 50e-6", "ring_ib_vtoi 50e-6", f"bias_ib_cp {bias_ib_cp}", "bias_ib_vtoi 50e-6", "bias_vbn 0.95",
             "phase_buffer_vbn 0.95", *BUFFER_LINES]
    lines += [f"detector {e} {detector_slope * e}" for e in (-2, -1, 0, 1, 2)]
    for band in range(64):
        middle = 2.0e9 * 1.01 ** band * ring_scale
        lines.append(f"ring {band} " + " ".join(f"{middle * (1 + 0.1 * dv):.7e}" for dv in (-0.44, 0.0, 0.44)))
    return "\n".join(lines) + "\n"


@pytest.fixture
def parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_text())
    return model.read_parameters(path)


def test_closed_loop_matches_the_plan():
    print("loop equations at the plan's point")
    bandwidth, peaking = model.closed_loop(14.6e3, 55e-12, 2.2e-12, 50e-6, 200e6, 22.4)
    assert bandwidth == pytest.approx(1.43e6, rel=0.05)
    assert peaking == pytest.approx(1.2, abs=0.2)


def test_closed_loop_follows_the_gain():
    print("bandwidth against doubled pump current")
    single, _ = model.closed_loop(14.6e3, 55e-12, 2.2e-12, 50e-6, 200e6, 22.4)
    double, _ = model.closed_loop(14.6e3, 55e-12, 2.2e-12, 100e-6, 200e6, 22.4)
    higher_ratio, _ = model.closed_loop(14.6e3, 55e-12, 2.2e-12, 50e-6, 200e6, 44.8)
    assert 1.6 < double / single < 2.2
    assert higher_ratio < single


@pytest.mark.parametrize("bad", [0.0, -50e-6, math.nan, "50u", None])
def test_closed_loop_refuses_garbled_gain(bad):
    with pytest.raises(MeasurementError):
        model.closed_loop(14.6e3, 55e-12, 2.2e-12, bad, 200e6, 22.4)


def test_worst_bandwidth_both_orders():
    print("worst bandwidth in both orders")
    assert model.worst_bandwidth([1.4, 1.1, 1.6]) == 1.1
    assert model.worst_bandwidth([1.6, 1.1, 1.4]) == 1.1
    assert model.worst_bandwidth([1.4, 1.95]) == 1.95
    assert model.worst_bandwidth([1.95, 1.4]) == 1.95
    assert model.worst_bandwidth([2.6, 1.5]) == 2.6
    assert model.worst_bandwidth([0.9, 1.5, 2.05]) == 0.9


def test_worst_high_both_orders():
    assert model.worst_high([1.2, 1.6]) == 1.6
    assert model.worst_high([1.6, 1.2]) == 1.6
    assert model.worst_high([-60.0, -41.0]) == -41.0
    with pytest.raises(MeasurementError):
        model.worst_high([])
    with pytest.raises(MeasurementError):
        model.worst_high([1.0, math.nan])


def test_band_search_and_calibration(parameters):
    print("band search and calibration on a known ring")
    ratio = 22.4
    band = model.band_search(parameters, ratio)
    assert band == round(math.log(2.8e9 / 2.0e9) / math.log(1.01))
    middle = 2.0e9 * 1.01 ** band
    delta = math.floor(4096 * middle * 1.02 / (ratio * 125e6)) - math.floor(4096 * middle * 0.98 / (ratio * 125e6))
    assert model.calibrate(parameters, band, ratio) == round(4681 / delta) - 1
    volts = model.lock_vctrl(parameters, band, ratio)
    assert model.ring_hz(parameters, band, volts) == pytest.approx(2.8e9, rel=1e-9)
    assert model.ring_slope(parameters, band, volts) == pytest.approx(0.1 * middle, rel=1e-6)


def test_band_search_fails_out_of_range(parameters):
    with pytest.raises(MeasurementError):
        model.band_search(parameters, 40.0)
    with pytest.raises(MeasurementError):
        model.band_search(parameters, 10.0)


def test_detector_gain_and_lock_point(tmp_path):
    print("detector gain from a straight curve, with and without an offset current")
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_text())
    gain, lock = model.detector_gain(model.read_parameters(path), 39, 1.2)
    assert gain == pytest.approx(50e-6, rel=1e-6)
    assert lock == pytest.approx(0.0, abs=1e-6)
    gain, lock = model.detector_gain(model.read_parameters(path), 19, 1.2)
    assert gain == pytest.approx(25e-6, rel=1e-6)

    # a source offset current of 5 uA must move the lock point to the down side
    path.write_text(parameter_text(offset=5e-6))
    _, lock = model.detector_gain(model.read_parameters(path), 39, 1.2)
    assert lock == pytest.approx(-5e-6 * 8e-9 / 50e-6 * 1e9, rel=1e-6)


@pytest.mark.parametrize("change", ["ring 12 2e9 x 2.1e9", "filter_c1 nan", "detector 1", "", "pump_down 7 50e-6 50e-6",
                                    "phase_buffer 3e9 0.05", "phase_buffer 2.0e9 0.05 0.03", "bias_ib_cp -5e-5"])
def test_garbled_parameters_fail(tmp_path, change):
    text = parameter_text()
    if change == "":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("ring 40"))
    else:
        text += change + "\n"
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "none.txt")


def test_relock_time_known_answer():
    print("relock time on a frequency that settles after 3 us")
    times = numpy.arange(4000) * 8e-9
    target = 2.8e9
    error = numpy.where(times < 1e-6 + 3e-6, 0.01, 0.0) * (times >= 1e-6)
    phases = numpy.concatenate(([0.0], numpy.cumsum(target * (1 + error[:-1]) * 8e-9)))
    relock = model.relock_time(times, phases, 1e-6, target)
    assert 3e-6 <= relock <= 3e-6 + 64 * 8e-9


def test_relock_time_fails_when_never_settled():
    times = numpy.arange(1000) * 8e-9
    phases = 2.9e9 * times
    with pytest.raises(MeasurementError):
        model.relock_time(times, phases, 0.0, 2.8e9)


def relock_record(target=2.8e9, settle_cycle=300, step_cycle=100, cycles=1000):
    """Reference rows of a relock run: the ring 1% slow of the target from the step until settle_cycle."""
    cycle = numpy.arange(cycles)
    hertz = numpy.where((cycle >= step_cycle) & (cycle < settle_cycle), 0.99 * target, target)
    phases = numpy.concatenate(([0.0], numpy.cumsum(hertz[:-1] * 8e-9)))
    return numpy.column_stack((cycle, cycle * 8.0, phases, numpy.full(cycles, 1.2), numpy.full(cycles, 1468006)))


def test_step_outcome_known_answer():
    print("C4 step: relock at the end of the first whole window after the ring settles, lock again at its rise")
    reference = relock_record()
    states = numpy.array([[0, 5, 35, 28, 1], [103, 4, 35, 28, 1], [104, 4, 36, 28, 0], [900, 4, 36, 28, 1],
                          [901, 5, 36, 28, 1]])
    outcome = model.step_outcome(reference, states, 100, 1000, 2.8e9)
    # windows of 32 cycles end at 132, 164, ..., 324 (which still holds 24 slow cycles) and 356, the first good one
    assert outcome.relock_s == pytest.approx(256 * 8e-9)
    assert outcome.settled and outcome.locked_at_end and not outcome.restarted and outcome.relocked
    assert outcome.lock_s == pytest.approx(800 * 8e-9)
    assert (outcome.band_before, outcome.band_after) == (35, 36)


def test_step_outcome_held_lock_and_failures():
    print("C4 step: lock held, a restart of band search, and a ring that never settles")
    reference = relock_record()
    held = model.step_outcome(reference, numpy.array([[0, 5, 35, 28, 1]]), 100, 1000, 2.8e9)
    assert held.lock_s == 0.0 and held.relocked
    restarted = model.step_outcome(reference, numpy.array([[0, 5, 35, 28, 1], [150, 7, 35, 28, 0], [151, 1, 32, 28, 0]]),
                                   100, 1000, 2.8e9)
    assert restarted.restarted and not restarted.locked_at_end and restarted.lock_s is None and not restarted.relocked
    unsettled = model.step_outcome(reference, numpy.array([[0, 5, 35, 28, 1]]), 100, 1000, 2.81e9)
    assert not unsettled.settled and not unsettled.relocked
    assert unsettled.relock_s == pytest.approx(899 * 8e-9)
    with pytest.raises(MeasurementError):
        model.step_outcome(reference, numpy.array([[200, 5, 35, 28, 1]]), 100, 1000, 2.8e9)


def test_relock_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("r 1 8.0 22.4 1.2 1468006\ns 1 5 35 28 1\nd 8.1 22\nw 2 1482686\nr 2 16.0 44.8 1.2 1468006\n"
                    "d 16.1 23\n")
    reference, divided, states, writes = model.read_relock_record(path)
    assert reference.shape == (2, 5) and divided.shape == (2, 2) and states.shape == (1, 5)
    assert writes.tolist() == [[2, 1482686]]
    path.write_text("r 1 8.0 22.4 1.2 1468006\nd 8.1 22\nr 2 16.0 44.8 1.2 1468006\nd 16.1 23\n")
    with pytest.raises(MeasurementError):
        model.read_relock_record(path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_relock_bench_compiles(tmp_path):
    print("the logic around the model with the C4 steps compiles")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(tmp_path / "relock.vvp"), "-s", "nundax_logic_loop_tb",
               f'-Pnundax_logic_loop_tb.RECORD="{tmp_path / "record.txt"}"', "-Pnundax_logic_loop_tb.STEP_1=1482686",
               "-Pnundax_logic_loop_tb.STEP_2=1497513", *[str(ROOT / source) for source in model.SOURCES],
               str(ROOT / "model/logic_loop_tb.sv"), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_spur_known_tone():
    print("spur level of a known phase tone")
    count = 8192
    index = numpy.arange(count)
    beta = 0.01
    offset = 125e6 * 600 / count
    phase = 22.4 * index + beta / (2 * math.pi) * numpy.sin(2 * math.pi * offset * index / 125e6)
    level, where = model.spur_dbc(phase, 125e6)
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert where == pytest.approx(offset, rel=1e-6)


def test_spur_refuses_short_record():
    with pytest.raises(MeasurementError):
        model.spur_dbc(numpy.zeros(100), 125e6)


def test_filter_fit_known_answer():
    print("filter values from a computed admittance")
    hertz = numpy.array(model_fit.FILTER_HERTZ)
    s = 2j * math.pi * hertz
    admittance = s * 2.2e-12 + s * 55e-12 / (1 + s * 14.6e3 * 55e-12)
    r1, c1, c2 = model_fit.filter_values(hertz, admittance)
    assert r1 == pytest.approx(14.6e3, rel=1e-3)
    assert c1 == pytest.approx(55e-12, rel=1e-3)
    assert c2 == pytest.approx(2.2e-12, rel=1e-3)


def test_filter_fit_refuses_a_resistor():
    with pytest.raises(MeasurementError):
        model_fit.filter_values([1e5, 1e6], [1e-4 + 0j, 1e-4 + 0j])


def test_ring_curves_interpolate_the_ends():
    print("ring ends of the unmeasured bands from the measured bands' ratios")
    middles = {band: 2e9 * 1.01 ** band for band in range(64)}

    def ratios(hertz):
        return 1 - 0.05 * hertz / 2e9, 1 + 0.04 * hertz / 2e9

    measured = {(band, "mid"): hertz for band, hertz in middles.items()}
    for band in model_fit.RING_END_BANDS:
        low, high = ratios(middles[band])
        measured[band, "low"], measured[band, "high"] = low * middles[band], high * middles[band]
    curves = model_fit.ring_curves(measured)
    assert sorted(curves) == list(range(64))
    for band, (low, middle, high) in curves.items():
        expected = ratios(middles[band])
        assert middle == middles[band]
        assert low / middle == pytest.approx(expected[0], rel=2e-4)
        assert high / middle == pytest.approx(expected[1], rel=2e-4)
    assert curves[8] == [measured[8, "low"], measured[8, "mid"], measured[8, "high"]]


def test_ring_curves_need_two_measured_bands():
    measured = {(band, "mid"): 2e9 + band * 1e7 for band in range(64)}
    measured[0, "low"], measured[0, "high"] = 1.9e9, 2.1e9
    with pytest.raises(MeasurementError):
        model_fit.ring_curves(measured)


def test_ring_points_cover_every_middle():
    points = model_fit.ring_points()
    assert {band for band, side in points if side == "mid"} == set(range(64))
    assert {band for band, side in points if side != "mid"} == set(model_fit.RING_END_BANDS)
    assert len(points) == 64 + 2 * len(model_fit.RING_END_BANDS)


def test_record_garbled_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("r 1 8.0 22.4 1.2 1468006\nd 8.1 22\nr 2 oops\n")
    with pytest.raises(MeasurementError):
        model.read_record(path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_counts_and_locks(tmp_path):
    print("the SystemVerilog model: preset counts and a closed loop")
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(parameter_text())
    record = tmp_path / "record.txt"
    binary = tmp_path / "loop.vvp"
    band = 34
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "nundax_loop_tb",
               f'-Pnundax_loop_tb.PARAMETER_FILE="{parameters}"', f'-Pnundax_loop_tb.RECORD="{record}"',
               f"-Pnundax_loop_tb.BAND={band}", "-Pnundax_loop_tb.PUMP=27", "-Pnundax_loop_tb.CYCLES=2000",
               f"-Pnundax_loop_tb.RATIO_0={round(22.4 * 65536)}",
               *[str(ROOT / source) for source in model.SOURCES], str(ROOT / "model/loop_tb.sv"), str(ROOT / "rtl/nundax_mash.sv")]
    subprocess.run(command, check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.returncode == 0 and "ERROR" not in done.stdout
    reference, divided, _ = model.read_record(record)

    # preset held at v_mid: the ring runs at the band's middle
    held = reference[(reference[:, 0] > 100) & (reference[:, 0] < 250)]
    hertz = (held[-1, 2] - held[0, 2]) / ((held[-1, 1] - held[0, 1]) * 1e-9)
    assert hertz == pytest.approx(2.0e9 * 1.01 ** band, rel=1e-4)

    # loop closed: N x 125 MHz at the end, and the mean modulus is N
    tail = reference[-500:]
    hertz = (tail[-1, 2] - tail[0, 2]) / ((tail[-1, 1] - tail[0, 1]) * 1e-9)
    assert hertz == pytest.approx(2.8e9, abs=2.8e9 * 20e-6)
    assert divided[-1000:, 1].mean() == pytest.approx(22.4, abs=0.01)


def test_divided_edges_known_answer():
    print("divided clock placement for the detector fit")
    text = model_fit.divided_edges([-2000, 500], 2, 2)
    rising = [float(word[:-1]) for word in text.split()[::2][1:]][3::4]
    assert rising == pytest.approx([2.0, 10.0, 18.0, 26.0, 36.5, 44.5])


CHECK_BENCH = """
`timescale 1ns / 1fs
module check_tb;
    logic ref_clk = 0;
    logic [1:0] preset = 2'b10;
    logic [3:0] p = 4'd6;
    logic div_clk, low, high;
    real vctrl, ring_hz;
    nundax_analog_model #(.PARAMETERS("PATH")) dut (.ref_clk(ref_clk), .cp_en(1'b0), .preset(preset), .pump(7'd28),
        .band(6'd34), .p(p), .div_clk(div_clk), .vctrl_low(low), .vctrl_high(high), .vctrl(vctrl), .ring_hz(ring_hz));
    always #4 ref_clk = ~ref_clk;
    initial begin
        #400 preset = 2'b01;
        #2000 p = 4'bx;
        #400 p = 4'd6;
        #400 $display("done vctrl %.4f low %b", vctrl, low);
        $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_flags_its_range(tmp_path):
    print("the SystemVerilog model flags vctrl outside its window and an unknown p, once each")
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(parameter_text().replace("ring_volts 3 0.76 1.2 1.64", "ring_volts 3 1.1 1.2 1.3")
                          .replace("preset_lo 1.0", "preset_lo 0.75"))
    bench = tmp_path / "check_tb.sv"
    bench.write_text(CHECK_BENCH.replace("PATH", str(parameters)))
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / source) for source in model.SOURCES], str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.stdout.count("outside the fitted window") == 1
    assert done.stdout.count("p is unknown") == 1
    assert "low 1" in done.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_refuses_garbled_file(tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(parameter_text().replace("filter_c1 55e-12", "filter_c1 fifty"))
    bench = tmp_path / "check_tb.sv"
    bench.write_text(CHECK_BENCH.replace("PATH", str(parameters)))
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / source) for source in model.SOURCES], str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert "FATAL" in done.stdout or done.returncode != 0
    assert "done" not in done.stdout


def test_fit_reads_printed_values():
    assert model_fit.figures("q_p0 = 7.5\nq_m50 = -2e1\n", ["q_p0", "q_m50"]) == {"q_p0": 7.5, "q_m50": -20.0}
    with pytest.raises(SystemExit):
        model_fit.figures("q_p0 = 7.5\n", ["q_p0", "q_m50"])
    with pytest.raises(SystemExit):
        model_fit.figures("q_p0 = seven\n", ["q_p0"])


def test_bias_scale_moves_the_pump(tmp_path):
    print("pump current, offset and preset span against the bias cell's ib_cp")
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_text(offset=5e-6))
    base = model.read_parameters(path)
    path.write_text(parameter_text(offset=5e-6, bias_ib_cp=55e-6))
    raised = model.read_parameters(path)
    assert model.bias_scale(raised) == pytest.approx(1.1)
    assert model.pump_current(raised, "up", 27, 1.2) == pytest.approx(1.1 * model.pump_current(base, "up", 27, 1.2))
    assert model.pump_current(raised, "up", 27, 1.2, fitted=True) == pytest.approx(model.pump_current(base, "up", 27, 1.2))
    assert model.preset_volts(raised) == pytest.approx((0.98, 1.2, 1.42))

    # the detector's gain follows the current, and the lock point stays where offset and pulse balance
    gain, lock = model.detector_gain(base, 39, 1.2)
    raised_gain, raised_lock = model.detector_gain(raised, 39, 1.2)
    assert raised_gain == pytest.approx(1.1 * gain, rel=1e-6)
    assert raised_lock == pytest.approx(lock, abs=1e-6)


def test_buffer_delays_interpolate(parameters):
    assert model.buffer_delays(parameters, 2.8e9) == pytest.approx((0.05, 0.03))
    assert model.buffer_delays(parameters, 9e9) == pytest.approx((0.05, 0.03))


def test_buffer_points_known_answer():
    print("buffer fit points on a known ring")
    volts = [0.76, 1.2, 1.64]
    curves = {band: [2.0e9 * 1.01 ** band * (1 + 0.1 * dv) for dv in (-0.44, 0.0, 0.44)] for band in range(64)}
    chosen = model_fit.buffer_points((volts, curves))
    assert chosen == [(0, 0.76), (round(math.log(1.4) / math.log(1.01)), 1.2), (63, 1.64)]
    with pytest.raises(MeasurementError):
        model_fit.buffer_points(([0.76, 1.64], curves))


def buffer_values(period, phase, divider, spacing):
    """Crossing times of the buffer deck for three points of the given periods."""
    values = {}
    for index, cycle_time in enumerate(period):
        for cycle in range(model_fit.BUFFER_CYCLES + 1):
            values[f"tap{index}_{cycle}"] = 2.3e-9 + cycle * cycle_time
        for cycle in range(model_fit.BUFFER_CYCLES):
            tap = values[f"tap{index}_{cycle}"]
            values[f"phase{index}_{cycle}"] = tap + phase
            values[f"divider{index}_{cycle}"] = tap + divider
            values[f"next{index}_{cycle}"] = tap + phase + spacing * cycle_time
    return values


def test_buffer_figures_known_answer():
    print("buffer delays and frequencies from known crossing times")
    periods = (1 / 3.2e9, 1 / 2.0e9, 1 / 2.8e9)
    points = model_fit.buffer_figures(buffer_values(periods, 40e-12, 25e-12, 0.125), 3)
    assert [point[0] for point in points] == pytest.approx([2.0e9, 2.8e9, 3.2e9])
    for _, phase, divider in points:
        assert phase == pytest.approx(0.040)
        assert divider == pytest.approx(0.025)


@pytest.mark.parametrize("phase, divider, spacing", [(40e-12, 25e-12, 0.375), (-5e-12, 25e-12, 0.125), (40e-12, 0.3e-9, 0.125)])
def test_buffer_figures_refuse_a_bad_deck(phase, divider, spacing):
    with pytest.raises(MeasurementError):
        model_fit.buffer_figures(buffer_values((1 / 3.2e9, 1 / 2.0e9, 1 / 2.8e9), phase, divider, spacing), 3)


def test_check_bias_refuses_out_of_range():
    assert model_fit.check_bias(50e-6, 49e-6, 0.95) == (50e-6, 49e-6, 0.95)
    for figures in ((0.0, 50e-6, 0.95), (50e-6, 1e-3, 0.95), (50e-6, 50e-6, 1.5)):
        with pytest.raises(SystemExit):
            model_fit.check_bias(*figures)


def test_bias_lines_read_back(tmp_path):
    print("bias and buffer lines from the writer through the reader")
    fitted = {"pump_ib_cp": 49.9e-6, "bias": (50.1e-6, 49.5e-6, 0.9512),
              "buffer": [(2.0e9, 0.041, 0.026), (2.8e9, 0.038, 0.024), (3.9e9, 0.036, 0.022)]}
    lines = model_fit.bias_lines(fitted)
    assert not any(line.startswith("ring_ib_vtoi") for line in lines)
    text = "\n".join(line for line in parameter_text().splitlines() if not line.startswith(("phase_buffer", "bias_", "pump_ib")))
    path = tmp_path / "parameters.txt"
    path.write_text(text + "\n" + "\n".join(lines) + "\n")
    parameters = model.read_parameters(path)
    assert parameters.scalars["bias_ib_cp"] == pytest.approx(50.1e-6)
    assert parameters.scalars["pump_ib_cp"] == pytest.approx(49.9e-6)
    assert parameters.scalars["ring_ib_vtoi"] == pytest.approx(50e-6)
    assert parameters.scalars["phase_buffer_vbn"] == pytest.approx(0.9512)
    assert numpy.array(parameters.phase_buffer) == pytest.approx(numpy.array(fitted["buffer"]))


def fitted_blocks(ring_ib_vtoi):
    """Fitted figures for the parameter file writer, the ring sweep's bias current given."""
    volts, curves = model_fit.read_ring(parameter_text())
    codes = {code: [50e-6] * len(model_fit.PUMP_VOLTS) for code in model_fit.PUMP_CODES}
    return {"vdd": 2.5, "presets": (1.0, 1.2, 1.4), "offset": 0.0, "pump": {"up": codes, "down": codes},
            "detector_code": 39, "detector": [(error, 50.0 * error) for error in (-2, -1, 0, 1, 2)],
            "filter": (14600, 55e-12, 2.2e-12), "ring": (volts, curves), "ring_ib_vtoi": ring_ib_vtoi,
            "pump_ib_cp": 50e-6, "bias": (50e-6, 44.1e-6, 0.95), "buffer": [(2.0e9, 0.04, 0.02), (3.0e9, 0.04, 0.02)]}


def test_parameter_file_holds_the_ring_current(tmp_path):
    print("the ring sweep's bias current, not a fixed figure, goes into the parameter file")
    path = tmp_path / "parameters.txt"
    model_fit.write(path, "slow", fitted_blocks(44.12e-6))
    parameters = model.read_parameters(path)
    assert parameters.scalars["ring_ib_vtoi"] == pytest.approx(44.12e-6)
    assert parameters.scalars["bias_ib_vtoi"] == pytest.approx(44.1e-6)


def test_ring_current_is_the_median():
    assert model_fit.ring_current([57.50e-6, 57.52e-6, 57.49e-6]) == pytest.approx(57.50e-6)


@pytest.mark.parametrize("currents", [[], [50e-6, 50e-6, 50.6e-6], [50.6e-6, 50e-6, 50e-6]])
def test_ring_current_refuses_a_spread_or_nothing(currents):
    with pytest.raises(SystemExit):
        model_fit.ring_current(currents)


ICARUS_LOG = """locked cycle 21399 band 26 pump 19 vctrl 1.20000 status 3
ERROR: model/ring.sv:67: ring model: ib_vtoi 57.506 uA is more than 5% from the ring fit's 50.000 uA
       Time: 0  Scope: nundax_logic_loop_tb.dut.ring.follow
done cycle 40000 band 27 pump 19 vctrl 1.21000 lock 1 state 6
"""


def test_icarus_faults_are_found():
    faults = bench.icarus_faults(ICARUS_LOG)
    print(faults)
    assert len(faults) == 1 and "ring model: ib_vtoi" in faults[0] and "Time: 0" in faults[0]
    assert bench.icarus_faults("FATAL: model/loop_tb.sv:64: cannot write r.txt\n") == ["FATAL: model/loop_tb.sv:64: cannot write r.txt"]
    assert bench.icarus_faults("locked cycle 10 band 2 pump 3 vctrl 1.2 status 3\ndone cycle 20\n") == []


@pytest.mark.parametrize("faults, returncode", [(["ERROR: x.sv:1: "], 0), ([], 1), (["FATAL: x.sv:2: stop"], 1)])
def test_refuse_stops_the_bench(faults, returncode):
    with pytest.raises(SystemExit) as stopped:
        bench.refuse("jitter", faults, returncode)
    print(stopped.value)
    assert "jitter" in str(stopped.value)
    assert all(line in str(stopped.value) for line in faults)


def test_refuse_passes_a_clean_run():
    bench.refuse("jitter", [], 0)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_icarus_assertion_is_a_fault(tmp_path):
    print("a failed immediate assertion without a message, and an $error, as Icarus prints them")
    source = tmp_path / "asserts.sv"
    source.write_text("module asserts; int x = 0; initial begin #1 assert (x == 1); $error(\"x is %0d\", x); end endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "asserts.vvp"), str(source)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "asserts.vvp")], capture_output=True, text=True)
    faults = bench.icarus_faults(done.stdout + done.stderr)
    print(done.returncode, faults)
    assert done.returncode == 0 and len(faults) == 2
    with pytest.raises(SystemExit):
        bench.refuse("asserts", faults, done.returncode)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_bias_error_is_a_fault(tmp_path):
    print("the ring model's flag on a bias far from the ring fit fails a model run")
    text = parameter_text().replace("bias_ib_vtoi 50e-6", "bias_ib_vtoi 57.5e-6")
    done = run_bench(tmp_path, text, BIAS_BENCH)
    faults = bench.icarus_faults(done.stdout)
    assert done.returncode == 0 and len(faults) == 1 and "from the ring fit" in faults[0]
    assert bench.icarus_faults(run_bench(tmp_path, parameter_text(), BIAS_BENCH).stdout) == []


def test_read_ring_from_a_parameter_file():
    volts, curves = model_fit.read_ring(parameter_text())
    assert volts == [0.76, 1.2, 1.64]
    assert curves[0][1] == pytest.approx(2.0e9)
    with pytest.raises(SystemExit):
        model_fit.read_ring("ring_volts 3 0.76 1.2 1.64\nring 0 1e9 2e9 3e9\n")


BIAS_BENCH = """
`timescale 1ns / 1fs
module bias_tb;
    logic ref_clk = 0;
    logic [1:0] preset = 2'b10;
    logic div_clk, low, high;
    real vctrl, ring_hz;
    nundax_analog_model #(.PARAMETERS("PATH")) dut (.ref_clk(ref_clk), .cp_en(1'b0), .preset(preset), .pump(7'd39),
        .band(6'd34), .p(4'd6), .div_clk(div_clk), .vctrl_low(low), .vctrl_high(high), .vctrl(vctrl), .ring_hz(ring_hz));
    always #4 ref_clk = ~ref_clk;
    initial begin
        #400 preset = 2'b01;
        #1600 $display("pump %.4f uA offset %.4f uA fitted %.4f uA v_lo %.4f V", dut.cp.up_a(7'd39, 1.2) * 1e6,
                       dut.cp.offset_now_a() * 1e6, dut.cp.fitted_a(0, 7'd39, 1.2) * 1e6, vctrl);
        $finish;
    end
endmodule
"""


def run_bench(tmp_path, text, bench_text, name="bench"):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(text)
    bench = tmp_path / f"{name}.sv"
    bench.write_text(bench_text.replace("PATH", str(parameters)))
    binary = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / source) for source in model.SOURCES], str(bench)],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("bias_ib_cp, errors", [(50e-6, 0), (52.5e-6, 0), (60e-6, 1)])
def test_model_pump_follows_the_bias(tmp_path, bias_ib_cp, errors):
    print(f"the SystemVerilog pump at a bias ib_cp of {bias_ib_cp * 1e6:.1f} uA")
    done = run_bench(tmp_path, parameter_text(offset=5e-6, bias_ib_cp=bias_ib_cp), BIAS_BENCH)
    found = re.search(r"pump (\S+) uA offset (\S+) uA fitted (\S+) uA v_lo (\S+) V", done.stdout)
    assert found, done.stdout
    pump, offset, fitted, low = map(float, found.groups())
    scale = bias_ib_cp / 50e-6
    assert pump == pytest.approx(50.0 * scale, rel=1e-6)
    assert offset == pytest.approx(5.0 * scale, rel=1e-6)
    assert fitted == pytest.approx(50.0, rel=1e-6)
    assert low == pytest.approx(1.2 - 0.2 * scale, abs=2e-3)
    assert done.stdout.count("from the pump fit") == errors


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_flags_bias_far_from_its_readers(tmp_path):
    print("the SystemVerilog ring and buffers flag a bias far from their fits")
    text = parameter_text().replace("bias_ib_vtoi 50e-6", "bias_ib_vtoi 40e-6").replace("bias_vbn 0.95", "bias_vbn 0.9")
    done = run_bench(tmp_path, text, BIAS_BENCH)
    assert done.stdout.count("from the ring fit") == 1
    assert done.stdout.count("from the buffer fit") == 1
    done = run_bench(tmp_path, text.replace("bias_vbn 0.9", "bias_vbn 1.5"), BIAS_BENCH)
    assert "vbn 1.5000 V is outside" in done.stdout


PHASE_BENCH = """
`timescale 1ns / 1fs
module phase_tb;
    logic ref_clk = 0;
    logic div_clk, low, high;
    logic [7:0] phases;
    real vctrl, ring_hz;
    real rises [0:7];
    real last_phase0 = 0.0;
    nundax_analog_model #(.PARAMETERS("PATH"), .PHASES(1'b1)) dut (.ref_clk(ref_clk), .cp_en(1'b0), .preset(2'b10),
        .pump(7'd28), .band(6'd34), .p(4'd6), .div_clk(div_clk), .vctrl_low(low), .vctrl_high(high), .vctrl(vctrl),
        .ring_hz(ring_hz), .phases(phases));
    always #4 ref_clk = ~ref_clk;
    for (genvar k = 0; k < 8; k++) always @(posedge phases[k]) rises[k] = $realtime;
    always @(posedge phases[0]) last_phase0 = $realtime;
    always @(posedge div_clk) if ($realtime > 300.0)
        $display("edge div %.6f phase0 %.6f period %.6f", $realtime, last_phase0, 1e9 / ring_hz);
    initial begin
        #400.3;
        for (int k = 0; k < 8; k++) $display("rise %0d %.6f", k, rises[k]);
        $display("period %.6f", 1e9 / ring_hz);
        $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_gives_eight_phases(tmp_path):
    print("the SystemVerilog phase buffers: eight phases an eighth apart, and the divider's edge after tap 0")
    text = parameter_text().replace("0.05 0.03", "0.06 0.02")
    done = run_bench(tmp_path, text, PHASE_BENCH)
    assert done.returncode == 0 and "ERROR" not in done.stdout, done.stdout
    period = float(re.search(r"(?m)^period (\S+)", done.stdout).group(1))
    assert period == pytest.approx(1e9 / (2.0e9 * 1.01 ** 34), rel=1e-4)
    rises = {int(k): float(t) for k, t in re.findall(r"(?m)^rise (\d) (\S+)", done.stdout)}
    for k in range(1, 8):
        lag = (rises[k] - rises[0]) % period
        assert lag == pytest.approx(k * period / 8, abs=1e-5)

    # the divided edge lags the phase-0 output by the divider's and its buffer's delays less the phase buffer's
    edges = re.findall(r"edge div (\S+) phase0 (\S+) period (\S+)", done.stdout)
    assert edges
    for divided, phase0, _ in edges:
        lag = (float(divided) - float(phase0)) % period
        assert lag == pytest.approx((0.231 + 0.02 - 0.06) % period, abs=1e-5)


def test_update_replaces_the_bias_lines(tmp_path, monkeypatch):
    print("the parameter file update keeps every other line and replaces the bias and buffer lines")
    monkeypatch.setattr(model_fit, "fit_pump", lambda *arguments: ({}, [], 49.0e-6))
    monkeypatch.setattr(model_fit, "fit_bias", lambda *arguments: (49.5e-6, 50.5e-6, 0.97))
    monkeypatch.setattr(model_fit, "fit_buffer", lambda *arguments: [(2.0e9, 0.02, 0.005), (4.0e9, 0.015, 0.004)])
    path = tmp_path / "parameters.txt"
    path.write_text(parameter_text())
    model_fit.update(path, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 2.5, 1.2)
    lines = path.read_text().splitlines()
    assert sum(line.startswith("phase_buffer ") for line in lines) == 2
    assert sum(line.startswith("bias_ib_cp ") for line in lines) == 1
    assert [line for line in lines if line.startswith("ring ")] == [line for line in parameter_text().splitlines() if line.startswith("ring ")]
    parameters = model.read_parameters(path)
    assert model.bias_scale(parameters) == pytest.approx(49.5 / 49.0)
    assert parameters.scalars["phase_buffer_vbn"] == pytest.approx(0.97)
