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
