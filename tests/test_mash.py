# MASH modulator tests

import math
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from nundax.mash import LFSR_SEED, MODULUS_MAX, MODULUS_MIN, lfsr_next, mash

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "mash_tb.sv", ROOT / "rtl" / "nundax_mash.sv"]
COLUMNS = ("y", "p", "bound_hit", "s1", "s2", "s3",
           "c1_q1", "c1_q2", "c2_q1", "c2_q2", "c3_q1", "c3_q2", "lfsr")
Y, P, HIT, S1, S3, C1 = 0, 1, 2, 3, 5, 6
STATE = slice(3, len(COLUMNS))

# Published cases at 13 bits. Input 3151 is from "Reducing the hardware and
# quantization noise power of digital delta-sigma modulators, with an
# implementation in VHDL" (section 4-1), and the accumulator input 13 from
# "Design of a digital sigma-delta modulator free of spurious tones with
# effective random dither" (section 3.1).
PUBLISHED_WIDTH = 13
PUBLISHED_INPUTS = (3151, 13)

PRODUCT_WIDTH = 16
PRODUCT_FRACTION = 26214
NO_REPEAT_SPAN = 1 << 20
LONG_RUN = NO_REPEAT_SPAN + 2048


class Simulator:
    def __init__(self, iverilog, vvp, folder):
        self.iverilog = iverilog
        self.vvp = vvp
        self.folder = folder
        self.builds = {}
        self.runs = {}

    def build(self, width, seed=1):
        if not self.iverilog or not self.vvp:
            pytest.fail("iverilog and vvp must be on PATH")
        key = (width, seed)
        if key not in self.builds:
            target = self.folder / f"mash_tb_w{width}_s{seed}.vvp"
            print(f"building testbench at {width} bits, seed {seed}")
            result = subprocess.run(
                [self.iverilog, "-g2012", "-o", str(target),
                 f"-Pmash_tb.WIDTH={width}", f"-Pmash_tb.SEED={seed}", *map(str, SOURCES)],
                capture_output=True, text=True)
            self.builds[key] = (result, target)
        return self.builds[key]

    def run(self, width, n_int, n_frac, dither, cycles, seed=1):
        key = (width, n_int, n_frac, dither, cycles, seed)
        if key in self.runs:
            return self.runs[key]

        result, target = self.build(width, seed)
        assert result.returncode == 0, result.stderr
        dump = self.folder / ("run_" + "_".join(map(str, key)) + ".txt")
        print(f"running {cycles} cycles: width {width}, n_int {n_int}, "
              f"n_frac {n_frac}, dither {dither}, seed {seed}")
        started = time.perf_counter()
        sim = subprocess.run(
            [self.vvp, "-n", str(target), f"+n_int={n_int}", f"+n_frac={n_frac}",
             f"+dither={dither}", f"+cycles={cycles}", f"+out={dump}"],
            capture_output=True, text=True)
        assert sim.returncode == 0, sim.stdout + sim.stderr

        # parse the dump and refuse a short or unknown-valued one
        text = dump.read_text()
        assert "x" not in text and "z" not in text, "unknown value in the dump"
        values = np.array(text.split(), dtype=np.int64)
        assert values.size == cycles * len(COLUMNS), "dump is short or garbled"
        rows = values.reshape(cycles, len(COLUMNS)).astype(np.int32)
        dump.unlink()
        print(f"  done in {time.perf_counter() - started:.1f} s")
        self.runs[key] = rows
        return rows


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    # a missing simulator fails each test rather than skipping it
    return Simulator(shutil.which("iverilog"), shutil.which("vvp"), tmp_path_factory.mktemp("mash"))


def first_repeat(states, start, limit):
    """Smallest lag P <= limit at which the state at start comes back, or None."""
    window = states[start + 1:start + limit + 1]
    lags = np.flatnonzero((window == states[start]).all(axis=1))
    return int(lags[0]) + 1 if lags.size else None


def surviving_lags(sequence, start, limit, depth):
    """Lags P <= limit for which the sequence from start repeats for depth samples."""
    lags = np.arange(1, limit + 1)
    for k in range(depth):
        lags = lags[sequence[start + k + lags] == sequence[start + k]]
        if lags.size == 0:
            break
    return lags


@pytest.mark.parametrize("n_frac", [*PUBLISHED_INPUTS, 3152, 4096, 6144])
def test_first_stage_period(simulator, n_frac):
    modulo = 1 << PUBLISHED_WIDTH
    expected = modulo // math.gcd(n_frac, modulo)
    rows = simulator.run(PUBLISHED_WIDTH, 22, n_frac, 0, 2 * modulo + 16)

    # measure the accumulator period
    start = 2
    period = first_repeat(rows[:, [S1]], start, modulo)
    print(f"X = {n_frac}: first stage period {period}, M/GCD(X,M) = {expected}")
    assert period == expected

    # check that the carry repeats with it
    carry = rows[:, C1]
    assert np.array_equal(carry[start:start + period], carry[start + period:start + 2 * period])


@pytest.mark.parametrize("width, n_frac, seed", [
    (PUBLISHED_WIDTH, 3151, 1),
    (PUBLISHED_WIDTH, 3151, 3),
    (PUBLISHED_WIDTH, 13, 1),
    (PUBLISHED_WIDTH, 3152, 1),
    (PUBLISHED_WIDTH, 4096, 1),
    (PUBLISHED_WIDTH, 0, 1),
    (PRODUCT_WIDTH, PRODUCT_FRACTION, 1),
])
def test_undithered_period(simulator, width, n_frac, seed):
    limit = 2 << width
    rows = simulator.run(width, 22, n_frac, 0, 2 * limit + 16, seed)

    # find the state period
    start = 4
    period = first_repeat(rows[:, STATE], start, limit)
    print(f"width {width}, X = {n_frac}, seed {seed}: MASH period {period}, 2M = {limit}")
    assert period is not None, "no repeat within 2M"

    # check that the output repeats with it
    y = rows[:, Y]
    assert np.array_equal(y[start:start + period], y[start + period:start + 2 * period])


@pytest.mark.parametrize("width, n_frac", [
    (PUBLISHED_WIDTH, 3151),
    (PRODUCT_WIDTH, PRODUCT_FRACTION),
])
def test_dithered_no_repeat(simulator, width, n_frac):
    rows = simulator.run(width, 22, n_frac, 1, LONG_RUN)
    start = 4

    # look for a state repeat
    started = time.perf_counter()
    period = first_repeat(rows[:, STATE], start, NO_REPEAT_SPAN)
    print(f"width {width}, X = {n_frac}: state repeat within 2^20: {period}")
    assert period is None

    # look for an output repeat over 1024 samples
    lags = surviving_lags(rows[:, Y], start, NO_REPEAT_SPAN, 1024)
    print(f"  output lags still matching: {lags.size} "
          f"({time.perf_counter() - started:.1f} s)")
    assert lags.size == 0


def test_lfsr_maximal_length(simulator):
    # walk the model register
    state, visited = LFSR_SEED, set()
    while state not in visited:
        visited.add(state)
        state = lfsr_next(state)
    print(f"model LFSR: {len(visited)} states")
    assert len(visited) == 255 and state == LFSR_SEED and 0 not in visited

    # compare the RTL register
    lfsr = simulator.run(PUBLISHED_WIDTH, 22, 3151, 1, 4096)[:, -1]
    print(f"RTL LFSR period: {first_repeat(lfsr[:, None], 0, 1000)}")
    assert first_repeat(lfsr[:, None], 0, 1000) == 255

    # check that it holds while dither is off
    held = simulator.run(PUBLISHED_WIDTH, 22, 3151, 0, 4096)[:, -1]
    assert np.all(held == LFSR_SEED)


@pytest.mark.parametrize("width, n_frac, dither, cycles", [
    (PUBLISHED_WIDTH, 3151, 0, 65536),
    (PUBLISHED_WIDTH, 3151, 1, LONG_RUN),
    (PUBLISHED_WIDTH, 13, 0, 65536),
    (PUBLISHED_WIDTH, 13, 1, 65536),
    (PRODUCT_WIDTH, PRODUCT_FRACTION, 0, 65536),
    (PRODUCT_WIDTH, PRODUCT_FRACTION, 1, LONG_RUN),
])
def test_mean_output(simulator, width, n_frac, dither, cycles):
    modulo = 1 << width
    n_int = 22
    rows = simulator.run(width, n_int, n_frac, dither, cycles)

    # the carry and difference terms leave less than 4 LSB of window error
    y = rows[:, Y].astype(np.int64)
    error = y.sum() - cycles * n_frac / modulo
    print(f"width {width}, X = {n_frac}, dither {dither}: mean {y.mean():.7f}, "
          f"X/M {n_frac / modulo:.7f}, sum error {error:.3f}")
    assert abs(error) < 4

    # check the modulus seen by the divider
    modulus = rows[:, P].astype(np.int64) + MODULUS_MIN
    assert abs(modulus.sum() - cycles * (n_int + n_frac / modulo)) < 4


@pytest.mark.parametrize("n_frac", PUBLISHED_INPUTS)
def test_accumulator_mean(simulator, n_frac):
    modulo = 1 << PUBLISHED_WIDTH
    rows = simulator.run(PUBLISHED_WIDTH, 22, n_frac, 0, 2 * modulo + 16)

    # one full period of carries gives exactly X/M
    period = modulo // math.gcd(n_frac, modulo)
    carries = int(rows[2:2 + period, C1].sum())
    print(f"X = {n_frac}: {carries} carries in {period} cycles, X/M = {n_frac / modulo:.7f}")
    assert carries * modulo == n_frac * period


@pytest.mark.parametrize("width, n_frac", [(PUBLISHED_WIDTH, 3151), (PRODUCT_WIDTH, PRODUCT_FRACTION)])
def test_noise_cancellation(simulator, width, n_frac):
    modulo = 1 << width
    rows = simulator.run(width, 22, n_frac, 0, 65536)

    # undithered, M*y must equal X minus the third difference of the last error
    y = rows[:, Y].astype(np.int64)
    s3 = rows[:, S3].astype(np.int64)
    shaped = s3[3:] - 3 * s3[2:-1] + 3 * s3[1:-2] - s3[:-3]
    mismatches = np.count_nonzero(modulo * y[3:] != n_frac - shaped)
    print(f"width {width}, X = {n_frac}: {mismatches} cycles off the third-order identity")
    assert mismatches == 0


@pytest.mark.parametrize("width, n_int, n_frac, dither", [
    (PUBLISHED_WIDTH, 22, 3151, 0),
    (PUBLISHED_WIDTH, 22, 3151, 1),
    (PUBLISHED_WIDTH, 17, 3151, 1),
    (PRODUCT_WIDTH, 22, PRODUCT_FRACTION, 0),
    (PRODUCT_WIDTH, 22, PRODUCT_FRACTION, 1),
    (PRODUCT_WIDTH, 28, PRODUCT_FRACTION, 1),
])
def test_rtl_matches_model(simulator, width, n_int, n_frac, dither):
    cycles = 4096
    rows = simulator.run(width, n_int, n_frac, dither, cycles)
    model = np.array(mash(width, n_int, n_frac, dither, count=cycles))

    # compare y, p and bound_hit cycle by cycle
    differing = np.flatnonzero((rows[:, :3] != model).any(axis=1))
    print(f"width {width}, n_int {n_int}, X = {n_frac}, dither {dither}: "
          f"{differing.size} of {cycles} cycles differ")
    assert differing.size == 0, f"first difference at cycle {differing[0]}"


@pytest.mark.parametrize("width, n_int, n_frac, cycles", [
    (PUBLISHED_WIDTH, 17, 3151, 4096),
    (PRODUCT_WIDTH, 28, PRODUCT_FRACTION, 16384),
])
def test_bound_clamps_and_flags(simulator, width, n_int, n_frac, cycles):
    rows = simulator.run(width, n_int, n_frac, 1, cycles)
    wanted = n_int + rows[:, Y]
    outside = (wanted < MODULUS_MIN) | (wanted > MODULUS_MAX)

    # every out-of-range modulus is clamped and flagged, no other
    print(f"n_int {n_int}: {outside.sum()} of {cycles} cycles out of range")
    assert outside.sum() > 0
    assert np.array_equal(rows[:, P], np.clip(wanted, MODULUS_MIN, MODULUS_MAX) - MODULUS_MIN)
    assert np.array_equal(rows[:, HIT], outside.astype(rows.dtype))


@pytest.mark.parametrize("n_int, edge", [(19, -3), (27, 4)])
def test_bound_idle_in_range(simulator, n_int, edge):
    cycles = 32768
    rows = simulator.run(PRODUCT_WIDTH, n_int, 13107, 1, cycles)

    # the run must reach the range edge, so that a wrong bound would show
    print(f"n_int {n_int}: y spans {rows[:, Y].min()} to {rows[:, Y].max()}, "
          f"{rows[:, HIT].sum()} flags")
    assert edge in rows[:, Y]
    assert rows[:, HIT].sum() == 0
    assert np.array_equal(rows[:, P], n_int + rows[:, Y] - MODULUS_MIN)


def test_even_seed_refused(simulator):
    result, _ = simulator.build(PUBLISHED_WIDTH, seed=2)
    print(f"even seed build: exit {result.returncode}")
    assert result.returncode != 0
    assert "SEED must be odd" in result.stdout + result.stderr
