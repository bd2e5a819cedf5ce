# Logic bench parser, synthesis and a short bench run

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PASSING = """logic_tb: case lock_22p4
check lock_22p4.start_closed ok state 4, band 35
check lock_22p4.start_lock ok state 5, vctrl 1.181 V
case lock_22p4 pass failures=0 cycles=25502
logic_tb: done
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_parser_reads_a_passing_case():
    outcome = bench.parse("lock_22p4", PASSING)
    assert (outcome.checks, outcome.failures, outcome.ended, outcome.cycles) == (2, 0, True, 25502)


def test_parser_counts_failed_checks_and_assertions():
    text = PASSING.replace("start_lock ok", "start_lock FAIL").replace("pass failures=0", "FAIL failures=1")
    text += "ERROR: rtl/nundax_sequencer.sv:380: nundax_sequencer: lock with the loop open\n"
    outcome = bench.parse("lock_22p4", text)
    assert outcome.failed == ["start_lock state 5, vctrl 1.181 V"]
    assert outcome.failures == 2


def test_parser_fails_a_case_that_never_ends():
    text = PASSING.replace("logic_tb: done\n", "")
    assert bench.parse("lock_22p4", text).failures == 1
    text = "\n".join(line for line in PASSING.splitlines() if not line.startswith("case "))
    assert bench.parse("lock_22p4", text).failures == 1
    assert bench.parse("lock_22p4", "").failures == 1


@pytest.mark.parametrize("garbled", [
    "check lock_22p4.start_closed maybe state 4",
    "check lock_22p4 ok",
    "check no_band.start_closed ok state 4",
    "case lock_22p4 pass failures=zero cycles=25502",
    "case lock_22p4 pass failures=1 cycles=25502",
    "unknown_outputs=",
])
def test_parser_refuses_a_garbled_line(garbled):
    text = PASSING.replace("case lock_22p4 pass failures=0 cycles=25502", garbled) if garbled.startswith("case") \
        else PASSING + garbled + "\n"
    with pytest.raises(bench.BenchError):
        bench.parse("lock_22p4", text)


def test_synthesis_reads_every_module_without_latches(tmp_path):
    """Yosys reads the RTL through read_slang and maps it to sg13g2_stdcell with no latch."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not liberty.exists():
        pytest.fail(f"no Liberty at {liberty}")
    modules = sorted({name for path in RTL for name in re.findall(r"(?m)^module (\w+)", path.read_text())})
    assert "nundax_logic" in modules and "nundax_mash" in modules
    sources = " ".join(str(path) for path in RTL)
    for module in modules:
        print(f"logic: synthesising {module}", flush=True)
        script = (f"read_slang -D SYNTHESIS --top {module} {sources}; synth -top {module} -flatten; "
                  "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH*; "
                  f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; stat")
        done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path)
        log = done.stdout + done.stderr
        assert done.returncode == 0, f"{module}: {log[-3000:]}"
        statistics = log.rsplit("Printing statistics", 1)[-1]
        assert not re.search(r"sg13g2_dl[hl]", statistics), f"{module} maps to a latch cell"
        assert re.search(r"sg13g2_\w+", statistics), f"{module} maps to no sg13g2 cell"


def test_bench_runs_a_case_and_the_reset_test(tmp_path):
    """One lock case around the stand-in and the reset test, end to end."""
    tool("iverilog")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--case", "lock_22p4",
                           "--model", "tests/logic/analog_standin.sv", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stdout)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert figures["failures"] == "0"
    assert figures["cases"] == "2"
    assert figures["unknown_outputs"] == "0"


def standin_hz(band, carry_step=-0.01):
    """The stand-in's bands at v_mid: 1.8% apart with band 35 at 2.8 GHz, band 32 moved against band 31."""
    hertz = 2.8e9 * 1.018 ** (band - 35)
    return hertz * (1.0 + carry_step) / 1.018 if band >= 32 else hertz


def searched_band(target_hz):
    """Six trial bands, most significant bit first, then the nearer of the result and the band above."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if standin_hz(trial) <= target_hz:
            code = trial
    counted = [code, code + 1]
    return min(counted, key=lambda band: abs(standin_hz(band) / target_hz - 1.0)), counted


CARRY_CASES = {"carry_above_31": (31, 0.003), "carry_between": (31, -0.005), "carry_below_32": (32, -0.003)}
KEPT = re.compile(r"check (\w+)\.kept_band ok band (\d+) at ([\d.]+) GHz, ([+-][\d.]+)% from the target at v_mid, counted((?: \d+)+)")


def test_band_search_across_the_downward_carry(tmp_path):
    """The stand-in with band 32 1% below band 31: each target keeps the nearer band of the two that bracket it."""
    tool("iverilog")
    cases = [*CARRY_CASES, "carry_move_down"]
    print(f"logic: running {', '.join(cases)} around the stand-in", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), *[f"--case={name}" for name in cases],
                           "--model", "tests/logic/analog_standin.sv", "--jobs", "1", "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stdout)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert (figures["failures"], figures["cases"]) == ("0", "5")

    # compare each kept band with the search worked out from the stand-in's own figures
    for name, (reference, offset) in CARRY_CASES.items():
        log = (tmp_path / f"{name}.log").read_text()
        assert "band 32 at 2.5811 GHz, -1.00% from band 31 at 2.6072 GHz, at v_mid" in log
        target = standin_hz(reference) * (1.0 + offset)
        band, counted = searched_band(target)
        match = KEPT.search(log)
        assert match and match.group(1) == name, log[-2000:]
        assert int(match.group(2)) == band
        assert float(match.group(3)) == pytest.approx(standin_hz(band) * 1e-9, abs=1e-4)
        assert float(match.group(4)) == pytest.approx((standin_hz(band) / target - 1.0) * 100.0, abs=0.01)
        assert [int(code) for code in match.group(5).split()] == counted

    # the second 1% step down from band 32 crosses the carry to band 31
    log = (tmp_path / "carry_move_down.log").read_text()
    assert "check carry_move_down.second_step_moved ok band 31," in log
    assert "check carry_move_down.no_drift_no_search ok" in log
